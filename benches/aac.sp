AAC closed around the oscillator at code 32: start in the fast gear, release, lock gear, hold and restart

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vtank vdd ct 0
vaac vdd vdd_aac 0
iib vdd ib 20u

* OSCILLATOR
xcoil outp outn ct 0 coil_pi
xtank outp outn vtail b0 b1 b2 b3 b4 b5 vdd 0 vco_tank
xvaractor outp outn vctrl vbias vdd 0 vco_varactor
xaac outp outn vtail en hold fast ib vdd_aac 0 aac

* THRESHOLD PROBE
* One finger of the pair, driven through ideal copies of the tank's gate, drain and source voltages
* so that it loads nothing. The drawn pair is renumbered by the extraction, so the probe stands in for
* reading its own device.
egate probe_g 0 outn 0 1
edrain probe_d 0 outp 0 1
esource probe_s 0 xtank.cs 0 1
xprobe probe_d probe_g probe_s probe_s sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1

* NEXT STAGE
* divide-by-2 clock inputs
cdivp outp 0 50f
cdivn outn 0 50f

* BAND CODE AND TUNING
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5s 0 {vdd}
rb5 b5s b5 1k
vtune tune 0 0.9
r3 tune vctrl 5k
c3 vctrl 0 0.3p
vbias vbias 0 0.9

* CONTROLS
* en at 10 ns, fast gear released at 1.2 us, hold from 1.9 to 2.4 us
ven ens 0 pwl(0 0 10n 0 10.1n {vdd})
ren ens en 1k
vfast fasts 0 pwl(0 {vdd} 1.2u {vdd} 1.2001u 0)
rfast fasts fast 1k
vhold holds 0 pwl(0 0 1.9u 0 1.9001u {vdd} 2.4u {vdd} 2.4001u 0)
rhold holds hold 1k

* HELD-NODE CURRENT STEPS
* 0.5 uA from 0.8 to 1 us in the fast gear, 50 nA from 1.35 to 1.85 us in the lock gear. The lock
* gear integrates the step for 0.5 us, a tenth of its time constant, so its unity-gain frequency comes
* from how much the held node's slope falls over that time.
iheld 0 xaac.held pwl(0 0 0.8u 0 0.8001u 0.5u 1u 0.5u 1.0001u 0 1.35u 0 1.3501u 50n 1.85u 50n 1.8501u 0)

* START-UP KICKS
* The transient has no device noise, so a 0.5 fC differential kick seeds the tank at start and after release.
ikick outp outn pwl(0 0 200n 0 200.05n 10u 200.1n 0 2.41u 0 2.41005u 10u 2.4101u 0)

.options method=trap
.tran 6.7p 2.7u 0 6.7p

.control
save v(outp) v(outn) v(vtail) v(xaac.held) i(vtank) i(vaac) @m.xprobe.msky130_fd_pr__nfet_01v8[vth]
run

* SETTLED OPERATION, FAST GEAR
meas tran v_high max v(outp) from=0.75u to=0.8u
meas tran v_low min v(outp) from=0.75u to=0.8u
meas tran i_tail avg i(vtank) from=0.75u to=0.8u
meas tran i_aac avg i(vaac) from=0.75u to=0.8u
* The pair's threshold is the probe's, averaged over the last cycles.
meas tran vth_pair avg @m.xprobe.msky130_fd_pr__nfet_01v8[vth] from=0.75u to=0.8u
meas tran t_first when v(outp)=v(outn) rise=1 from=0.73u
meas tran t_last when v(outp)=v(outn) rise=201 from=0.73u
meas tran v_settled avg v(xaac.held) from=0.75u to=0.8u

* FAST GEAR: STEP RESPONSE
meas tran v_fast_early find v(xaac.held) at=0.801u
meas tran v_fast_rise find v(xaac.held) at=0.806u
meas tran v_fast_final avg v(xaac.held) from=0.95u to=1u

* RELEASE AND LOCK GEAR
meas tran v_release_before avg v(xaac.held) from=1.18u to=1.199u
meas tran v_release_after avg v(xaac.held) from=1.204u to=1.22u
meas tran v_walk_early avg v(xaac.held) from=1.23u to=1.25u
meas tran v_walk_late avg v(xaac.held) from=1.32u to=1.34u
meas tran v_lock_high max v(outp) from=1.3u to=1.35u
meas tran v_lock_low min v(outp) from=1.3u to=1.35u
meas tran v_early_1 avg v(xaac.held) from=1.37u to=1.39u
meas tran v_early_2 avg v(xaac.held) from=1.41u to=1.43u
meas tran v_late_1 avg v(xaac.held) from=1.77u to=1.79u
meas tran v_late_2 avg v(xaac.held) from=1.81u to=1.83u

* HOLD AND RESTART
meas tran v_hold_before avg v(xaac.held) from=1.89u to=1.8995u
meas tran v_hold_start find v(xaac.held) at=1.91u
meas tran v_hold_end find v(xaac.held) at=2.4u
meas tran v_restart avg v(xaac.held) from=2.43u to=2.48u
meas tran v_after avg v(xaac.held) from=2.65u to=2.7u

let tail_ma = i_tail*1e3
let swing_pp_v = v_high - v_low
let vth_v = vth_pair
let swing_to_vth = swing_pp_v/vth_pair
let swing_to_vth_lock = (v_lock_high - v_lock_low)/vth_pair
let freq_ghz = 200/(t_last - t_first)/1e9
let aac_ua = i_aac*1e6

* A first-order loop settles to I/G from a slope of I/C, so G/C is the slope over the settled change.
let fast_ugf_mhz = (v_fast_rise - v_fast_early)/5n/(v_fast_final - v_settled)/(2*pi)/1e6
* The lock gear's slope falls as (1 - G t/C) with the free walk taken off; the slopes are 0.4 us apart.
let walk = (v_walk_late - v_walk_early)/90n
let slope_early = (v_early_2 - v_early_1)/40n - walk
let slope_late = (v_late_2 - v_late_1)/40n - walk
let lock_ugf_khz = (1 - slope_late/slope_early)/0.4u/(2*pi)/1e3
let held_pf = 50n/slope_early*1e12
let release_step_mv = (v_release_after - v_release_before)*1e3
let walk_mv_per_us = walk*1e-3
* The gears' offset, read statically: the lock gear's current at the fast gear's balance (C times the
* free walk) over its conductance (2 pi C times its unity-gain frequency).
let gear_offset_mv = walk/(2*pi*lock_ugf_khz*1e3)*1e3

* Step at hold entry (positive up), droop over the hold (positive down) and step at restart (positive up)
let hold_step_mv = (v_hold_start - v_hold_before)*1e3
let droop_mv = (v_hold_start - v_hold_end)*1e3
let restart_step_mv = (v_restart - v_hold_end)*1e3

* Settled means the held tail voltage stays within 3 mV of its settled value, about 2% of the tail current and of the swing at tt.
let outside = abs(v(xaac.held) - v_settled) gt 3m
let settle_us = (vecmax(time*outside*(time lt 0.8u)) - 10.1n)*1e6
let outside_after = abs(v(xaac.held) - v_after) gt 3m
let resettle_us = (vecmax(time*outside_after*(time gt 2.4u)) - 2.4u)*1e6

print tail_ma swing_pp_v vth_v swing_to_vth swing_to_vth_lock freq_ghz settle_us aac_ua fast_ugf_mhz lock_ugf_khz held_pf release_step_mv walk_mv_per_us gear_offset_mv hold_step_mv droop_mv restart_step_mv resettle_us
.endc

.end
