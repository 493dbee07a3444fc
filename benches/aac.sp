AAC closed around the oscillator at code 32, start from rest, 1 us hold and release

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vtank vdd ct 0
vaac vdd vdd_aac 0
iib vdd ib 20u

* OSCILLATOR
xcoil outp outn ct 0 coil_pi
xtank outp outn vtail b0 b1 b2 b3 b4 b5 vdd 0 vco_tank
xvaractor outp outn vctrl vbias vdd 0 vco_varactor
xaac outp outn vtail en hold ib vdd_aac 0 aac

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
ven ens 0 pwl(0 0 10n 0 10.1n {vdd})
ren ens en 1k
vhold holds 0 pwl(0 0 1.2u 0 1.2001u {vdd} 2.2u {vdd} 2.2001u 0)
rhold holds hold 1k

* START-UP KICKS
* The transient has no device noise, so a 0.5 fC differential kick seeds the tank at start and after release.
ikick outp outn pwl(0 0 200n 0 200.05n 10u 200.1n 0 2.21u 0 2.21005u 10u 2.2101u 0)

.options method=trap
.tran 6.7p 3.3u 0 6.7p

.control
save v(outp) v(outn) v(vtail) v(xaac.held) i(vtank) i(vaac) @m.xprobe.msky130_fd_pr__nfet_01v8[vth]
run

* SETTLED OPERATION
meas tran v_high max v(outp) from=1.15u to=1.2u
meas tran v_low min v(outp) from=1.15u to=1.2u
meas tran i_tail avg i(vtank) from=1.15u to=1.2u
meas tran i_aac avg i(vaac) from=1.15u to=1.2u
* The pair's threshold is the probe's, averaged over the last cycles.
meas tran vth_pair avg @m.xprobe.msky130_fd_pr__nfet_01v8[vth] from=1.15u to=1.2u
meas tran t_first when v(outp)=v(outn) rise=1 from=1.13u
meas tran t_last when v(outp)=v(outn) rise=201 from=1.13u
meas tran v_settled avg v(xaac.held) from=1.15u to=1.2u

* HOLD
meas tran v_hold_start find v(xaac.held) at=1.21u
meas tran v_hold_end find v(xaac.held) at=2.2u

let tail_ma = i_tail*1e3
let swing_pp_v = v_high - v_low
let vth_v = vth_pair
let swing_to_vth = swing_pp_v/vth_pair
let freq_ghz = 200/(t_last - t_first)/1e9
let aac_ua = i_aac*1e6
* Step at hold entry (positive up) and droop over the rest of the hold (positive down)
let hold_step_mv = (v_hold_start - v_settled)*1e3
let droop_mv = (v_hold_start - v_hold_end)*1e3

* Settled means the held tail voltage stays within 3 mV of its settled value, about 2% of the tail current and of the swing at tt.
let outside = abs(v(xaac.held) - v_settled) gt 3m
let settle_us = (vecmax(time*outside*(time lt 1.2u)) - 10.1n)*1e6
let resettle_us = (vecmax(time*outside*(time gt 2.2u)) - 2.2u)*1e6

print tail_ma swing_pp_v vth_v swing_to_vth freq_ghz settle_us aac_ua hold_step_mv droop_mv resettle_us
.endc

.end
