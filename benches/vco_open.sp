vco_open: LC oscillator open loop, band and varactor tuning, swing and tail current

* TANK
vdd vdd 0 {vdd}
vtank vdd ct 0
xcoil outp outn ct 0 coil_pi
xtank outp outn vtail b0 b1 b2 b3 b4 b5 vdd 0 vco_tank
xvaractor outp outn vctrl vbias vdd 0 vco_varactor

* NEXT STAGES
* AAC detectors 30 fF and divide-by-2 clock input 50 fF on each side
cdetp outp 0 30f
cdetn outn 0 30f
cdivp outp 0 50f
cdivn outn 0 50f

* BAND CODE
vb0 b0s 0 0
vb1 b1s 0 0
vb2 b2s 0 0
vb3 b3s 0 0
vb4 b4s 0 0
vb5 b5s 0 {vdd}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
rb4 b4s b4 1k
rb5 b5s b5 1k

* CONTROL AND BIAS
* vctrl arrives through the loop filter's last section (R3, C3)
vtune tune 0 0.9
r3 tune vctrl 5k
c3 vctrl 0 0.3p
vbias vbias 0 0.9

* TAIL
* 1:16 mirror onto the core's tail; cmirror stands in for the AAC's hold capacitor
iref vdd vtail 200u
xmref vtail vtail 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=8 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
cmirror vtail 0 2p

* START-UP KICK
* 0.5 mA for 50 ps into outp, about 7 mV; the ac term serves the loop-gain run
ikick outn outp pulse(0 0.5m 0.1n 10p 10p 50p 1) ac 1

.control
set num_threads=1
set settle = 8n
let vsupply = @vdd[dc]

* LOOP GAIN
* Differential conductance at resonance with the tail on, then off (the tank
* alone). The pair's negative conductance (off less on) over the tank's is the
* small-signal loop gain at code 63, vctrl 0.35 V, at the bench current and at 6 mA.
alter vb0 dc=$&vsupply
alter vb1 dc=$&vsupply
alter vb2 dc=$&vsupply
alter vb3 dc=$&vsupply
alter vb4 dc=$&vsupply
alter vb5 dc=$&vsupply
alter vtune dc=0.35
foreach current 200u 375u
  alter iref dc=$current
  ac lin 401 2.3e9 3.7e9
  let yd = 1/(v(outp)-v(outn))
  let gr = real(yd)
  let gi = imag(yd)
  meas ac g_on find gr when gi=0
  set g_active_$current = $&g_on
end
alter iref dc=0
ac lin 401 2.3e9 3.7e9
let yd = 1/(v(outp)-v(outn))
let gr = real(yd)
let gi = imag(yd)
meas ac g_off find gr when gi=0
let loop_gain = 1 - $g_active_200u/g_off
let loop_gain_max = 1 - $g_active_375u/g_off
let rp = 1/g_off
echo "loop_gain_c63 = $&loop_gain"
echo "loop_gain_c63_i6ma = $&loop_gain_max"
echo "tank_rp_diff_c63_ohm = $&rp"

* BANK Q AND LSB
* With the tail off, the tank admittance at 3 GHz at code 63 less that at code 0
* is the bank's switched part alone; per-side capacitance is twice the differential.
alter iref dc=0
ac lin 1 3e9 3e9
let yd = 1/(v(outp)-v(outn))
let g_full = real(yd)
let b_full = imag(yd)
set g_full = $&g_full
set b_full = $&b_full
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=0
alter vb4 dc=0
alter vb5 dc=0
ac lin 1 3e9 3e9
let yd = 1/(v(outp)-v(outn))
let bank_q = ($b_full - imag(yd))/($g_full - real(yd))
let bank_lsb = 2*($b_full - imag(yd))/(2*pi*3e9)/63*1e15
echo "bank_q_c63 = $&bank_q"
echo "bank_lsb_ff = $&bank_lsb"
alter iref dc=200u

* VARACTOR BIAS POLE AND VCTRL LOAD
* vbias to gate transfer is 1/(1 + s R (Cm + Cv)), lowest at largest Cv (vctrl 0.35 V).
* The load on vctrl is taken at 1 MHz, less C3.
alter ikick ac=0
alter vbias ac=1
ac dec 40 100k 1g
let hg = mag(v(xvaractor.gp))
meas ac f_pole when hg=0.7071
let pole = f_pole/1e6
echo "varactor_pole_mhz = $&pole"
alter vbias ac=0
alter vtune ac=1
ac lin 1 1meg 1meg
let load = (imag(-i(vtune))/(2*pi*1e6) - 0.3e-12)*1e15
echo "vctrl_load_v035_ff = $&load"
alter vtune ac=0
alter vbias ac=1

* FREQUENCY RUNS
* f over 20 cycles of outp - outn after the settle time, 6.7 ps fixed step
setplot const
let steps = vector(63)*0
let ftune = vector(12)*0
let s_gate = 0

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let bit = floor($code/1) - 2*floor($code/2)
  let level = bit*const.vsupply
  alter vb0 dc=$&level
  let bit = floor($code/2) - 2*floor($code/4)
  let level = bit*const.vsupply
  alter vb1 dc=$&level
  let bit = floor($code/4) - 2*floor($code/8)
  let level = bit*const.vsupply
  alter vb2 dc=$&level
  let bit = floor($code/8) - 2*floor($code/16)
  let level = bit*const.vsupply
  alter vb3 dc=$&level
  let bit = floor($code/16) - 2*floor($code/32)
  let level = bit*const.vsupply
  alter vb4 dc=$&level
  let bit = floor($code/32) - 2*floor($code/64)
  let level = bit*const.vsupply
  alter vb5 dc=$&level
  foreach vt 0.35 0.9 1.45
    if ($code = 0) | ($code = 63) | ($vt = 0.9)
      alter vtune dc=$vt
      tran 6.7p 16.5n 0 6.7p
      let vd = v(outp) - v(outn)
      meas tran t_first when vd=0 rise=1 td=$settle
      meas tran t_last when vd=0 rise=21 td=$settle
      let f = 20/(t_last - t_first)/1e9
      if $vt = 0.9
        if $code > 0
          let index = $code - 1
          let const.steps[$&index] = ($f_previous - f)*1e3
        end
        set f_previous = $&f
      end
      if ($code = 0) & ($vt = 0.35)
        echo "f_c0_v035_ghz = $&f"
      end
      if ($code = 0) & ($vt = 1.45)
        echo "f_c0_v145_ghz = $&f"
      end
      if ($code = 63) & ($vt = 0.35)
        echo "f_c63_v035_ghz = $&f"
      end
      if ($code = 63) & ($vt = 1.45)
        echo "f_c63_v145_ghz = $&f"
      end
      if ($code = 32) & ($vt = 0.9)
        meas tran v_high max v(outp) from=$&t_first to=$&t_last
        meas tran v_low min v(outp) from=$&t_first to=$&t_last
        meas tran i_tail avg i(vtank) from=$&t_first to=$&t_last
        echo "f_c32_v090_ghz = $&f"
        let swing = v_high - v_low
        let current = i_tail*1e3
        echo "swing_pp_c32_v = $&swing"
        echo "itail_c32_ma = $&current"
      end
    end
  end
end
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=0
alter vb4 dc=0
alter vb5 dc=$&vsupply

* TUNING CURVE AT CODE 32
set index = 0
foreach vt 0.35 0.45 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25 1.35 1.45
  alter vtune dc=$vt
  tran 6.7p 16.5n 0 6.7p
  let vd = v(outp) - v(outn)
  meas tran t_first when vd=0 rise=1 td=$settle
  meas tran t_last when vd=0 rise=21 td=$settle
  let const.ftune[$index] = 20/(t_last - t_first)/1e9
  let index = $index + 1
  set index = $&index
end

* VARACTOR BIAS NOISE
* Each gate's noise moves its side's half of Kvco, so L(1 MHz) = Kvco^2 S / (4 fm^2).
alter vtune dc=0.9
noise v(xvaractor.gp) vbias lin 1 1meg 1meg
let const.s_gate = onoise_spectrum^2

setplot const
let tune_slope = (ftune[7] - ftune[4])*1e3/0.3
let pn = 10*log10((tune_slope*1e6)^2*s_gate/(4*1e12))
let f_low = ftune[0]
let f_high = ftune[11]
let lsb_low = steps[31]
let lsb_high = steps[32]
echo "f_c32_v035_ghz = $&f_low"
echo "f_c32_v145_ghz = $&f_high"
let tune_range = (ftune[11] - ftune[0])*1e3
let tune_diff = ftune[1,11] - ftune[0,10]
let tune_step_min = vecmin(tune_diff)*1e3
let step_min = vecmin(steps)
let step_max = vecmax(steps)
echo "tune_range_c32_mhz = $&tune_range"
echo "kvco_c32_v090_mhz_per_v = $&tune_slope"
echo "tune_step_min_c32_mhz = $&tune_step_min"
echo "pn_varactor_bias_1mhz_dbc = $&pn"
echo "lsb_c31_c32_mhz = $&lsb_low"
echo "lsb_c32_c33_mhz = $&lsb_high"
echo "band_step_min_mhz = $&step_min"
echo "band_step_max_mhz = $&step_max"
print steps
.endc

.end
