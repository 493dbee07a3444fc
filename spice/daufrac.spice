* The synthesizer as the ASIC sees it. The controller's outputs are ports until its logic is joined in.
.subckt daufrac ref fclk_p fclk_n sclk
+ b0 b1 b2 b3 b4 b5 i0 i1 i2 i3 p0 p1 p2 p3 p4
+ en_bias en_vco hold aac_fast en_div rst_b en_pfd en_cp en_buf
+ tap_en tap_r0 tap_r1 tap_stb fb vctrl vdd vss
xanalog ref fclk_p fclk_n fb sclk vctrl b0 b1 b2 b3 b4 b5 i0 i1 i2 i3 p0 p1 p2 p3 p4
+ en_bias en_vco hold aac_fast en_div rst_b en_pfd en_cp en_buf
+ tap_en tap_r0 tap_r1 tap_stb vdd vss pll_analog
.ends daufrac
