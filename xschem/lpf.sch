v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 0 40 0 0 {name=p2 lab=vctrl}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=p0}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=p1}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=p2}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=p3}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=p4}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=vss}
T {LOOP FILTER} 200 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 240 0 0 0 {name=R1
L=146.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 240 30 0 0 {name=l2 lab=nc1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l3 lab=vss}
T {34 k, which centres the bandwidth over the corners and lock points at 0.9 to 1.4 MHz. Same 1.41 um width as Rref in bias_beta, so Icp*R1 holds over the res corners} 270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 200 0 0 {name=C1_1 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 170 0 0 {name=l4 lab=nc1}
C {devices/lab_pin.sym} 240 230 0 0 {name=l5 lab=vss}
T {C1 = 20 plates of 1.8 pF (36 pF), no mult} 270 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 200 0 0 {name=C1_2 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 170 0 0 {name=l6 lab=nc1}
C {devices/lab_pin.sym} 360 230 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 200 0 0 {name=C1_3 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 0 {name=l8 lab=nc1}
C {devices/lab_pin.sym} 480 230 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C1_4 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l10 lab=nc1}
C {devices/lab_pin.sym} 600 230 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 200 0 0 {name=C1_5 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l12 lab=nc1}
C {devices/lab_pin.sym} 720 230 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 200 0 0 {name=C1_6 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 170 0 0 {name=l14 lab=nc1}
C {devices/lab_pin.sym} 840 230 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 200 0 0 {name=C1_7 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 170 0 0 {name=l16 lab=nc1}
C {devices/lab_pin.sym} 960 230 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 200 0 0 {name=C1_8 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 170 0 0 {name=l18 lab=nc1}
C {devices/lab_pin.sym} 1080 230 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C1_9 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l20 lab=nc1}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 200 0 0 {name=C1_10 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l22 lab=nc1}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 320 0 0 {name=C1_11 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 290 0 0 {name=l24 lab=nc1}
C {devices/lab_pin.sym} 240 350 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 320 0 0 {name=C1_12 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 290 0 0 {name=l26 lab=nc1}
C {devices/lab_pin.sym} 360 350 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 320 0 0 {name=C1_13 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 290 0 0 {name=l28 lab=nc1}
C {devices/lab_pin.sym} 480 350 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 320 0 0 {name=C1_14 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 290 0 0 {name=l30 lab=nc1}
C {devices/lab_pin.sym} 600 350 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 320 0 0 {name=C1_15 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 290 0 0 {name=l32 lab=nc1}
C {devices/lab_pin.sym} 720 350 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 320 0 0 {name=C1_16 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 290 0 0 {name=l34 lab=nc1}
C {devices/lab_pin.sym} 840 350 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 320 0 0 {name=C1_17 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 290 0 0 {name=l36 lab=nc1}
C {devices/lab_pin.sym} 960 350 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 320 0 0 {name=C1_18 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 290 0 0 {name=l38 lab=nc1}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 320 0 0 {name=C1_19 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l40 lab=nc1}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 320 0 0 {name=C1_20 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 290 0 0 {name=l42 lab=nc1}
C {devices/lab_pin.sym} 1320 350 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C2 model=cap_mim_m3_1 W=17.2 L=17.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l44 lab=in}
C {devices/lab_pin.sym} 500 30 0 0 {name=l45 lab=vss}
T {C2 0.6 pF} 530 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 740 0 0 0 {name=R3
L=20.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l46 lab=in}
C {devices/lab_pin.sym} 740 30 0 0 {name=l47 lab=vctrl}
C {devices/lab_pin.sym} 720 0 0 0 {name=l48 lab=vss}
T {R3 5 k, pole with C3 and the varactor near 70 MHz} 770 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 0 0 0 {name=C3 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l49 lab=vctrl}
C {devices/lab_pin.sym} 980 30 0 0 {name=l50 lab=vss}
T {C3 0.3 pF} 1010 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 0 0 0 {name=Cw1 value=20f}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l51 lab=in}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l52 lab=vss}
T {wire load estimate} 1220 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 0 0 0 {name=Cw2 value=40f}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l53 lab=nc1}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l54 lab=vss}
T {wire load estimate} 1420 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 0 0 0 {name=Cw3 value=10f}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l55 lab=vctrl}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l56 lab=vss}
T {wire load estimate} 1620 0 0 0 0.2 0.2 {}
T {PRESET LADDER} 200 460 0 0 0.3 0.3 {}
T {The ladder draws 35 uA and only while a preset is asserted. With less current the tap resistance could not settle 37 pF to 1 mV in 5 us.} 200 490 0 0 0.2 0.2 {}
T {Rh0 and Rh1 hold the idle ladder at vmid, so every off switch sees at least 0.35 V of reverse gate drive and the floating filter leaks little.} 200 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 240 640 0 0 {name=Rl0
L=40.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 610 0 0 {name=l57 lab=ltop}
C {devices/lab_pin.sym} 240 670 0 0 {name=l58 lab=t4}
C {devices/lab_pin.sym} 220 640 0 0 {name=l59 lab=vss}
T {top 10.15 k less the switch Ron} 270 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 640 0 0 {name=Rl1
L=33.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 610 0 0 {name=l60 lab=t4}
C {devices/lab_pin.sym} 400 670 0 0 {name=l61 lab=t3}
C {devices/lab_pin.sym} 380 640 0 0 {name=l62 lab=vss}
T {7.97 k each, 0.275 V steps} 430 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 640 0 0 {name=Rl2
L=33.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 610 0 0 {name=l63 lab=t3}
C {devices/lab_pin.sym} 560 670 0 0 {name=l64 lab=t2}
C {devices/lab_pin.sym} 540 640 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 640 0 0 {name=Rl3
L=33.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 610 0 0 {name=l66 lab=t2}
C {devices/lab_pin.sym} 720 670 0 0 {name=l67 lab=t1}
C {devices/lab_pin.sym} 700 640 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 880 640 0 0 {name=Rl4
L=33.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 610 0 0 {name=l69 lab=t1}
C {devices/lab_pin.sym} 880 670 0 0 {name=l70 lab=t0}
C {devices/lab_pin.sym} 860 640 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 640 0 0 {name=Rl5
L=40.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 610 0 0 {name=l72 lab=t0}
C {devices/lab_pin.sym} 1040 670 0 0 {name=l73 lab=lbot}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l74 lab=vss}
T {bottom 10.15 k less the switch Ron} 1070 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 640 0 0 {name=Rh0
L=389.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 610 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1300 670 0 0 {name=l76 lab=t2}
C {devices/lab_pin.sym} 1280 640 0 0 {name=l77 lab=vss}
T {hold divider, 2 x 90 k, 10 uA} 1330 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1460 640 0 0 {name=Rh1
L=389.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 610 0 0 {name=l78 lab=t2}
C {devices/lab_pin.sym} 1460 670 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1440 640 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 800 0 0 {name=Mlt0
L=0.15
W=8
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
C {devices/lab_pin.sym} 260 830 0 0 {name=l81 lab=ltop}
C {devices/lab_pin.sym} 220 800 0 0 {name=l82 lab=p0b}
C {devices/lab_pin.sym} 260 770 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 260 800 0 0 {name=l84 lab=vdd}
T {on while any preset is high, Ron about 460 ohm} 280 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 950 0 0 {name=Mlb0
L=0.15
W=2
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
C {devices/lab_pin.sym} 260 920 0 0 {name=l85 lab=lbot}
C {devices/lab_pin.sym} 220 950 0 0 {name=l86 lab=p0}
C {devices/lab_pin.sym} 260 980 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 260 950 0 0 {name=l88 lab=vss}
T {Ron matched to the top switch} 280 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=Mlt1
L=0.15
W=8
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
C {devices/lab_pin.sym} 420 830 0 0 {name=l89 lab=ltop}
C {devices/lab_pin.sym} 380 800 0 0 {name=l90 lab=p1b}
C {devices/lab_pin.sym} 420 770 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 420 800 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 950 0 0 {name=Mlb1
L=0.15
W=2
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
C {devices/lab_pin.sym} 420 920 0 0 {name=l93 lab=lbot}
C {devices/lab_pin.sym} 380 950 0 0 {name=l94 lab=p1}
C {devices/lab_pin.sym} 420 980 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 420 950 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 800 0 0 {name=Mlt2
L=0.15
W=8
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
C {devices/lab_pin.sym} 580 830 0 0 {name=l97 lab=ltop}
C {devices/lab_pin.sym} 540 800 0 0 {name=l98 lab=p2b}
C {devices/lab_pin.sym} 580 770 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 580 800 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 950 0 0 {name=Mlb2
L=0.15
W=2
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
C {devices/lab_pin.sym} 580 920 0 0 {name=l101 lab=lbot}
C {devices/lab_pin.sym} 540 950 0 0 {name=l102 lab=p2}
C {devices/lab_pin.sym} 580 980 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 580 950 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=Mlt3
L=0.15
W=8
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
C {devices/lab_pin.sym} 740 830 0 0 {name=l105 lab=ltop}
C {devices/lab_pin.sym} 700 800 0 0 {name=l106 lab=p3b}
C {devices/lab_pin.sym} 740 770 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 740 800 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 950 0 0 {name=Mlb3
L=0.15
W=2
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
C {devices/lab_pin.sym} 740 920 0 0 {name=l109 lab=lbot}
C {devices/lab_pin.sym} 700 950 0 0 {name=l110 lab=p3}
C {devices/lab_pin.sym} 740 980 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 740 950 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 800 0 0 {name=Mlt4
L=0.15
W=8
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
C {devices/lab_pin.sym} 900 830 0 0 {name=l113 lab=ltop}
C {devices/lab_pin.sym} 860 800 0 0 {name=l114 lab=p4b}
C {devices/lab_pin.sym} 900 770 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 900 800 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 950 0 0 {name=Mlb4
L=0.15
W=2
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
C {devices/lab_pin.sym} 900 920 0 0 {name=l117 lab=lbot}
C {devices/lab_pin.sym} 860 950 0 0 {name=l118 lab=p4}
C {devices/lab_pin.sym} 900 980 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 900 950 0 0 {name=l120 lab=vss}
T {PRESET SWITCHES} 200 1120 0 0 0.3 0.3 {}
T {C1 gets its own wide gate so it does not charge through R1. Charge injection from it lands on 36 pF.} 200 1150 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 240 1250 0 0 {name=xinv0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 200 1250 0 0 {name=l121 lab=p0}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l122 lab=p0b}
T {preset complement} 200 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1400 0 0 {name=Mcn0
L=0.15
W=8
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
C {devices/lab_pin.sym} 260 1370 0 0 {name=l123 lab=t0}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l124 lab=p0}
C {devices/lab_pin.sym} 260 1430 0 0 {name=l125 lab=nc1}
C {devices/lab_pin.sym} 260 1400 0 0 {name=l126 lab=vss}
T {C1 gate, W = 8 so 36 pF presets in under 4 us even at 1.71 V and -40 C} 280 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=Mcp0
L=0.15
W=8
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
C {devices/lab_pin.sym} 420 1430 0 0 {name=l127 lab=t0}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l128 lab=p0b}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l129 lab=nc1}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l130 lab=vdd}
T {PMOS half, for the upper taps} 440 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1550 0 0 {name=Min0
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
C {devices/lab_pin.sym} 260 1520 0 0 {name=l131 lab=t0}
C {devices/lab_pin.sym} 220 1550 0 0 {name=l132 lab=p0}
C {devices/lab_pin.sym} 260 1580 0 0 {name=l133 lab=in}
C {devices/lab_pin.sym} 260 1550 0 0 {name=l134 lab=vss}
T {in gate, small, as only 0.6 pF takes its charge injection} 280 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1550 0 0 {name=Mip0
L=0.15
W=2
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
C {devices/lab_pin.sym} 420 1580 0 0 {name=l135 lab=t0}
C {devices/lab_pin.sym} 380 1550 0 0 {name=l136 lab=p0b}
C {devices/lab_pin.sym} 420 1520 0 0 {name=l137 lab=in}
C {devices/lab_pin.sym} 420 1550 0 0 {name=l138 lab=vdd}
T {same ratio} 440 1530 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 640 1250 0 0 {name=xinv1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 600 1250 0 0 {name=l139 lab=p1}
C {devices/lab_pin.sym} 680 1250 0 0 {name=l140 lab=p1b}
C {sky130_fd_pr/nfet_01v8.sym} 640 1400 0 0 {name=Mcn1
L=0.15
W=8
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
C {devices/lab_pin.sym} 660 1370 0 0 {name=l141 lab=t1}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l142 lab=p1}
C {devices/lab_pin.sym} 660 1430 0 0 {name=l143 lab=nc1}
C {devices/lab_pin.sym} 660 1400 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=Mcp1
L=0.15
W=8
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
C {devices/lab_pin.sym} 820 1430 0 0 {name=l145 lab=t1}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l146 lab=p1b}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l147 lab=nc1}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 1550 0 0 {name=Min1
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
C {devices/lab_pin.sym} 660 1520 0 0 {name=l149 lab=t1}
C {devices/lab_pin.sym} 620 1550 0 0 {name=l150 lab=p1}
C {devices/lab_pin.sym} 660 1580 0 0 {name=l151 lab=in}
C {devices/lab_pin.sym} 660 1550 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1550 0 0 {name=Mip1
L=0.15
W=2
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
C {devices/lab_pin.sym} 820 1580 0 0 {name=l153 lab=t1}
C {devices/lab_pin.sym} 780 1550 0 0 {name=l154 lab=p1b}
C {devices/lab_pin.sym} 820 1520 0 0 {name=l155 lab=in}
C {devices/lab_pin.sym} 820 1550 0 0 {name=l156 lab=vdd}
C {sky130_stdcells/inv_1.sym} 1040 1250 0 0 {name=xinv2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1000 1250 0 0 {name=l157 lab=p2}
C {devices/lab_pin.sym} 1080 1250 0 0 {name=l158 lab=p2b}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=Mcn2
L=0.15
W=8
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
C {devices/lab_pin.sym} 1060 1370 0 0 {name=l159 lab=t2}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l160 lab=p2}
C {devices/lab_pin.sym} 1060 1430 0 0 {name=l161 lab=nc1}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=Mcp2
L=0.15
W=8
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
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l163 lab=t2}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l164 lab=p2b}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l165 lab=nc1}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l166 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1550 0 0 {name=Min2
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
C {devices/lab_pin.sym} 1060 1520 0 0 {name=l167 lab=t2}
C {devices/lab_pin.sym} 1020 1550 0 0 {name=l168 lab=p2}
C {devices/lab_pin.sym} 1060 1580 0 0 {name=l169 lab=in}
C {devices/lab_pin.sym} 1060 1550 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1550 0 0 {name=Mip2
L=0.15
W=2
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
C {devices/lab_pin.sym} 1220 1580 0 0 {name=l171 lab=t2}
C {devices/lab_pin.sym} 1180 1550 0 0 {name=l172 lab=p2b}
C {devices/lab_pin.sym} 1220 1520 0 0 {name=l173 lab=in}
C {devices/lab_pin.sym} 1220 1550 0 0 {name=l174 lab=vdd}
C {sky130_stdcells/inv_1.sym} 1440 1250 0 0 {name=xinv3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1400 1250 0 0 {name=l175 lab=p3}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=l176 lab=p3b}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1400 0 0 {name=Mcn3
L=0.15
W=8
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
C {devices/lab_pin.sym} 1460 1370 0 0 {name=l177 lab=t3}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l178 lab=p3}
C {devices/lab_pin.sym} 1460 1430 0 0 {name=l179 lab=nc1}
C {devices/lab_pin.sym} 1460 1400 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=Mcp3
L=0.15
W=8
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
C {devices/lab_pin.sym} 1620 1430 0 0 {name=l181 lab=t3}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l182 lab=p3b}
C {devices/lab_pin.sym} 1620 1370 0 0 {name=l183 lab=nc1}
C {devices/lab_pin.sym} 1620 1400 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1550 0 0 {name=Min3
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
C {devices/lab_pin.sym} 1460 1520 0 0 {name=l185 lab=t3}
C {devices/lab_pin.sym} 1420 1550 0 0 {name=l186 lab=p3}
C {devices/lab_pin.sym} 1460 1580 0 0 {name=l187 lab=in}
C {devices/lab_pin.sym} 1460 1550 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1550 0 0 {name=Mip3
L=0.15
W=2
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
C {devices/lab_pin.sym} 1620 1580 0 0 {name=l189 lab=t3}
C {devices/lab_pin.sym} 1580 1550 0 0 {name=l190 lab=p3b}
C {devices/lab_pin.sym} 1620 1520 0 0 {name=l191 lab=in}
C {devices/lab_pin.sym} 1620 1550 0 0 {name=l192 lab=vdd}
C {sky130_stdcells/inv_1.sym} 1840 1250 0 0 {name=xinv4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1800 1250 0 0 {name=l193 lab=p4}
C {devices/lab_pin.sym} 1880 1250 0 0 {name=l194 lab=p4b}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1400 0 0 {name=Mcn4
L=0.15
W=8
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
C {devices/lab_pin.sym} 1860 1370 0 0 {name=l195 lab=t4}
C {devices/lab_pin.sym} 1820 1400 0 0 {name=l196 lab=p4}
C {devices/lab_pin.sym} 1860 1430 0 0 {name=l197 lab=nc1}
C {devices/lab_pin.sym} 1860 1400 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1400 0 0 {name=Mcp4
L=0.15
W=8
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
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l199 lab=t4}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l200 lab=p4b}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l201 lab=nc1}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l202 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1550 0 0 {name=Min4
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
C {devices/lab_pin.sym} 1860 1520 0 0 {name=l203 lab=t4}
C {devices/lab_pin.sym} 1820 1550 0 0 {name=l204 lab=p4}
C {devices/lab_pin.sym} 1860 1580 0 0 {name=l205 lab=in}
C {devices/lab_pin.sym} 1860 1550 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1550 0 0 {name=Mip4
L=0.15
W=2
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
C {devices/lab_pin.sym} 2020 1580 0 0 {name=l207 lab=t4}
C {devices/lab_pin.sym} 1980 1550 0 0 {name=l208 lab=p4b}
C {devices/lab_pin.sym} 2020 1520 0 0 {name=l209 lab=in}
C {devices/lab_pin.sym} 2020 1550 0 0 {name=l210 lab=vdd}
