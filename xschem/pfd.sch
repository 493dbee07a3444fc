v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=ref}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=up}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=up_b}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=dn}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=dn_b}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=vss}
T {Tri-state PFD on kit flip-flops. Both outputs are gated by the reset, delayed by a buf_1 and a clkdlybuf4s15_1. The pulse seen by the pump} 0 -200 0 0 0.3 0.3 {}
T {then ends on the delayed reset (about 200 ps at tt) and not on the flops' slow reset-to-Q, which spreads too much over the corners.} 0 -160 0 0 0.3 0.3 {}
T {Each output pair is split by an inverter and a matched transmission gate, so up/up_b and dn/dn_b cross within about 20 ps.} 0 -120 0 0 0.3 0.3 {}
T {Both sides are identical, since the pump loads them equally.} 0 -80 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrtp_1.sym} 300 0 0 0 {name=xuff VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 -20 0 0 {name=l1 lab=ref_delayed}
C {devices/lab_pin.sym} 210 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 210 20 0 0 {name=l3 lab=rst_b}
C {devices/lab_pin.sym} 390 -20 0 0 {name=l4 lab=qu}
T {D high. dfrtp_1 has the shortest reset-to-Q of the kit flops} 240 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 650 0 0 0 {name=xugate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 590 -20 0 0 {name=l5 lab=rst_d}
C {devices/lab_pin.sym} 590 20 0 0 {name=l6 lab=qu}
C {devices/lab_pin.sym} 710 0 0 0 {name=l7 lab=qui}
T {nand2_2: the delayed reset ends the pulse before Q falls. rst_d on A, next to the output, gives about 6 ps more pulse at ff.} 590 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 950 0 0 0 {name=xuinv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 910 0 0 0 {name=l8 lab=qui}
C {devices/lab_pin.sym} 990 0 0 0 {name=l9 lab=qun}
T {inv_2, matched by the gate below} 890 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=Mutgn
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 220 0 0 {name=l10 lab=qui}
C {devices/lab_pin.sym} 880 250 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 920 280 0 0 {name=l12 lab=qut}
C {devices/lab_pin.sym} 920 250 0 0 {name=l13 lab=vss}
T {1/0.15, always on} 850 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 250 0 0 {name=Mutgp
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 280 0 0 {name=l14 lab=qut}
C {devices/lab_pin.sym} 1030 250 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1070 220 0 0 {name=l16 lab=qui}
C {devices/lab_pin.sym} 1070 250 0 0 {name=l17 lab=vdd}
T {1.68/0.15: with the NMOS, rise and fall match the inv_2} 1000 320 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 1350 0 0 0 {name=xumid VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1310 0 0 0 {name=l18 lab=qun}
C {devices/lab_pin.sym} 1390 0 0 0 {name=l19 lab=qum}
T {inv_4: fanout 4 into the driver} 1290 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 1350 250 0 0 {name=xumidb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1310 250 0 0 {name=l20 lab=qut}
C {devices/lab_pin.sym} 1390 250 0 0 {name=l21 lab=qumb}
T {as above} 1290 290 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_16.sym} 1650 0 0 0 {name=xudrv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1610 0 0 0 {name=l22 lab=qum}
C {devices/lab_pin.sym} 1690 0 0 0 {name=l23 lab=up}
T {inv_16: about 80 fF of pump switch gate} 1590 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_16.sym} 1650 250 0 0 {name=xudrvb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1610 250 0 0 {name=l24 lab=qumb}
C {devices/lab_pin.sym} 1690 250 0 0 {name=l25 lab=up_b}
T {as above} 1590 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 30 0 0 {name=Cwu1 value=5f}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 lab=up}
C {devices/lab_pin.sym} 1900 60 0 0 {name=l27 lab=vss}
T {wire load estimate} 1920 30 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 280 0 0 {name=Cwu2 value=5f}
C {devices/lab_pin.sym} 1900 250 0 0 {name=l28 lab=up_b}
C {devices/lab_pin.sym} 1900 310 0 0 {name=l29 lab=vss}
T {wire load estimate} 1920 280 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 300 600 0 0 {name=xdff VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 580 0 0 {name=l30 lab=fb}
C {devices/lab_pin.sym} 210 600 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 210 620 0 0 {name=l32 lab=rst_b}
C {devices/lab_pin.sym} 390 580 0 0 {name=l33 lab=qd}
T {D high. dfrtp_1 has the shortest reset-to-Q of the kit flops} 240 640 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 650 600 0 0 {name=xdgate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 590 580 0 0 {name=l34 lab=rst_d}
C {devices/lab_pin.sym} 590 620 0 0 {name=l35 lab=qd}
C {devices/lab_pin.sym} 710 600 0 0 {name=l36 lab=qdi}
T {as above} 590 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 950 600 0 0 {name=xdinv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 910 600 0 0 {name=l37 lab=qdi}
C {devices/lab_pin.sym} 990 600 0 0 {name=l38 lab=qdn}
T {inv_2, matched by the gate below} 890 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 850 0 0 {name=Mdtgn
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 820 0 0 {name=l39 lab=qdi}
C {devices/lab_pin.sym} 880 850 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 920 880 0 0 {name=l41 lab=qdt}
C {devices/lab_pin.sym} 920 850 0 0 {name=l42 lab=vss}
T {1/0.15, always on} 850 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 850 0 0 {name=Mdtgp
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 880 0 0 {name=l43 lab=qdt}
C {devices/lab_pin.sym} 1030 850 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1070 820 0 0 {name=l45 lab=qdi}
C {devices/lab_pin.sym} 1070 850 0 0 {name=l46 lab=vdd}
T {1.68/0.15: with the NMOS, rise and fall match the inv_2} 1000 920 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 1350 600 0 0 {name=xdmid VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1310 600 0 0 {name=l47 lab=qdn}
C {devices/lab_pin.sym} 1390 600 0 0 {name=l48 lab=qdm}
T {inv_4: fanout 4 into the driver} 1290 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 1350 850 0 0 {name=xdmidb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1310 850 0 0 {name=l49 lab=qdt}
C {devices/lab_pin.sym} 1390 850 0 0 {name=l50 lab=qdmb}
T {as above} 1290 890 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_16.sym} 1650 600 0 0 {name=xddrv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1610 600 0 0 {name=l51 lab=qdm}
C {devices/lab_pin.sym} 1690 600 0 0 {name=l52 lab=dn}
T {inv_16: about 80 fF of pump switch gate} 1590 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_16.sym} 1650 850 0 0 {name=xddrvb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1610 850 0 0 {name=l53 lab=qdmb}
C {devices/lab_pin.sym} 1690 850 0 0 {name=l54 lab=dn_b}
T {as above} 1590 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 630 0 0 {name=Cwd1 value=5f}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l55 lab=dn}
C {devices/lab_pin.sym} 1900 660 0 0 {name=l56 lab=vss}
T {wire load estimate} 1920 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 880 0 0 {name=Cwd2 value=5f}
C {devices/lab_pin.sym} 1900 850 0 0 {name=l57 lab=dn_b}
C {devices/lab_pin.sym} 1900 910 0 0 {name=l58 lab=vss}
T {wire load estimate} 1920 880 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 300 1300 0 0 {name=xen VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 1300 0 0 {name=l59 lab=en}
C {devices/lab_pin.sym} 340 1300 0 0 {name=l60 lab=en_b}
T {en inverted for the reset gate} 240 1340 0 0 0.2 0.2 {}
C {sky130_stdcells/a21oi_2.sym} 650 1300 0 0 {name=xrst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 570 1260 0 0 {name=l61 lab=qu}
C {devices/lab_pin.sym} 570 1300 0 0 {name=l62 lab=qd}
C {devices/lab_pin.sym} 570 1340 0 0 {name=l63 lab=en_b}
C {devices/lab_pin.sym} 730 1300 0 0 {name=l64 lab=rst_b}
T {rst_b low while qu and qd are both high, or while en is low} 590 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1330 0 0 {name=Cw1 value=2f}
C {devices/lab_pin.sym} 900 1300 0 0 {name=l65 lab=rst_b}
C {devices/lab_pin.sym} 900 1360 0 0 {name=l66 lab=vss}
T {wire load estimate} 920 1330 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1150 1300 0 0 {name=xdel0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1110 1300 0 0 {name=l67 lab=rst_b}
C {devices/lab_pin.sym} 1190 1300 0 0 {name=l68 lab=rst_d1}
C {sky130_stdcells/clkdlybuf4s15_1.sym} 1350 1300 0 0 {name=xdel1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1310 1300 0 0 {name=l69 lab=rst_d1}
C {devices/lab_pin.sym} 1390 1300 0 0 {name=l70 lab=rst_d}
T {reset delay, buf_1 and clkdlybuf4s15_1: the pulse seen by the pump is 157 to 277 ps over the corners and their crossings. The shortest pulse comes at ff with one input leading, since then only one a21oi input switches.} 1100 1400 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1150 1600 0 0 {name=xrdel0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1110 1600 0 0 {name=l80 lab=ref}
C {devices/lab_pin.sym} 1190 1600 0 0 {name=l81 lab=ref_d1}
C {sky130_stdcells/dlygate4sd3_1.sym} 1350 1600 0 0 {name=xrdel1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1310 1600 0 0 {name=l82 lab=ref_d1}
C {devices/lab_pin.sym} 1390 1600 0 0 {name=l83 lab=ref_d2}
C {sky130_stdcells/buf_2.sym} 1550 1600 0 0 {name=xrdel2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1510 1600 0 0 {name=l84 lab=ref_d3}
C {sky130_stdcells/dlygate4sd1_1.sym} 1350 1800 0 0 {name=xrdel3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1310 1800 0 0 {name=l86 lab=ref_d2}
C {devices/lab_pin.sym} 1390 1800 0 0 {name=l87 lab=ref_d3}
C {devices/lab_pin.sym} 1590 1600 0 0 {name=l85 lab=ref_delayed}
T {ref delay, two dlygate4sd3_1, a dlygate4sd1_1 and a buf_2, about 1.0 ns at tt: the first fb edge after the divider's release comes 0.6 to 1.3 ns after its reference edge, and the loop sees that error less this delay, so the worst first error after standby is about halved} 1100 1700 0 0 0.2 0.2 {}
