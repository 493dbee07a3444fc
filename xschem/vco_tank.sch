v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=vtail}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=b0}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=b1}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=b2}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=b3}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=b4}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=b5}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 0 400 0 0 {name=p11 lab=vss}
T {Pair in deep n-well, p-well tied to its own sources (cs), so its threshold carries no body effect.} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1
L=0.15
W=256
nf=32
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
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l2 lab=cs}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=outn}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=cs}
T {8 um fingers. gm 24 mS at 1.65 mA (tt), Vgs near Vth 0.73 V. Loop gain at code 63 (lowest Rp): 2.6 at 3.3 mA (tt). At ss, Q 10: 1.9 at 3.3 mA, 3.0 at 6 mA.} 240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2
L=0.15
W=256
nf=32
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
C {devices/lab_pin.sym} 620 -30 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l6 lab=cs}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 lab=outp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 lab=cs}
T {matched to M1} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=M3
L=0.3
W=128
nf=16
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
C {devices/lab_pin.sym} 420 210 0 0 {name=l9 lab=cs}
C {devices/lab_pin.sym} 420 270 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 380 240 0 0 {name=l11 lab=vtail}
C {devices/lab_pin.sym} 420 240 0 0 {name=l12 lab=vss}
T {tail, 2 x Lmin. vdsat 0.23 V at 6 mA (tt), 0.29 V at ss. vtail 0.80 to 1.01 V for 1.5 to 6 mA.} 440 220 0 0 0.2 0.2 {}
T {The p-well to deep n-well diode (about 110 fF on cs, common mode only) is left out. The kit's combined} 0 380 0 0 0.2 0.2 {}
T {model gives it rs = 900e-12 ohm (3 pohm at 300 um2), which stops ngspice's transient.} 0 400 0 0 0.2 0.2 {}
T {Bit k is 2^k identical units (MIM pair, switch) in parallel. xschem writes MF and mult as the instance's m, which multiplies the device, so the MIM edge term and the switch junctions scale with the code. MF and mult alone only scale the mismatch.} 0 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 700 0 0 {name=Cp0 model=cap_mim_m3_1 W=3.70 L=3.70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 670 0 0 {name=lb1 lab=outp}
C {devices/lab_pin.sym} 200 730 0 0 {name=lb2 lab=ap0}
T {unit 29 fF. The drawn bank adds about 8 fF of wiring across each switch, so the unit was raised from 3.45 um to keep the switched range: ff reaches 2.925 GHz at code 63 and ss 3.075 GHz at code 0 on the extracted tank.} 240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 700 0 0 {name=Cn0 model=cap_mim_m3_1 W=3.70 L=3.70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 670 0 0 {name=lb3 lab=outn}
C {devices/lab_pin.sym} 800 730 0 0 {name=lb4 lab=an0}
T {matched to Cp0} 840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 700 0 0 {name=Ms0
L=0.15
W=10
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
C {devices/lab_pin.sym} 500 670 0 0 {name=lb5 lab=ap0}
C {devices/lab_pin.sym} 500 730 0 0 {name=lb6 lab=an0}
C {devices/lab_pin.sym} 460 700 0 0 {name=lb7 lab=b0}
C {devices/lab_pin.sym} 500 700 0 0 {name=lb8 lab=vss}
T {10 um single finger: drain and source alike, so outp and outn see equal loads. Switched-bank Q 43 at 3 GHz (tt), 26 at ss.} 520 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 840 0 0 {name=Rp0 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 810 0 0 {name=lb9 lab=ap0}
C {devices/lab_pin.sym} 380 870 0 0 {name=lb10 lab=bb0}
C {devices/lab_pin.sym} 360 840 0 0 {name=lb11 lab=vss}
T {50k to the inverted bit. Off switch sits at vdd, junctions reverse biased. Each resistor adds 0.6 fF to its bit (+0.13 LSB at code 31 to 32).} 420 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 840 0 0 {name=Rn0 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 810 0 0 {name=lb12 lab=an0}
C {devices/lab_pin.sym} 640 870 0 0 {name=lb13 lab=bb0}
C {devices/lab_pin.sym} 620 840 0 0 {name=lb14 lab=vss}
T {matched to Rp0} 680 820 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1100 840 0 0 {name=x0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1060 840 0 0 {name=lb15 lab=b0}
C {devices/lab_pin.sym} 1140 840 0 0 {name=lb16 lab=bb0}
T {drives only the pull-ups} 1160 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1020 0 0 {name=Cp1 model=cap_mim_m3_1 W=3.70 L=3.70 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 200 990 0 0 {name=lb17 lab=outp}
C {devices/lab_pin.sym} 200 1050 0 0 {name=lb18 lab=ap1}
T {2 units} 240 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1020 0 0 {name=Cn1 model=cap_mim_m3_1 W=3.70 L=3.70 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 800 990 0 0 {name=lb19 lab=outn}
C {devices/lab_pin.sym} 800 1050 0 0 {name=lb20 lab=an1}
T {matched to Cp1} 840 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1020 0 0 {name=Ms1
L=0.15
W=10
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 990 0 0 {name=lb21 lab=ap1}
C {devices/lab_pin.sym} 500 1050 0 0 {name=lb22 lab=an1}
C {devices/lab_pin.sym} 460 1020 0 0 {name=lb23 lab=b1}
C {devices/lab_pin.sym} 500 1020 0 0 {name=lb24 lab=vss}
T {2 unit switches} 520 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 1160 0 0 {name=Rp1 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 1130 0 0 {name=lb25 lab=ap1}
C {devices/lab_pin.sym} 380 1190 0 0 {name=lb26 lab=bb1}
C {devices/lab_pin.sym} 360 1160 0 0 {name=lb27 lab=vss}
T {as Rp0} 420 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 1160 0 0 {name=Rn1 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 1130 0 0 {name=lb28 lab=an1}
C {devices/lab_pin.sym} 640 1190 0 0 {name=lb29 lab=bb1}
C {devices/lab_pin.sym} 620 1160 0 0 {name=lb30 lab=vss}
T {matched to Rp1} 680 1140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1100 1160 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1060 1160 0 0 {name=lb31 lab=b1}
C {devices/lab_pin.sym} 1140 1160 0 0 {name=lb32 lab=bb1}
T {as x0} 1160 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1340 0 0 {name=Cp2 model=cap_mim_m3_1 W=3.70 L=3.70 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 200 1310 0 0 {name=lb33 lab=outp}
C {devices/lab_pin.sym} 200 1370 0 0 {name=lb34 lab=ap2}
T {4 units} 240 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1340 0 0 {name=Cn2 model=cap_mim_m3_1 W=3.70 L=3.70 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 800 1310 0 0 {name=lb35 lab=outn}
C {devices/lab_pin.sym} 800 1370 0 0 {name=lb36 lab=an2}
T {matched to Cp2} 840 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1340 0 0 {name=Ms2
L=0.15
W=10
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 1310 0 0 {name=lb37 lab=ap2}
C {devices/lab_pin.sym} 500 1370 0 0 {name=lb38 lab=an2}
C {devices/lab_pin.sym} 460 1340 0 0 {name=lb39 lab=b2}
C {devices/lab_pin.sym} 500 1340 0 0 {name=lb40 lab=vss}
T {4 unit switches} 520 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 1480 0 0 {name=Rp2 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 1450 0 0 {name=lb41 lab=ap2}
C {devices/lab_pin.sym} 380 1510 0 0 {name=lb42 lab=bb2}
C {devices/lab_pin.sym} 360 1480 0 0 {name=lb43 lab=vss}
T {as Rp0} 420 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 1480 0 0 {name=Rn2 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 1450 0 0 {name=lb44 lab=an2}
C {devices/lab_pin.sym} 640 1510 0 0 {name=lb45 lab=bb2}
C {devices/lab_pin.sym} 620 1480 0 0 {name=lb46 lab=vss}
T {matched to Rp2} 680 1460 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1100 1480 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1060 1480 0 0 {name=lb47 lab=b2}
C {devices/lab_pin.sym} 1140 1480 0 0 {name=lb48 lab=bb2}
T {as x0} 1160 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1660 0 0 {name=Cp3 model=cap_mim_m3_1 W=3.70 L=3.70 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 200 1630 0 0 {name=lb49 lab=outp}
C {devices/lab_pin.sym} 200 1690 0 0 {name=lb50 lab=ap3}
T {8 units} 240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1660 0 0 {name=Cn3 model=cap_mim_m3_1 W=3.70 L=3.70 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1630 0 0 {name=lb51 lab=outn}
C {devices/lab_pin.sym} 800 1690 0 0 {name=lb52 lab=an3}
T {matched to Cp3} 840 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1660 0 0 {name=Ms3
L=0.15
W=10
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 1630 0 0 {name=lb53 lab=ap3}
C {devices/lab_pin.sym} 500 1690 0 0 {name=lb54 lab=an3}
C {devices/lab_pin.sym} 460 1660 0 0 {name=lb55 lab=b3}
C {devices/lab_pin.sym} 500 1660 0 0 {name=lb56 lab=vss}
T {8 unit switches} 520 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 1800 0 0 {name=Rp3 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 1770 0 0 {name=lb57 lab=ap3}
C {devices/lab_pin.sym} 380 1830 0 0 {name=lb58 lab=bb3}
C {devices/lab_pin.sym} 360 1800 0 0 {name=lb59 lab=vss}
T {as Rp0} 420 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 1800 0 0 {name=Rn3 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 1770 0 0 {name=lb60 lab=an3}
C {devices/lab_pin.sym} 640 1830 0 0 {name=lb61 lab=bb3}
C {devices/lab_pin.sym} 620 1800 0 0 {name=lb62 lab=vss}
T {matched to Rp3} 680 1780 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1100 1800 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=lb63 lab=b3}
C {devices/lab_pin.sym} 1140 1800 0 0 {name=lb64 lab=bb3}
T {as x0} 1160 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1980 0 0 {name=Cp4 model=cap_mim_m3_1 W=3.70 L=3.70 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 200 1950 0 0 {name=lb65 lab=outp}
C {devices/lab_pin.sym} 200 2010 0 0 {name=lb66 lab=ap4}
T {16 units} 240 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1980 0 0 {name=Cn4 model=cap_mim_m3_1 W=3.70 L=3.70 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 800 1950 0 0 {name=lb67 lab=outn}
C {devices/lab_pin.sym} 800 2010 0 0 {name=lb68 lab=an4}
T {matched to Cp4} 840 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1980 0 0 {name=Ms4
L=0.15
W=10
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 1950 0 0 {name=lb69 lab=ap4}
C {devices/lab_pin.sym} 500 2010 0 0 {name=lb70 lab=an4}
C {devices/lab_pin.sym} 460 1980 0 0 {name=lb71 lab=b4}
C {devices/lab_pin.sym} 500 1980 0 0 {name=lb72 lab=vss}
T {16 unit switches} 520 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 2120 0 0 {name=Rp4 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 2090 0 0 {name=lb73 lab=ap4}
C {devices/lab_pin.sym} 380 2150 0 0 {name=lb74 lab=bb4}
C {devices/lab_pin.sym} 360 2120 0 0 {name=lb75 lab=vss}
T {as Rp0} 420 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 2120 0 0 {name=Rn4 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 2090 0 0 {name=lb76 lab=an4}
C {devices/lab_pin.sym} 640 2150 0 0 {name=lb77 lab=bb4}
C {devices/lab_pin.sym} 620 2120 0 0 {name=lb78 lab=vss}
T {matched to Rp4} 680 2100 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1100 2120 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1060 2120 0 0 {name=lb79 lab=b4}
C {devices/lab_pin.sym} 1140 2120 0 0 {name=lb80 lab=bb4}
T {as x0} 1160 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2300 0 0 {name=Cp5 model=cap_mim_m3_1 W=3.70 L=3.70 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 200 2270 0 0 {name=lb81 lab=outp}
C {devices/lab_pin.sym} 200 2330 0 0 {name=lb82 lab=ap5}
T {32 units} 240 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2300 0 0 {name=Cn5 model=cap_mim_m3_1 W=3.70 L=3.70 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 800 2270 0 0 {name=lb83 lab=outn}
C {devices/lab_pin.sym} 800 2330 0 0 {name=lb84 lab=an5}
T {matched to Cp5} 840 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2300 0 0 {name=Ms5
L=0.15
W=10
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 2270 0 0 {name=lb85 lab=ap5}
C {devices/lab_pin.sym} 500 2330 0 0 {name=lb86 lab=an5}
C {devices/lab_pin.sym} 460 2300 0 0 {name=lb87 lab=b5}
C {devices/lab_pin.sym} 500 2300 0 0 {name=lb88 lab=vss}
T {32 unit switches} 520 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 2440 0 0 {name=Rp5 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 2410 0 0 {name=lb89 lab=ap5}
C {devices/lab_pin.sym} 380 2470 0 0 {name=lb90 lab=bb5}
C {devices/lab_pin.sym} 360 2440 0 0 {name=lb91 lab=vss}
T {as Rp0} 420 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 2440 0 0 {name=Rn5 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 2410 0 0 {name=lb92 lab=an5}
C {devices/lab_pin.sym} 640 2470 0 0 {name=lb93 lab=bb5}
C {devices/lab_pin.sym} 620 2440 0 0 {name=lb94 lab=vss}
T {matched to Rp5} 680 2420 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1100 2440 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1060 2440 0 0 {name=lb95 lab=b5}
C {devices/lab_pin.sym} 1140 2440 0 0 {name=lb96 lab=bb5}
T {as x0} 1160 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2620 0 0 {name=Cf model=cap_mim_m3_1 W=20.06 L=20.06 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2590 0 0 {name=lb97 lab=outp}
C {devices/lab_pin.sym} 200 2650 0 0 {name=lb98 lab=outn}
T {fixed, places the bands. Cut from 22.86 um to hand the drawn wiring (about 0.5 pF a side on the extracted tank) its share.} 240 2600 0 0 0.2 0.2 {}
