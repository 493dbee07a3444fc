v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=clkp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=clkn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {Tail-less latches: each clock transistor is the current source of its latch, biased from ib, with the tank MIM-coupled onto its gate.} 0 -260 0 0 0.3 0.3 {}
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
T {reference diode, clock devices run about 0.5 mA each at rest} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=ib}
C {devices/lab_pin.sym} 20 180 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 150 0 0 {name=l7 lab=en_b}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
T {en = 0 grounds the clock bias} 40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M2
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 330 0 0 {name=l10 lab=en_b}
C {devices/lab_pin.sym} -20 300 0 0 {name=l11 lab=en}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=vdd}
T {enable inverter} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M3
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
C {devices/lab_pin.sym} 20 390 0 0 {name=l13 lab=en_b}
C {devices/lab_pin.sym} 20 450 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 420 0 0 {name=l15 lab=en}
C {devices/lab_pin.sym} 20 420 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=R1
L=18
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l17 lab=ib}
C {devices/lab_pin.sym} 0 630 0 0 {name=l18 lab=clock_gate_p}
C {devices/lab_pin.sym} -20 600 0 0 {name=l19 lab=vss}
T {20.6 k, keeps the clock off the bias node} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 750 0 0 {name=R2
L=18
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 720 0 0 {name=l20 lab=ib}
C {devices/lab_pin.sym} 0 780 0 0 {name=l21 lab=clock_gate_n}
C {devices/lab_pin.sym} -20 750 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C1 W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l23 lab=clkp}
C {devices/lab_pin.sym} 0 930 0 0 {name=l24 lab=clock_gate_p}
T {300 fF in series with the clock gates, the tank sees 39 fF per side} 40 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1050 0 0 {name=C2 W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1020 0 0 {name=l25 lab=clkn}
C {devices/lab_pin.sym} 0 1080 0 0 {name=l26 lab=clock_gate_n}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 0 0 0 {name=R3
L=3.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l28 lab=master_p}
C {devices/lab_pin.sym} 580 0 0 0 {name=l29 lab=vss}
T {505 ohm, 0.45 to 0.7 V single-ended swing into the buffer load} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 0 0 0 {name=R4
L=3.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 900 30 0 0 {name=l31 lab=master_n}
C {devices/lab_pin.sym} 880 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 150 0 0 {name=M4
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 120 0 0 {name=l33 lab=master_n}
C {devices/lab_pin.sym} 620 180 0 0 {name=l34 lab=master_track}
C {devices/lab_pin.sym} 580 150 0 0 {name=l35 lab=outn}
C {devices/lab_pin.sym} 620 150 0 0 {name=l36 lab=vss}
T {track pair in lvt for headroom, wider than the hold pair so new data wins over the held state} 640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 150 0 0 {name=M5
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 120 0 0 {name=l37 lab=master_p}
C {devices/lab_pin.sym} 920 180 0 0 {name=l38 lab=master_track}
C {devices/lab_pin.sym} 880 150 0 0 {name=l39 lab=outp}
C {devices/lab_pin.sym} 920 150 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=M6
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 270 0 0 {name=l41 lab=master_p}
C {devices/lab_pin.sym} 620 330 0 0 {name=l42 lab=master_hold}
C {devices/lab_pin.sym} 580 300 0 0 {name=l43 lab=master_n}
C {devices/lab_pin.sym} 620 300 0 0 {name=l44 lab=vss}
T {hold pair, gm R about 2 at rest, holds its state through a 2.4 GHz half period at 80 mV input} 640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=M7
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 270 0 0 {name=l45 lab=master_n}
C {devices/lab_pin.sym} 920 330 0 0 {name=l46 lab=master_hold}
C {devices/lab_pin.sym} 880 300 0 0 {name=l47 lab=master_p}
C {devices/lab_pin.sym} 920 300 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=M8
L=0.15
W=16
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
C {devices/lab_pin.sym} 620 420 0 0 {name=l49 lab=master_track}
C {devices/lab_pin.sym} 620 480 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 580 450 0 0 {name=l51 lab=clock_gate_p}
C {devices/lab_pin.sym} 620 450 0 0 {name=l52 lab=vss}
T {clock device and tail in one, 16 um keeps the tank load under 50 fF} 640 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=M9
L=0.15
W=16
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
C {devices/lab_pin.sym} 920 420 0 0 {name=l53 lab=master_hold}
C {devices/lab_pin.sym} 920 480 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 880 450 0 0 {name=l55 lab=clock_gate_n}
C {devices/lab_pin.sym} 920 450 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 0 0 0 {name=R5
L=3.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l58 lab=outp}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1700 0 0 0 {name=R6
L=3.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l61 lab=outn}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 150 0 0 {name=M10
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l63 lab=outn}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l64 lab=slave_track}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l65 lab=master_p}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 150 0 0 {name=M11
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 120 0 0 {name=l67 lab=outp}
C {devices/lab_pin.sym} 1720 180 0 0 {name=l68 lab=slave_track}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l69 lab=master_n}
C {devices/lab_pin.sym} 1720 150 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=M12
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l71 lab=outp}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l72 lab=slave_hold}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l73 lab=outn}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 300 0 0 {name=M13
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l75 lab=outn}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l76 lab=slave_hold}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l77 lab=outp}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 450 0 0 {name=M14
L=0.15
W=16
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
C {devices/lab_pin.sym} 1420 420 0 0 {name=l79 lab=slave_track}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l81 lab=clock_gate_n}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 450 0 0 {name=M15
L=0.15
W=16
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
C {devices/lab_pin.sym} 1720 420 0 0 {name=l83 lab=slave_hold}
C {devices/lab_pin.sym} 1720 480 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1680 450 0 0 {name=l85 lab=clock_gate_p}
C {devices/lab_pin.sym} 1720 450 0 0 {name=l86 lab=vss}
