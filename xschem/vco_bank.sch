v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bit k is 2^k identical units (MIM pair, switch) in parallel. xschem writes MF and mult as the instance's m, which multiplies the device, so the MIM edge term and the switch junctions scale with the code. MF and mult alone only scale the mismatch.} 0 -240 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=b0}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=b1}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=b2}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=b3}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=b4}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=b5}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=Cp0 model=cap_mim_m3_1 W=3.45 L=3.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=ap0}
T {unit 26 fF. Switches 20.9 fF per side (LSB, 8.4 MHz at 3 GHz). Sized so that ff still reaches 2.925 GHz at code 63.} 240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Cn0 model=cap_mim_m3_1 W=3.45 L=3.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l3 lab=outn}
C {devices/lab_pin.sym} 800 30 0 0 {name=l4 lab=an0}
T {matched to Cp0} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M0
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
C {devices/lab_pin.sym} 500 -30 0 0 {name=l5 lab=ap0}
C {devices/lab_pin.sym} 500 30 0 0 {name=l6 lab=an0}
C {devices/lab_pin.sym} 460 0 0 0 {name=l7 lab=b0}
C {devices/lab_pin.sym} 500 0 0 0 {name=l8 lab=vss}
T {10 um single finger: drain and source alike, so outp and outn see equal loads. Switched-bank Q 43 at 3 GHz (tt), 26 at ss.} 520 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 140 0 0 {name=Rp0 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 110 0 0 {name=l9 lab=ap0}
C {devices/lab_pin.sym} 380 170 0 0 {name=l10 lab=bb0}
C {devices/lab_pin.sym} 360 140 0 0 {name=l11 lab=vss}
T {50k to the inverted bit. Off switch sits at vdd, junctions reverse biased. Each resistor adds 0.6 fF to its bit (+0.13 LSB at code 31 to 32).} 420 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 140 0 0 {name=Rn0 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 110 0 0 {name=l12 lab=an0}
C {devices/lab_pin.sym} 640 170 0 0 {name=l13 lab=bb0}
C {devices/lab_pin.sym} 620 140 0 0 {name=l14 lab=vss}
T {matched to Rp0} 680 120 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1100 140 0 0 {name=x0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1060 140 0 0 {name=l15 lab=b0}
C {devices/lab_pin.sym} 1140 140 0 0 {name=l16 lab=bb0}
T {drives only the pull-ups} 1160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 320 0 0 {name=Cp1 model=cap_mim_m3_1 W=3.45 L=3.45 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 200 290 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 200 350 0 0 {name=l18 lab=ap1}
T {2 units} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 320 0 0 {name=Cn1 model=cap_mim_m3_1 W=3.45 L=3.45 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 0 {name=l19 lab=outn}
C {devices/lab_pin.sym} 800 350 0 0 {name=l20 lab=an1}
T {matched to Cp1} 840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 320 0 0 {name=M1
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
C {devices/lab_pin.sym} 500 290 0 0 {name=l21 lab=ap1}
C {devices/lab_pin.sym} 500 350 0 0 {name=l22 lab=an1}
C {devices/lab_pin.sym} 460 320 0 0 {name=l23 lab=b1}
C {devices/lab_pin.sym} 500 320 0 0 {name=l24 lab=vss}
T {2 unit switches} 520 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 460 0 0 {name=Rp1 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 430 0 0 {name=l25 lab=ap1}
C {devices/lab_pin.sym} 380 490 0 0 {name=l26 lab=bb1}
C {devices/lab_pin.sym} 360 460 0 0 {name=l27 lab=vss}
T {as Rp0} 420 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 460 0 0 {name=Rn1 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 430 0 0 {name=l28 lab=an1}
C {devices/lab_pin.sym} 640 490 0 0 {name=l29 lab=bb1}
C {devices/lab_pin.sym} 620 460 0 0 {name=l30 lab=vss}
T {matched to Rp1} 680 440 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1100 460 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1060 460 0 0 {name=l31 lab=b1}
C {devices/lab_pin.sym} 1140 460 0 0 {name=l32 lab=bb1}
T {as x0} 1160 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 640 0 0 {name=Cp2 model=cap_mim_m3_1 W=3.45 L=3.45 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 200 610 0 0 {name=l33 lab=outp}
C {devices/lab_pin.sym} 200 670 0 0 {name=l34 lab=ap2}
T {4 units} 240 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 640 0 0 {name=Cn2 model=cap_mim_m3_1 W=3.45 L=3.45 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 800 610 0 0 {name=l35 lab=outn}
C {devices/lab_pin.sym} 800 670 0 0 {name=l36 lab=an2}
T {matched to Cp2} 840 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 640 0 0 {name=M2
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
C {devices/lab_pin.sym} 500 610 0 0 {name=l37 lab=ap2}
C {devices/lab_pin.sym} 500 670 0 0 {name=l38 lab=an2}
C {devices/lab_pin.sym} 460 640 0 0 {name=l39 lab=b2}
C {devices/lab_pin.sym} 500 640 0 0 {name=l40 lab=vss}
T {4 unit switches} 520 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 780 0 0 {name=Rp2 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 750 0 0 {name=l41 lab=ap2}
C {devices/lab_pin.sym} 380 810 0 0 {name=l42 lab=bb2}
C {devices/lab_pin.sym} 360 780 0 0 {name=l43 lab=vss}
T {as Rp0} 420 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 780 0 0 {name=Rn2 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 750 0 0 {name=l44 lab=an2}
C {devices/lab_pin.sym} 640 810 0 0 {name=l45 lab=bb2}
C {devices/lab_pin.sym} 620 780 0 0 {name=l46 lab=vss}
T {matched to Rp2} 680 760 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1100 780 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l47 lab=b2}
C {devices/lab_pin.sym} 1140 780 0 0 {name=l48 lab=bb2}
T {as x0} 1160 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 960 0 0 {name=Cp3 model=cap_mim_m3_1 W=3.45 L=3.45 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 200 930 0 0 {name=l49 lab=outp}
C {devices/lab_pin.sym} 200 990 0 0 {name=l50 lab=ap3}
T {8 units} 240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 960 0 0 {name=Cn3 model=cap_mim_m3_1 W=3.45 L=3.45 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 800 930 0 0 {name=l51 lab=outn}
C {devices/lab_pin.sym} 800 990 0 0 {name=l52 lab=an3}
T {matched to Cp3} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 960 0 0 {name=M3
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
C {devices/lab_pin.sym} 500 930 0 0 {name=l53 lab=ap3}
C {devices/lab_pin.sym} 500 990 0 0 {name=l54 lab=an3}
C {devices/lab_pin.sym} 460 960 0 0 {name=l55 lab=b3}
C {devices/lab_pin.sym} 500 960 0 0 {name=l56 lab=vss}
T {8 unit switches} 520 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 1100 0 0 {name=Rp3 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 1070 0 0 {name=l57 lab=ap3}
C {devices/lab_pin.sym} 380 1130 0 0 {name=l58 lab=bb3}
C {devices/lab_pin.sym} 360 1100 0 0 {name=l59 lab=vss}
T {as Rp0} 420 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 1100 0 0 {name=Rn3 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 1070 0 0 {name=l60 lab=an3}
C {devices/lab_pin.sym} 640 1130 0 0 {name=l61 lab=bb3}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l62 lab=vss}
T {matched to Rp3} 680 1080 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1100 1100 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l63 lab=b3}
C {devices/lab_pin.sym} 1140 1100 0 0 {name=l64 lab=bb3}
T {as x0} 1160 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1280 0 0 {name=Cp4 model=cap_mim_m3_1 W=3.45 L=3.45 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 200 1250 0 0 {name=l65 lab=outp}
C {devices/lab_pin.sym} 200 1310 0 0 {name=l66 lab=ap4}
T {16 units} 240 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1280 0 0 {name=Cn4 model=cap_mim_m3_1 W=3.45 L=3.45 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 800 1250 0 0 {name=l67 lab=outn}
C {devices/lab_pin.sym} 800 1310 0 0 {name=l68 lab=an4}
T {matched to Cp4} 840 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1280 0 0 {name=M4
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
C {devices/lab_pin.sym} 500 1250 0 0 {name=l69 lab=ap4}
C {devices/lab_pin.sym} 500 1310 0 0 {name=l70 lab=an4}
C {devices/lab_pin.sym} 460 1280 0 0 {name=l71 lab=b4}
C {devices/lab_pin.sym} 500 1280 0 0 {name=l72 lab=vss}
T {16 unit switches} 520 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 1420 0 0 {name=Rp4 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 1390 0 0 {name=l73 lab=ap4}
C {devices/lab_pin.sym} 380 1450 0 0 {name=l74 lab=bb4}
C {devices/lab_pin.sym} 360 1420 0 0 {name=l75 lab=vss}
T {as Rp0} 420 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 1420 0 0 {name=Rn4 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 1390 0 0 {name=l76 lab=an4}
C {devices/lab_pin.sym} 640 1450 0 0 {name=l77 lab=bb4}
C {devices/lab_pin.sym} 620 1420 0 0 {name=l78 lab=vss}
T {matched to Rp4} 680 1400 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1100 1420 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1060 1420 0 0 {name=l79 lab=b4}
C {devices/lab_pin.sym} 1140 1420 0 0 {name=l80 lab=bb4}
T {as x0} 1160 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1600 0 0 {name=Cp5 model=cap_mim_m3_1 W=3.45 L=3.45 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l81 lab=outp}
C {devices/lab_pin.sym} 200 1630 0 0 {name=l82 lab=ap5}
T {32 units} 240 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1600 0 0 {name=Cn5 model=cap_mim_m3_1 W=3.45 L=3.45 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l83 lab=outn}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l84 lab=an5}
T {matched to Cp5} 840 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1600 0 0 {name=M5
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
C {devices/lab_pin.sym} 500 1570 0 0 {name=l85 lab=ap5}
C {devices/lab_pin.sym} 500 1630 0 0 {name=l86 lab=an5}
C {devices/lab_pin.sym} 460 1600 0 0 {name=l87 lab=b5}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l88 lab=vss}
T {32 unit switches} 520 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 1740 0 0 {name=Rp5 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 1710 0 0 {name=l89 lab=ap5}
C {devices/lab_pin.sym} 380 1770 0 0 {name=l90 lab=bb5}
C {devices/lab_pin.sym} 360 1740 0 0 {name=l91 lab=vss}
T {as Rp0} 420 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 1740 0 0 {name=Rn5 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 1710 0 0 {name=l92 lab=an5}
C {devices/lab_pin.sym} 640 1770 0 0 {name=l93 lab=bb5}
C {devices/lab_pin.sym} 620 1740 0 0 {name=l94 lab=vss}
T {matched to Rp5} 680 1720 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1100 1740 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1060 1740 0 0 {name=l95 lab=b5}
C {devices/lab_pin.sym} 1140 1740 0 0 {name=l96 lab=bb5}
T {as x0} 1160 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1920 0 0 {name=Cf model=cap_mim_m3_1 W=22.86 L=22.86 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1890 0 0 {name=l97 lab=outp}
C {devices/lab_pin.sym} 200 1950 0 0 {name=l98 lab=outn}
T {fixed, places the bands at tt: code 0 3.27 GHz, code 63 2.73 GHz} 240 1900 0 0 0.2 0.2 {}
