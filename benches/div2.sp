div2 bench: CML divide-by-2 into the CML-to-CMOS converter

.param fin=3.0e9 amp=0.25

* SUPPLY
vdd vdd 0 {vdd}
vdiv vdd vdd_div 0
vconv vdd vdd_conv 0
ven en 0 {vdd}

* TANK STAND-IN
vtankp tankp vdd dc 0 ac 1 sin(0 {amp} {fin})
vtankn tankn vdd dc 0 ac 1 180 sin(0 {-amp} {fin})
rtankp tankp clkp 50
rtankn tankn clkn 50

* BIAS REFERENCES
ibdiv vdd ibdiv 20u
ibconv vdd ibconv 20u

* DIVIDER, BUFFER LOAD, CONVERTER, TSPC LOAD
* The loads carry the wire estimates of the levels above: 5 fF from the tank, 8 fF on each divider
* output and 5 fF on the converter's output.
cwclkp clkp 0 5f
cwclkn clkn 0 5f
x1 clkp clkn outp outn en ibdiv vdd_div 0 div2_cml
cbufp outp 0 48f
cbufn outn 0 48f
x2 outp outn out en ibconv vdd_conv 0 cml2cmos
ctspc out 0 15f

* A perfectly symmetric netlist can sit on its balanced point, so the start is 10 mV off it.
.ic v(outp)=1.61 v(outn)=1.60

.control
set noaskquit

* TANK LOAD AT 3 GHZ
ac lin 1 3e9 3e9
let yin = -i(vtankp) / v(clkp)
let cin = imag(yin) / (2 * pi * 3e9)
let rin = 1 / real(yin)
let cin_ff = real(cin) * 1e15
let rin_kohm = real(rin) * 1e-3
echo "tank_load_ff = $&cin_ff"
echo "tank_load_kohm = $&rin_kohm"

* NOMINAL INPUT, 3.0 GHZ AND 0.25 V
set fin = 3.0e9
setplot const
let step = 1 / (50 * $fin)
let stop = 4n + 24 / $fin
let first = floor(4n / step)
let last = first + floor(20 / $fin / step)
tran $&step $&stop
linearize v(outp) v(outn) v(out) v(clkp) v(clkn) v(vdd) i(vdiv) i(vconv)
let vhalf = v(vdd)[0] / 2
let od = v(outp) - v(outn)
let clkd = v(clkp) - v(clkn)

meas tran div2_rise_first when od=0 rise=1 td=4n
meas tran div2_rise_last when od=0 rise=11 td=4n
let fdiv_ghz = 10 / (div2_rise_last - div2_rise_first) * 1e-9
let ratio = $fin / (fdiv_ghz * 1e9)
echo "div2_freq_ghz = $&fdiv_ghz"
echo "div2_ratio = $&ratio"

let window = od[first, last]
let swing_diff_mv = (vecmax(window) - vecmin(window)) * 1e3
let window = v(outp)[first, last]
let swing_se_mv = (vecmax(window) - vecmin(window)) * 1e3
let common_mode = mean(window)
echo "div2_swing_diff_mvpp = $&swing_diff_mv"
echo "div2_swing_se_mvpp = $&swing_se_mv"
echo "div2_common_mode_v = $&common_mode"

meas tran cmos_rise_first when v(out)=$&vhalf rise=1 td=4n
meas tran cmos_fall_first when v(out)=$&vhalf fall=1 td=$&cmos_rise_first
meas tran cmos_rise_last when v(out)=$&vhalf rise=11 td=4n
let fout_ghz = 10 / (cmos_rise_last - cmos_rise_first) * 1e-9
let duty_pct = (cmos_fall_first - cmos_rise_first) / (cmos_rise_last - cmos_rise_first) * 1000
echo "cmos_freq_ghz = $&fout_ghz"
echo "cmos_duty_pct = $&duty_pct"

* The CMOS edge is traced back to the divider edge before it, then to the falling clock edge that opened the slave.
let from_div2 = cmos_rise_last - 2 / $fin
meas tran div2_rise_cause when od=0 rise=1 td=$&from_div2
let from_clock = div2_rise_cause - 1 / $fin
meas tran clock_fall_cause when clkd=0 fall=1 td=$&from_clock
let delay_div_ps = (div2_rise_cause - clock_fall_cause) * 1e12
let delay_ps = (cmos_rise_last - clock_fall_cause) * 1e12
echo "delay_div2_ps = $&delay_div_ps"
echo "delay_total_ps = $&delay_ps"

let idiv_ma = mean(i(vdiv)[first, last]) * 1e3
let iconv_ma = mean(i(vconv)[first, last]) * 1e3
echo "div2_supply_ma = $&idiv_ma"
echo "cml2cmos_supply_ma = $&iconv_ma"

* BAND EDGES AT 120 MV
* Toggles are counted rather than measured, so a divider that stops prints a ratio instead of a failed measure.
set names = ( at_3p5ghz at_2p6ghz )
set freqs = ( 3.5e9 2.6e9 )
setplot const
let case = 1
repeat 2
  set fin = $freqs[$&case]
  set label = $names[$&case]
  alterparam fin = $fin
  alterparam amp = 0.12
  reset
  let step = 1 / (50 * $fin)
  let stop = 4n + 24 / $fin
  let first = floor(4n / step)
  let last = first + floor(20 / $fin / step)
  tran $&step $&stop
  linearize v(outp) v(outn) v(out) v(vdd)
  let od = v(outp) - v(outn)
  let pos = od gt 0
  let before = pos[first, last - 1]
  let after = pos[first + 1, last]
  let toggles = mean(abs(after - before)) * length(before)
  let ratio = 40 / (toggles + (toggles eq 0))
  let high = v(out) gt (v(vdd) / 2)
  let duty_pct = mean(high[first, last - 1]) * 100
  echo "div2_ratio_$label = $&ratio"
  echo "cmos_duty_pct_$label = $&duty_pct"
  setplot const
  let case = case + 1
end

* DISABLED
alter ven dc = 0
op
let idiv_off_ua = i(vdiv) * 1e6
let iconv_off_ua = i(vconv) * 1e6
let out_off_v = v(out)
let outp_off_v = v(outp)
echo "div2_off_supply_ua = $&idiv_off_ua"
echo "cml2cmos_off_supply_ua = $&iconv_off_ua"
echo "div2_off_outp_v = $&outp_off_v"
echo "cmos_off_out_v = $&out_off_v"
.endc

.end
