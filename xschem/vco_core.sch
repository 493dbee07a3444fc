v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pair in deep n-well, p-well tied to its own sources (cs), so its threshold carries no body effect.} 0 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=vtail}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vss}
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
C {devices/capa.sym} 800 240 0 0 {name=Cw1 value=5f}
C {devices/lab_pin.sym} 800 210 0 0 {name=l13 lab=cs}
C {devices/lab_pin.sym} 800 270 0 0 {name=l14 lab=vss}
T {wire load estimate} 820 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 0 0 0 {name=Cw2 value=10f}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l15 lab=outp}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l16 lab=vss}
T {wire load estimate} 1020 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 0 0 0 {name=Cw3 value=10f}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l17 lab=outn}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l18 lab=vss}
T {wire load estimate} 1220 0 0 0 0.2 0.2 {}
