div15 bench: TSPC divide by 15 at 1.5, 1.75 and 1.3 GHz, two reset release phases

* SUPPLY
vdd vdd 0 {vdd}
vidd1 vdd vdd1 0
vidd2 vdd vdd2 0

* CLOCK
* The source starts high, so clk starts low and rises on every falling source edge.
* Its delay puts the clk rising edges half a period either side of 5 ns.
.param fclk = 1.5e9
.param tclk = {1 / fclk}
.param tdel = {(5e-9 / tclk - 0.5 - floor(5e-9 / tclk - 0.5)) * tclk}
vclk clk_src 0 pulse({vdd} 0 {tdel} 50p 50p {tclk / 2 - 50p} {tclk})
xdrv1 clk_src 0 0 vdd vdd clk1 sky130_fd_sc_hd__inv_4
xdrv2 clk_src 0 0 vdd vdd clk2 sky130_fd_sc_hd__inv_4

* RESET FROM THE CONTROLLER
* The second release comes 0.3 clk periods after the first, inside the same clk cycle.
.param trel1 = 5n
.param trel2 = {5n + 0.3 * tclk}
vrst1 rst_src1 0 pwl(0 {vdd} {trel1 - 25p} {vdd} {trel1 + 25p} 0)
vrst2 rst_src2 0 pwl(0 {vdd} {trel2 - 25p} {vdd} {trel2 + 25p} 0)
xrdrv1 rst_src1 0 0 vdd vdd rst_b1 sky130_fd_sc_hd__inv_2
xrdrv2 rst_src2 0 0 vdd vdd rst_b2 sky130_fd_sc_hd__inv_2

* DIVIDERS
x1 clk1 rst_b1 fb1 vdd1 0 div15_tspc
x2 clk2 rst_b2 fb2 vdd2 0 div15_tspc
cfb1 fb1 0 10f
cfb2 fb2 0 10f

.option method=trap

.control
* One run at each clk frequency, 50 steps a cycle. The names end in the frequency in MHz.
foreach f 1.5e9 1.75e9 1.3e9
  alterparam fclk = $f
  reset
  let step = 1 / (50 * $f)
  let stop = 5e-9 + 48 / $f
  tran $&step $&stop 0 $&step

  let period = 1 / $f
  let mhz = $f / 1e6
  let half = v(vdd)[0] / 2
  meas tran t_release when v(rst_b1)=$&half rise=1
  meas tran t_release_late when v(rst_b2)=$&half rise=1
  meas tran t_first_clk when v(clk1)=$&half rise=1 td=$&t_release
  meas tran t_first_clk_late when v(clk2)=$&half rise=1 td=$&t_release_late
  meas tran t_clk3 when v(x1.clk3)=$&half rise=5 td=$&t_release
  meas tran t_clk3_late when v(x2.clk3)=$&half rise=5 td=$&t_release_late
  meas tran t_fb when v(fb1)=$&half rise=1 td=$&t_release
  meas tran t_fb_late when v(fb2)=$&half rise=1 td=$&t_release_late
  meas tran t_fb_2 when v(fb1)=$&half rise=2 td=$&t_release
  meas tran t_fb_3 when v(fb1)=$&half rise=3 td=$&t_release
  meas tran t_fb_fall when v(fb1)=$&half fall=1 td=$&t_fb_2
  meas tran idd_avg avg i(vidd1) from=$&t_fb_2 to=$&t_fb_3

  * clk3 rises within one clk period of its clk edge, so it fixes the cycle count
  let cycles = floor((t_clk3 - t_first_clk) / period + 0.01)
  let cycles_late = floor((t_clk3_late - t_first_clk_late) / period + 0.01)
  let fb_mhz = 1e-6 / (t_fb_3 - t_fb_2)
  let ratio = $f * (t_fb_3 - t_fb_2)
  let first_ratio = $f * (t_fb_2 - t_fb)
  let duty_pct = 100 * (t_fb_fall - t_fb_2) / (t_fb_3 - t_fb_2)
  let delay_ps = 1e12 * (t_fb - t_first_clk - cycles * period)
  let shift_ps = 1e12 * (t_fb_late - t_fb)
  let idd_ma = 1e3 * idd_avg
  echo "fb_mhz_$&mhz = $&fb_mhz"
  echo "ratio_$&mhz = $&ratio"
  echo "first_ratio_$&mhz = $&first_ratio"
  echo "duty_pct_$&mhz = $&duty_pct"
  echo "release_cycles_$&mhz = $&cycles"
  echo "release_cycles_late_$&mhz = $&cycles_late"
  echo "release_fb_shift_ps_$&mhz = $&shift_ps"
  echo "clk_to_fb_ps_$&mhz = $&delay_ps"
  echo "idd_ma_$&mhz = $&idd_ma"
end
.endc

.end
