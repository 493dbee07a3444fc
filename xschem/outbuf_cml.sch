v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=fclk_p}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=fclk_n}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=en}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=vss}
T {en low: M7 grounds the tail gate and the loads pull both outputs to vdd. Turn-on takes 16 to 29 ns while ib charges the tail gate.} 0 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=R1
W=6
L=2
model=res_high_po
spiceprefix=X
mult=1}
T {175 ohm for about 0.42 V swing at 2.85 mA, RC near 30 ps on 150 fF} 340 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l2 lab=fclk_n}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -200 0 0 {name=R2
W=6
L=2
model=res_high_po
spiceprefix=X
mult=1}
T {matched to R1} 940 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l5 lab=fclk_p}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1
L=0.15
W=24
nf=4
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
T {Vov near 0.2 V at balance, so 0.35 V of input steers the tail. About 37 fF input.} 340 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 lab=fclk_n}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=inp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 320 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M2
L=0.15
W=24
nf=4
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
T {matched to M1} 940 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l11 lab=fclk_p}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 lab=inn}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 920 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M3
L=0.3
W=150
nf=150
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
T {150 unit fingers of M4 for 2.85 mA. L 0.3 keeps its gate small, so turn-on is short.} 640 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 580 200 0 0 {name=l16 lab=vg}
C {devices/lab_pin.sym} 620 230 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 400 0 0 {name=M4
L=0.3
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
T {unit finger, takes the 20 uA ib} 190 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 170 370 0 0 {name=l19 lab=ib}
C {devices/lab_pin.sym} 130 400 0 0 {name=l20 lab=ib}
C {devices/lab_pin.sym} 170 430 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 170 400 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M5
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
T {mirror gate switch, no DC current} 640 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 370 0 0 {name=l23 lab=ib}
C {devices/lab_pin.sym} 580 400 0 0 {name=l24 lab=en}
C {devices/lab_pin.sym} 620 430 0 0 {name=l25 lab=vg}
C {devices/lab_pin.sym} 620 400 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=M6
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {M5 alone is off at ss, where vg sits near its threshold, so the gate switch is a transmission gate. M6 is lvt because a standard PMOS with only vg (0.94 V) of drive is also off at ss and -40 C.} 840 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 370 0 0 {name=l27 lab=ib}
C {devices/lab_pin.sym} 780 400 0 0 {name=l28 lab=en_b}
C {devices/lab_pin.sym} 820 430 0 0 {name=l29 lab=vg}
C {devices/lab_pin.sym} 820 400 0 0 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M7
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
T {holds the tail off while en is low} 1540 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l31 lab=vg}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l32 lab=en_b}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 650 0 0 {name=M8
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
model=pfet_01v8
spiceprefix=X
}
T {en inverter, minimum size} 190 630 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 170 620 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 130 650 0 0 {name=l36 lab=en}
C {devices/lab_pin.sym} 170 680 0 0 {name=l37 lab=en_b}
C {devices/lab_pin.sym} 170 650 0 0 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 150 800 0 0 {name=M9
L=0.15
W=0.5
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
T {en inverter} 190 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 170 770 0 0 {name=l39 lab=en_b}
C {devices/lab_pin.sym} 130 800 0 0 {name=l40 lab=en}
C {devices/lab_pin.sym} 170 830 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 170 800 0 0 {name=l42 lab=vss}
C {devices/capa.sym} 1400 -200 0 0 {name=Cw1 value=5f}
T {wire load estimate} 1420 -200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -230 0 0 {name=l43 lab=fclk_p}
C {devices/lab_pin.sym} 1400 -170 0 0 {name=l44 lab=vss}
C {devices/capa.sym} 1600 -200 0 0 {name=Cw2 value=5f}
T {wire load estimate} 1620 -200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -230 0 0 {name=l45 lab=fclk_n}
C {devices/lab_pin.sym} 1600 -170 0 0 {name=l46 lab=vss}
C {devices/capa.sym} 1400 200 0 0 {name=Cw3 value=3f}
T {wire load estimate} 1420 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l47 lab=tail}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l48 lab=vss}
