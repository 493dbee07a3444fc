v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gates MIM-coupled to the tank and held at vbias through R1, R2. n-well on vctrl. Sources and drains on vss, reverse biased by vctrl, so the channel never inverts and C falls monotonically to vctrl 1.45 V and beyond.} 0 -240 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=vctrl}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=vbias}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=Cp model=cap_mim_m3_1 W=13.9 L=13.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=gp}
T {400 fF, twice Cv at its largest: keeps most of the varactor swing} 240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Cn model=cap_mim_m3_1 W=13.9 L=13.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l3 lab=outn}
C {devices/lab_pin.sym} 800 30 0 0 {name=l4 lab=gn}
T {matched to Cp} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M1
L=0.5
W=50
nf=10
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
C {devices/lab_pin.sym} 420 170 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 420 230 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l7 lab=gp}
C {devices/lab_pin.sym} 420 200 0 0 {name=l8 lab=vctrl}
T {L 0.5 for C ratio 3.8 with Q above 50. 32 MHz range, Kvco 36 MHz/V at vctrl 0.9 V (tt).} 440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M2
L=0.5
W=50
nf=10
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
C {devices/lab_pin.sym} 1020 170 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 980 200 0 0 {name=l11 lab=gn}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l12 lab=vctrl}
T {matched to M1} 1040 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 400 0 0 {name=R1 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l13 lab=gp}
C {devices/lab_pin.sym} 200 430 0 0 {name=l14 lab=vbias}
C {devices/lab_pin.sym} 180 400 0 0 {name=l15 lab=vss}
T {50k: pole R(Cm + Cv) at 6.0 MHz (tt), 4.9 MHz (ss). Noise about -126 dBc/Hz at 1 MHz.} 240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 400 0 0 {name=R2 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 370 0 0 {name=l16 lab=gn}
C {devices/lab_pin.sym} 800 430 0 0 {name=l17 lab=vbias}
C {devices/lab_pin.sym} 780 400 0 0 {name=l18 lab=vss}
T {matched to R1} 840 380 0 0 0.2 0.2 {}
