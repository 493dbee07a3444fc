* Analog part of the synthesizer: every block but the controller
.subckt pll_analog ref fclk_p fclk_n fb sclk vctrl
+ b0 b1 b2 b3 b4 b5 i0 i1 i2 i3 p0 p1 p2 p3 p4
+ en_bias en_vco hold aac_fast en_div rst_b en_pfd en_cp en_buf
+ tap_en tap_r0 tap_r1 tap_stb vdd vss

* BIAS
xbias en_bias ib_aac ib_div2 ib_conv ib_buf iref_cp vvar vdd vss bias_beta

* OSCILLATOR
xvco outp outn vctrl b0 b1 b2 b3 b4 b5 en_vco hold aac_fast ib_aac vvar vdd vdd vss vco

* DIVIDERS AND OUTPUTS
xdiv2 outp outn div2_p div2_n en_div ib_div2 vdd vss div2_cml
xbuf div2_p div2_n fclk_p fclk_n en_buf ib_buf vdd vss outbuf_cml
xconv div2_p div2_n clk15 en_div ib_conv vdd vss cml2cmos
xdiv15 clk15 rst_b fb vdd vss div15_tspc
xtap div2_p div2_n en_div tap_en tap_r0 tap_r1 tap_stb sclk vdd vss tap

* WIRES
* Estimates. Each divide-by-2 output runs to the buffer, the converter and the tap, and the
* converter's output to the divide-by-15.
cw_div2_p div2_p vss 8f
cw_div2_n div2_n vss 8f
cw_clk15 clk15 vss 5f

* LOOP
xpfd ref fb en_pfd up up_b dn dn_b vdd vss pfd
xcp up up_b dn dn_b i0 i1 i2 i3 en_cp iref_cp pump vdd vss cp
xlpf pump vctrl p0 p1 p2 p3 p4 vdd vss lpf
.ends pll_analog
