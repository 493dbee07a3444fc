Varactor gain across the loop band, through its bias network
* Each tuning pair sees its gate less vctrl. Its share at 1 MHz against 1 kHz is the Kvco that the loop
* sees near its bandwidth, against the one that calibration counts. Both pairs print, so the worse one
* is the figure.
vdd vdd 0 {vdd}
vtankp outp 0 {vdd}
vtankn outn 0 {vdd}
vbias vbias 0 dc 1.35 ac 0
vtune vctrl 0 dc 0.35 ac 1
x1 outp outn vctrl vbias vdd 0 vco_varactor
.control
foreach level 0.35 0.9 1.45
  alter vtune dc = $level
  ac dec 20 1k 100meg
  let gain_top = mag(v(x1.gp) - v(vctrl))
  let gain_low = mag(v(x1.gp_low) - v(vctrl))
  meas ac kvco_ratio_1khz find gain_top at=1e3
  meas ac kvco_ratio_1mhz find gain_top at=1e6
  meas ac kvco_ratio_1khz find gain_low at=1e3
  meas ac kvco_ratio_1mhz find gain_low at=1e6
end

* BIAS POLE
* vbias to each tuning gate, against its own value at 100 kHz, at both ends of the range. The marker
* is set to -1 first, because a failed meas would keep the value of the run before.
alter vtune ac = 0
alter vbias ac = 1
foreach level 0.35 1.45
  alter vtune dc = $level
  ac dec 40 100k 1g
  let h_top = mag(v(x1.gp))/mag(v(x1.gp)[0])
  let h_low = mag(v(x1.gp_low))/mag(v(x1.gp_low)[0])
  let pole_top = -1
  let pole_low = -1
  meas ac pole_top when h_top=0.7071
  meas ac pole_low when h_low=0.7071
  let bias_pole_mhz = pole_top/1e6
  echo "bias_pole_mhz = $&bias_pole_mhz"
  let bias_pole_mhz = pole_low/1e6
  echo "bias_pole_mhz = $&bias_pole_mhz"
end
.endc
.end
