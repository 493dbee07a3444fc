lpf: loop filter impedance, preset taps and settling, release droop, pump pulses

* SUPPLY
vdd vdd 0 {vdd}
vsense vdd vdd1 0

* TRANSIENT FILTER
* Presets come from the controller with 200 ps edges through 1 k.
* p2 presets from the low rail, then p1, p3 and p0 follow. The filter is
* released at the low tap, takes ten pump pulses, is preset to the high tap
* and is released again.
x1 in1 vctrl1 p0 p1 p2 p3 p4 vdd1 0 lpf
cvar1 vctrl1 0 0.15p
vp0 p0s 0 pwl(0 0 20.5u 0 20.5002u {vdd} 26.5u {vdd} 26.5002u 0)
vp1 p1s 0 pwl(0 0 8.5u 0 8.5002u {vdd} 14.5u {vdd} 14.5002u 0)
vp2 p2s 0 pwl(0 0 0.5u 0 0.5002u {vdd} 8.5u {vdd} 8.5002u 0)
vp3 p3s 0 pwl(0 0 14.5u 0 14.5002u {vdd} 20.5u {vdd} 20.5002u 0)
vp4 p4s 0 pwl(0 0 30.5u 0 30.5002u {vdd} 36.5u {vdd} 36.5002u 0)
rp0 p0s p0 1k
rp1 p1s p1 1k
rp2 p2s p2 1k
rp3 p3s p3 1k
rp4 p4s p4 1k

* Ten 1 ns pump pulses of 250 uA after the first droop window. They start
* from the low tap, because a real pump cannot lift in above vdd.
ipump 0 in1 pulse(0 250u 28.5u 50p 50p 0.95n 10n 10)

.ic v(in1)=0 v(vctrl1)=0 v(x1.nc1)=0

* SMALL-SIGNAL FILTER
* The 10 G resistor only gives the floating filter an operating point.
x2 in2 vctrl2 0 0 0 0 0 vdd 0 lpf
cvar2 vctrl2 0 0.15p
iac 0 in2 dc 0 ac 1
rdc in2 mid 10g
vmid mid 0 {vdd/2}

.option method=trap

.control
tran 2n 38.2u 0 2n

* preset from the low rail to vmid
* The middle tap has the highest source resistance, so this is the slowest preset.
meas tran vmid_final find v(vctrl1) at=8.4u
meas tran nc1_final find v(x1.nc1) at=8.4u
let vmid_target = vmid_final - 1m
let nc1_target = nc1_final - 1m
meas tran t_vctrl when v(vctrl1)=$&vmid_target rise=1
meas tran t_nc1 when v(x1.nc1)=$&nc1_target rise=1
let preset_settle_us = (max(t_vctrl, t_nc1) - 0.5u) * 1e6
meas tran preset_current avg i(vsense) from=8u to=8.4u
let preset_current_ua = preset_current * 1e6

* tap voltages at the end of each window
meas tran tap_p0 find v(vctrl1) at=26.4u
meas tran tap_p1 find v(vctrl1) at=14.4u
meas tran tap_p2 find v(vctrl1) at=8.4u
meas tran tap_p3 find v(vctrl1) at=20.4u
meas tran tap_p4 find v(vctrl1) at=36.4u

* release at the low tap (26.5 us) and at the high tap (36.5 us)
* The droop window starts 0.5 us late, after charge injection has spread from C2 into C1.
meas tran low_before find v(vctrl1) at=26.45u
meas tran low_start find v(vctrl1) at=27u
meas tran low_end find v(vctrl1) at=28u
meas tran high_before find v(vctrl1) at=36.45u
meas tran high_start find v(vctrl1) at=37u
meas tran high_end find v(vctrl1) at=38u
let release_step_low_mv = (low_start - low_before) * 1e3
let release_step_high_mv = (high_start - high_before) * 1e3
let droop_low_uv = (low_end - low_start) * 1e6
let droop_high_uv = (high_end - high_start) * 1e6
meas tran idle_current avg i(vsense) from=37u to=38u
let idle_current_ua = idle_current * 1e6

* pump pulses
meas tran v_pulse_end find v(vctrl1) at=30u
meas tran in_peak max v(in1) from=28.5u to=28.7u
let step_per_pulse_mv = (v_pulse_end - low_end) * 1e3 / 10
let in_peak_mv = (in_peak - low_end) * 1e3

print preset_settle_us preset_current_ua idle_current_ua
print tap_p0 tap_p1 tap_p2 tap_p3 tap_p4
print release_step_low_mv release_step_high_mv droop_low_uv droop_high_uv
print step_per_pulse_mv in_peak_mv

ac dec 50 1k 1g
meas ac z_low find vm(in2) at=1k
meas ac z100k find vm(vctrl2) at=100k
meas ac z1m find vm(vctrl2) at=1meg
meas ac z10m find vm(vctrl2) at=10meg
meas ac p100k find vp(vctrl2) at=100k
meas ac p1m find vp(vctrl2) at=1meg
meas ac p10m find vp(vctrl2) at=10meg
let c_total_pf = 1e12 / (2 * pi * 1e3 * z_low)
let z_100khz_kohm = z100k / 1e3
let z_1mhz_kohm = z1m / 1e3
let z_10mhz_kohm = z10m / 1e3
let phase_100khz_deg = p100k * 180 / pi
let phase_1mhz_deg = p1m * 180 / pi
let phase_10mhz_deg = p10m * 180 / pi
print c_total_pf
print z_100khz_kohm z_1mhz_kohm z_10mhz_kohm
print phase_100khz_deg phase_1mhz_deg phase_10mhz_deg
.endc

.end
