Closed loop with blocks swapped one at a time from behavioural to transistors
* Template of benches/loop_swap.py, which fills each BLOCK_ word with the block's transistor cell or
* its behavioural stand-in, and the bias section with the bias cell or bench sources.
.include behavioural.spice
.include ../spice/vco.spice
.param band=29 icp_code=9 f_centre=2.9975e9 ref_delay=3n close=0.5u stop=7u

* SUPPLY, CONTROLS AND REFERENCE
* Controls and the reference are smooth sources, so that their edges set no breakpoints, where
* ngspice can stall with "timestep too small".
* The filter is preset to vmid until close. The divider starts at close and the detector half a
* reference period later; the pump is on from the start, idle while the detector is held in reset.
vdd vdd 0 {vdd}
ven en 0 {vdd}
benvco en_vco 0 v={vdd * (1 + tanh((time - 10e-9) / 25e-12)) / 2}
vhold hold 0 0
* The amplitude control settles in its fast gear and is released just before the loop closes.
bfast fast 0 v={vdd * (1 - tanh((time - close + 20e-9) / 25e-12)) / 2}
brst rst_b 0 v={vdd * (1 + tanh((time - close) / 25e-12)) / 2}
benloop en_loop 0 v={vdd * (1 + tanh((time - close - 5e-9) / 25e-12)) / 2}
vb0 b0 0 {vdd * (band - 2 * floor(band / 2))}
vb1 b1 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vb2 b2 0 {vdd * (floor(band / 4) - 2 * floor(band / 8))}
vb3 b3 0 {vdd * (floor(band / 8) - 2 * floor(band / 16))}
vb4 b4 0 {vdd * (floor(band / 16) - 2 * floor(band / 32))}
vb5 b5 0 {vdd * (floor(band / 32) - 2 * floor(band / 64))}
vi0 i0 0 {vdd * (icp_code - 2 * floor(icp_code / 2))}
vi1 i1 0 {vdd * (floor(icp_code / 2) - 2 * floor(icp_code / 4))}
vi2 i2 0 {vdd * (floor(icp_code / 4) - 2 * floor(icp_code / 8))}
vi3 i3 0 {vdd * (floor(icp_code / 8) - 2 * floor(icp_code / 16))}
bpre p2 0 v={vdd * (1 - tanh((time - close) / 25e-12)) / 2}
vp0 p0 0 0
vp1 p1 0 0
vp3 p3 0 0
vp4 p4 0 0
bref refsrc 0 v={vdd / 2 * (1 + tanh(70 * sin(2 * pi * 1e8 * (time - ref_delay))))}
rref refsrc ref 100

* BIAS
BIAS_SECTION

* OSCILLATOR
xvco outp outn vctrl b0 b1 b2 b3 b4 b5 en_vco hold fast ib_aac vvar vdd vdd 0 BLOCK_VCO

* DIVIDERS
xdiv2 outp outn div2_p div2_n en ib_div2 vdd 0 BLOCK_DIV2
xconv div2_p div2_n clk15 en ib_conv vdd 0 BLOCK_CONV
* buffer and tap inputs
cbuf_p div2_p 0 40f
cbuf_n div2_n 0 40f
WIRES_SECTION
xdiv15 clk15 rst_b fb vdd 0 BLOCK_DIV15

* PHASE DETECTOR, PUMP AND FILTER
xpfd ref fb en_loop up up_b dn dn_b vdd 0 BLOCK_PFD
xcp up up_b dn dn_b i0 i1 i2 i3 en iref_cp pump vdd 0 BLOCK_CP
xlpf pump vctrl p0 p1 p2 p3 p4 vdd 0 BLOCK_LPF
cvar vctrl 0 0.15p

.tran 6.7p {stop} 0 20p
.control
run
wrdata loop_swap.txt v(ref) v(fb) v(vctrl) v(up) v(dn)
.endc
.end
