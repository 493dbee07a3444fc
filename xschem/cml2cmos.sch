v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=en}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {Each input is MIM-coupled onto an inverter held at its own trip point by a feedback resistor. The next inverter is a copy, so it switches at that point whatever the CML common mode.} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {terminates the 20 uA reference, which this cell does not use} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 lab=gate_p}
T {54 fF, a light load on the divider} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 150 0 0 {name=R1
L=45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 120 0 0 {name=l7 lab=stage1_p}
C {devices/lab_pin.sym} 600 180 0 0 {name=l8 lab=gate_p}
C {devices/lab_pin.sym} 580 150 0 0 {name=l9 lab=vss}
T {50.6 k, holds the gate at the trip point, input corner about 0.4 GHz} 640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M1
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
C {devices/lab_pin.sym} 620 270 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 620 330 0 0 {name=l11 lab=stage1_p}
C {devices/lab_pin.sym} 580 300 0 0 {name=l12 lab=gate_p}
C {devices/lab_pin.sym} 620 300 0 0 {name=l13 lab=vdd}
T {input inverter, 90 uA crossbar} 640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=M2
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
C {devices/lab_pin.sym} 620 390 0 0 {name=l14 lab=stage1_p}
C {devices/lab_pin.sym} 620 450 0 0 {name=l15 lab=foot1_p}
C {devices/lab_pin.sym} 580 420 0 0 {name=l16 lab=gate_p}
C {devices/lab_pin.sym} 620 420 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 540 0 0 {name=M3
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
C {devices/lab_pin.sym} 620 510 0 0 {name=l18 lab=foot1_p}
C {devices/lab_pin.sym} 620 570 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 580 540 0 0 {name=l20 lab=en}
C {devices/lab_pin.sym} 620 540 0 0 {name=l21 lab=vss}
T {enable switch, en = 0 stops the crossbar current} 640 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=M4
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
C {devices/lab_pin.sym} 620 670 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 620 730 0 0 {name=l23 lab=stage2_p}
C {devices/lab_pin.sym} 580 700 0 0 {name=l24 lab=stage1_p}
C {devices/lab_pin.sym} 620 700 0 0 {name=l25 lab=vdd}
T {copy of the input inverter and its switch, so it trips at the bias point} 640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 820 0 0 {name=M5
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
C {devices/lab_pin.sym} 620 790 0 0 {name=l26 lab=stage2_p}
C {devices/lab_pin.sym} 620 850 0 0 {name=l27 lab=foot2_p}
C {devices/lab_pin.sym} 580 820 0 0 {name=l28 lab=stage1_p}
C {devices/lab_pin.sym} 620 820 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 940 0 0 {name=M6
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
C {devices/lab_pin.sym} 620 910 0 0 {name=l30 lab=foot2_p}
C {devices/lab_pin.sym} 620 970 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 580 940 0 0 {name=l32 lab=en}
C {devices/lab_pin.sym} 620 940 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=M7
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 620 1070 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l35 lab=stage2_p}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l36 lab=stage2_n}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l37 lab=vdd}
T {weak cross-coupled pair keeps the two sides in antiphase, off with en = 0} 640 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1220 0 0 {name=M8
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 620 1190 0 0 {name=l38 lab=stage2_p}
C {devices/lab_pin.sym} 620 1250 0 0 {name=l39 lab=foot2_p}
C {devices/lab_pin.sym} 580 1220 0 0 {name=l40 lab=stage2_n}
C {devices/lab_pin.sym} 620 1220 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C2 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l42 lab=inn}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l43 lab=gate_n}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 150 0 0 {name=R2
L=45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 120 0 0 {name=l44 lab=stage1_n}
C {devices/lab_pin.sym} 1300 180 0 0 {name=l45 lab=gate_n}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=M9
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
C {devices/lab_pin.sym} 1320 270 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l48 lab=stage1_n}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l49 lab=gate_n}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 420 0 0 {name=M10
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
C {devices/lab_pin.sym} 1320 390 0 0 {name=l51 lab=stage1_n}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l52 lab=foot1_n}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l53 lab=gate_n}
C {devices/lab_pin.sym} 1320 420 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 540 0 0 {name=M11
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
C {devices/lab_pin.sym} 1320 510 0 0 {name=l55 lab=foot1_n}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1280 540 0 0 {name=l57 lab=en}
C {devices/lab_pin.sym} 1320 540 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 700 0 0 {name=M12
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
C {devices/lab_pin.sym} 1320 670 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1320 730 0 0 {name=l60 lab=stage2_n}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l61 lab=stage1_n}
C {devices/lab_pin.sym} 1320 700 0 0 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 820 0 0 {name=M13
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
C {devices/lab_pin.sym} 1320 790 0 0 {name=l63 lab=stage2_n}
C {devices/lab_pin.sym} 1320 850 0 0 {name=l64 lab=foot2_n}
C {devices/lab_pin.sym} 1280 820 0 0 {name=l65 lab=stage1_n}
C {devices/lab_pin.sym} 1320 820 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 940 0 0 {name=M14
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
C {devices/lab_pin.sym} 1320 910 0 0 {name=l67 lab=foot2_n}
C {devices/lab_pin.sym} 1320 970 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1280 940 0 0 {name=l69 lab=en}
C {devices/lab_pin.sym} 1320 940 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1100 0 0 {name=M15
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1320 1070 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1320 1130 0 0 {name=l72 lab=stage2_n}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l73 lab=stage2_p}
C {devices/lab_pin.sym} 1320 1100 0 0 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1220 0 0 {name=M16
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1320 1190 0 0 {name=l75 lab=stage2_n}
C {devices/lab_pin.sym} 1320 1250 0 0 {name=l76 lab=foot2_n}
C {devices/lab_pin.sym} 1280 1220 0 0 {name=l77 lab=stage2_p}
C {devices/lab_pin.sym} 1320 1220 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M17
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
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l80 lab=out_b}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l81 lab=stage2_p}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l82 lab=vdd}
T {nand with en, en = 0 holds out low} 2240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 120 0 0 {name=M18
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
C {devices/lab_pin.sym} 2220 90 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2220 150 0 0 {name=l84 lab=out_b}
C {devices/lab_pin.sym} 2180 120 0 0 {name=l85 lab=en}
C {devices/lab_pin.sym} 2220 120 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 240 0 0 {name=M19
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
C {devices/lab_pin.sym} 2220 210 0 0 {name=l87 lab=out_b}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l88 lab=stack}
C {devices/lab_pin.sym} 2180 240 0 0 {name=l89 lab=stage2_p}
C {devices/lab_pin.sym} 2220 240 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 360 0 0 {name=M20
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
C {devices/lab_pin.sym} 2220 330 0 0 {name=l91 lab=stack}
C {devices/lab_pin.sym} 2220 390 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 2180 360 0 0 {name=l93 lab=en}
C {devices/lab_pin.sym} 2220 360 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M21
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
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l96 lab=out_b_dummy}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l97 lab=stage2_n}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l98 lab=vdd}
T {dummy nand, balances the load on stage2_n} 2640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 120 0 0 {name=M22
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
C {devices/lab_pin.sym} 2620 90 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2620 150 0 0 {name=l100 lab=out_b_dummy}
C {devices/lab_pin.sym} 2580 120 0 0 {name=l101 lab=en}
C {devices/lab_pin.sym} 2620 120 0 0 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 240 0 0 {name=M23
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
C {devices/lab_pin.sym} 2620 210 0 0 {name=l103 lab=out_b_dummy}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l104 lab=stack_dummy}
C {devices/lab_pin.sym} 2580 240 0 0 {name=l105 lab=stage2_n}
C {devices/lab_pin.sym} 2620 240 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 360 0 0 {name=M24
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
C {devices/lab_pin.sym} 2620 330 0 0 {name=l107 lab=stack_dummy}
C {devices/lab_pin.sym} 2620 390 0 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} 2580 360 0 0 {name=l109 lab=en}
C {devices/lab_pin.sym} 2620 360 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 600 0 0 {name=M25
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
C {devices/lab_pin.sym} 2220 570 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l112 lab=out}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l113 lab=out_b}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l114 lab=vdd}
T {drives one TSPC clock input and wire, P to N ratio trimmed for 50% duty} 2240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 720 0 0 {name=M26
L=0.15
W=1.2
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
C {devices/lab_pin.sym} 2220 690 0 0 {name=l115 lab=out}
C {devices/lab_pin.sym} 2220 750 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 2180 720 0 0 {name=l117 lab=out_b}
C {devices/lab_pin.sym} 2220 720 0 0 {name=l118 lab=vss}
