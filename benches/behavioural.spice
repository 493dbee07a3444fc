* Behavioural stand-ins for the loop's blocks, with the transistor cells' ports. Benches only.

* OSCILLATOR
* Phase kept as excess cycles over 3 GHz, so the integrator node stays small against reltol.
* The integrator's current is zero at the operating point, which starts the phase at 0.
.subckt b_vco outp outn vctrl b0 b1 b2 b3 b4 b5 en hold fast ib vvar vtank vdd vss f_centre=3e9 kvco=30e6 v_centre=0.9 amplitude=0.25
bfreq vss excess i={time > 0 ? f_centre - 3e9 + kvco * (v(vctrl) - v_centre) : 0}
cexcess excess vss 1
rexcess excess vss 1e12
bp outp vss v={v(vdd) + amplitude * sin(2 * pi * (3e9 * time + v(excess)))}
bn outn vss v={v(vdd) - amplitude * sin(2 * pi * (3e9 * time + v(excess)))}
.ends

* DIVIDERS
.subckt b_div2 clkp clkn outp outn en ib vdd vss
bin in vss v={v(clkp) - v(clkn)}
ain [in] [din] sense
adiv din dout div2
aout [dout] [outp_raw] level
bp outp vss v={v(vdd) - 0.35 + 0.35 * v(outp_raw)}
bn outn vss v={v(vdd) - 0.35 * v(outp_raw)}
.model sense adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
.model div2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=20p fall_delay=20p)
.model level dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
.ends

.subckt b_cml2cmos inp inn out en ib vdd vss
bin in vss v={v(inp) - v(inn)}
ain [in] [din] sense
aout [din] [raw] level
bout out vss v={v(vdd) * v(raw)}
.model sense adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=20p fall_delay=20p)
.model level dac_bridge(out_low=0 out_high=1 t_rise=40p t_fall=40p)
.ends

.subckt b_div15 clk rst_b fb vdd vss
bin in vss v={v(clk) / v(vdd)}
ain [in] [din] sense
adiv din dout div15
aout [dout] [raw] level
bout fb vss v={v(vdd) * v(raw)}
.model sense adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
.model div15 d_fdiv(div_factor=15 high_cycles=7 i_count=0 rise_delay=80p fall_delay=80p)
.model level dac_bridge(out_low=0 out_high=1 t_rise=40p t_fall=40p)
.ends

* PHASE DETECTOR AND PUMP
.subckt b_pfd ref fb en up up_b dn dn_b vdd vss
bref nref vss v={v(ref) / v(vdd)}
bfb nfb vss v={v(fb) / v(vdd)}
ben nen vss v={v(en) / v(vdd)}
ain [nref nfb nen] [dref dfb den] sense
ahigh high one
aup high dref null reset dup dup_b flop
adn high dfb null reset ddn ddn_b flop
aand [dup ddn] both and
aor [both ~den] reset or
aout [dup dup_b ddn ddn_b] [rup rup_b rdn rdn_b] level
bup up vss v={v(vdd) * v(rup)}
bupb up_b vss v={v(vdd) * v(rup_b)}
bdn dn vss v={v(vdd) * v(rdn)}
bdnb dn_b vss v={v(vdd) * v(rdn_b)}
.model sense adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
.model one d_pullup(load=0)
.model flop d_dff(clk_delay=50p set_delay=50p reset_delay=50p)
.model and d_and(rise_delay=150p fall_delay=50p)
.model or d_or(rise_delay=1p fall_delay=1p)
.model level dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
.ends

.subckt b_cp up up_b dn dn_b i0 i1 i2 i3 en iref out vdd vss
bpump vss out i={25u * (1 + (v(i0) + 2 * v(i1) + 4 * v(i2) + 8 * v(i3)) / v(vdd)) * (v(up) - v(dn)) / v(vdd) * (v(en) / v(vdd))}
.ends

* FILTER
* Only the middle preset (p2, vdd / 2) is modelled.
.subckt b_lpf in vctrl p0 p1 p2 p3 p4 vdd vss
bpreset_in vss in i={v(p2) / v(vdd) * (v(vdd) / 2 - v(in)) / 2k}
bpreset_c1 vss c1top i={v(p2) / v(vdd) * (v(vdd) / 2 - v(c1top)) / 2k}
r1 in c1top 30k
c1 c1top vss 36p
c2 in vss 0.6p
r3 in vctrl 5k
c3 vctrl vss 0.3p
.ends

