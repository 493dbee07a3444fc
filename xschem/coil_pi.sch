v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Centre-tapped coil, 1.5 nH differential. The kit has no coil model, so this pi model is the one block of ideal elements.} 0 -120 0 0 0.3 0.3 {}
T {Series R sets Q = coil_q at 3 GHz (corner parameter). 60 fF per end to substrate.} 0 -90 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=p}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=n}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=ct}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=vss}
C {devices/ind.sym} 200 0 0 0 {name=L1 value=0.75n}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=p}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=p_loss}
C {devices/res.sym} 200 100 0 0 {name=R1 value="\{14.137/coil_q\}"}
C {devices/lab_pin.sym} 200 70 0 0 {name=l3 lab=p_loss}
C {devices/lab_pin.sym} 200 130 0 0 {name=l4 lab=ct}
C {devices/ind.sym} 300 0 0 0 {name=L2 value=0.75n}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 lab=n}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 lab=n_loss}
C {devices/res.sym} 300 100 0 0 {name=R2 value="\{14.137/coil_q\}"}
C {devices/lab_pin.sym} 300 70 0 0 {name=l7 lab=n_loss}
C {devices/lab_pin.sym} 300 130 0 0 {name=l8 lab=ct}
C {devices/capa.sym} 400 0 0 0 {name=C1 value=60f}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l9 lab=p}
C {devices/lab_pin.sym} 400 30 0 0 {name=l10 lab=vss}
C {devices/capa.sym} 500 0 0 0 {name=C2 value=60f}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l11 lab=n}
C {devices/lab_pin.sym} 500 30 0 0 {name=l12 lab=vss}
