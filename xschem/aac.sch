v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=vtail}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=en}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=hold}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=fast}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=ib}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=vss}
T {Upper detector M8 and M9 sit in deep n-well with their p-well on v1, as the pair does on its sources, so both thresholds carry no body effect.} 0 -200 0 0 0.3 0.3 {}
T {Each pmos of the detector chain has its own n-well on its source.} 0 -160 0 0 0.3 0.3 {}
T {BIAS} 280 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M0
L=1
W=20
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
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} 320 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=vss}
T {20 uA at 0.65 V, which is also the detector bias} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M1
L=1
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
C {devices/lab_pin.sym} 320 120 0 0 {name=l5 lab=v1}
C {devices/lab_pin.sym} 320 180 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 150 0 0 {name=l7 lab=ib}
C {devices/lab_pin.sym} 320 150 0 0 {name=l8 lab=vss}
T {2/5 of M0: 8 uA upper detector sink, 2 uA a finger of M8} 340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M2
L=1
W=4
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
C {devices/lab_pin.sym} 320 270 0 0 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 320 330 0 0 {name=l10 lab=reference_off}
C {devices/lab_pin.sym} 280 300 0 0 {name=l11 lab=ib}
C {devices/lab_pin.sym} 320 300 0 0 {name=l12 lab=vss}
T {1/5 of M0: 4 uA pmos reference} 340 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=M3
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
C {devices/lab_pin.sym} 320 420 0 0 {name=l13 lab=reference_off}
C {devices/lab_pin.sym} 320 480 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 280 450 0 0 {name=l15 lab=en}
C {devices/lab_pin.sym} 320 450 0 0 {name=l16 lab=vss}
T {enable switch, a few mV drop} 340 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M4
L=1
W=4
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
C {devices/lab_pin.sym} 320 570 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 320 630 0 0 {name=l18 lab=pbias}
C {devices/lab_pin.sym} 280 600 0 0 {name=l19 lab=pbias}
C {devices/lab_pin.sym} 320 600 0 0 {name=l20 lab=vdd}
T {L=1 for mirror accuracy} 340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=M5
L=1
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
C {devices/lab_pin.sym} 320 720 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 320 780 0 0 {name=l22 lab=v2}
C {devices/lab_pin.sym} 280 750 0 0 {name=l23 lab=pbias}
C {devices/lab_pin.sym} 320 750 0 0 {name=l24 lab=vdd}
T {2 uA lower detector source} 340 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=M6
L=1
W=20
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
C {devices/lab_pin.sym} 320 870 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 320 930 0 0 {name=l26 lab=v3}
C {devices/lab_pin.sym} 280 900 0 0 {name=l27 lab=pbias}
C {devices/lab_pin.sym} 320 900 0 0 {name=l28 lab=vdd}
T {20 uA follower bias: M12 at 2.5 uA/um against M10's 1 uA/um puts the settled swing at 1.00 to 1.09 Vth over the corners, from 6% under to 3% over the phase-noise best of a tail sweep, where the penalty is least lopsided} 340 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1050 0 0 {name=M7
L=1
W=4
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
C {devices/lab_pin.sym} 320 1020 0 0 {name=l29 lab=amp_tail}
C {devices/lab_pin.sym} 320 1080 0 0 {name=l30 lab=amp_off}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l31 lab=ib}
C {devices/lab_pin.sym} 320 1050 0 0 {name=l32 lab=vss}
T {1/5 of M0: 4 uA amplifier tail} 340 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=M27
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
C {devices/lab_pin.sym} 320 1170 0 0 {name=l33 lab=amp_off}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l35 lab=en}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l36 lab=vss}
T {enable switch, as M3} 340 1180 0 0 0.2 0.2 {}
T {COUPLING} 880 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l37 lab=detp}
C {devices/lab_pin.sym} 900 30 0 0 {name=l38 lab=outp}
T {0.2 pF, bottom plate on the tank, a few fF of detector gates behind it} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 150 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 120 0 0 {name=l39 lab=detn}
C {devices/lab_pin.sym} 900 180 0 0 {name=l40 lab=outn}
T {matched to C1} 940 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 300 0 0 {name=R1
L=110
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l41 lab=detp}
C {devices/lab_pin.sym} 900 330 0 0 {name=l42 lab=ib}
C {devices/lab_pin.sym} 880 300 0 0 {name=l43 lab=vss}
T {100 kOhm: 20 ns with C1, no load on the tank} 940 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 450 0 0 {name=R2
L=110
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 420 0 0 {name=l44 lab=detn}
C {devices/lab_pin.sym} 900 480 0 0 {name=l45 lab=ib}
C {devices/lab_pin.sym} 880 450 0 0 {name=l46 lab=vss}
T {matched to R1} 940 430 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 600 0 0 {name=Cw1 value=2f}
C {devices/lab_pin.sym} 900 570 0 0 {name=l47 lab=detp}
C {devices/lab_pin.sym} 900 630 0 0 {name=l48 lab=vss}
T {wire load estimate} 920 600 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 750 0 0 {name=Cw2 value=2f}
C {devices/lab_pin.sym} 900 720 0 0 {name=l49 lab=detn}
C {devices/lab_pin.sym} 900 780 0 0 {name=l50 lab=vss}
T {wire load estimate} 920 750 0 0 0.2 0.2 {}
T {DETECTORS} 1480 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M8
L=0.15
W=8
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
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l52 lab=v1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l53 lab=detp}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l54 lab=v1}
T {four 2/0.15 fingers, the pair's device at its current density: the detectors' mismatch sets the swing's spread, 4.5 mV rms against 11 mV for one finger. Wider fingers move the swing's temperature slope} 1540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=M9
L=0.15
W=8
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
C {devices/lab_pin.sym} 1520 120 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1520 180 0 0 {name=l56 lab=v1}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l57 lab=detn}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l58 lab=v1}
T {matched to M8} 1540 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l59 lab=v1}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l60 lab=vss}
T {0.5 pF: 11 V/us droop at 5.4 uA (ss, -40 C), so v1 follows the swing down as fast as the fast gear moves it; 5 mV ripple a cycle} 1540 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 450 0 0 {name=M10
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
C {devices/lab_pin.sym} 1520 420 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l62 lab=v2}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l63 lab=detp}
C {devices/lab_pin.sym} 1520 450 0 0 {name=l64 lab=v2}
T {lvt: pfet_01v8 runs out of headroom at ss, -40 C} 1540 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=M11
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
C {devices/lab_pin.sym} 1520 570 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l66 lab=v2}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l67 lab=detn}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l68 lab=v2}
T {matched to M10} 1540 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 750 0 0 {name=C4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 720 0 0 {name=l69 lab=v2}
C {devices/lab_pin.sym} 1500 780 0 0 {name=l70 lab=vss}
T {0.24 pF: 5.6 V/us at 1.35 uA (ss, -40 C), as C3} 1540 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 900 0 0 {name=M12
L=0.35
W=8
nf=4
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
C {devices/lab_pin.sym} 1520 870 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l72 lab=v3}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l73 lab=v1}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l74 lab=v3}
T {follower, as M10: v3 = v1 + |VthP|. Four fingers of M10's width, off the tank, so its mismatch is cut freely} 1540 880 0 0 0.2 0.2 {}
T {ERROR AMPLIFIER} 2080 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=M13
L=4
W=2
nf=1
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
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l75 lab=amp_left}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l76 lab=amp_tail}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l77 lab=v3}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l78 lab=vss}
T {nmos input, as v2 and v3 reach 1.1 V at ss, -40 C. 2 uA each. 8 um2 for mismatch and flicker} 2140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 150 0 0 {name=M14
L=4
W=2
nf=1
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
C {devices/lab_pin.sym} 2120 120 0 0 {name=l79 lab=amp_right}
C {devices/lab_pin.sym} 2120 180 0 0 {name=l80 lab=amp_tail}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l81 lab=v2}
C {devices/lab_pin.sym} 2120 150 0 0 {name=l82 lab=vss}
T {matched to M13} 2140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 300 0 0 {name=M15
L=1
W=1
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
C {devices/lab_pin.sym} 2120 270 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l84 lab=amp_left}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l85 lab=amp_left}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l86 lab=vdd}
T {lvt load diode keeps the input pair saturated; 1/1 um, a quarter of the gate of 2/2 um, so the diode nodes follow the input pair within the fast gear's settling at ss and -40 C} 2140 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 450 0 0 {name=M16
L=1
W=1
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
C {devices/lab_pin.sym} 2120 420 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2120 480 0 0 {name=l88 lab=amp_right}
C {devices/lab_pin.sym} 2080 450 0 0 {name=l89 lab=amp_right}
C {devices/lab_pin.sym} 2120 450 0 0 {name=l90 lab=vdd}
T {matched to M15} 2140 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 600 0 0 {name=M17
L=1
W=4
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
C {devices/lab_pin.sym} 2120 570 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l92 lab=amp_mirror}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l93 lab=gate_left}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l94 lab=vdd}
T {fast gear: 4x to the output, 16 uA into the hold; 4/1 um against 8/2 um quarters the gate on amp_left, whose slew had delayed the fast gear's turn by 60 ns and made it ring for 1.5 us at ss and -40 C} 2140 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 750 0 0 {name=M18
L=2
W=1.5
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
C {devices/lab_pin.sym} 2120 720 0 0 {name=l95 lab=amp_mirror}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 2080 750 0 0 {name=l97 lab=amp_mirror}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l98 lab=vss}
T {fast gear output mirror. At 8 uA in 1.5/2 um its gate sits near the held node, so M17 and M20, M18 and M19 see equal drain voltages and the fast gear settles where the lock gear does} 2140 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=M19
L=2
W=1.5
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
C {devices/lab_pin.sym} 2120 870 0 0 {name=l99 lab=amp_out}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l101 lab=amp_mirror}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l102 lab=vss}
T {matched to M18} 2140 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1050 0 0 {name=M20
L=1
W=4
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
C {devices/lab_pin.sym} 2120 1020 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2120 1080 0 0 {name=l104 lab=amp_out}
C {devices/lab_pin.sym} 2080 1050 0 0 {name=l105 lab=gate_right}
C {devices/lab_pin.sym} 2120 1050 0 0 {name=l106 lab=vdd}
T {fast gear, as M17; pulls the tail gate high while no swing is seen} 2140 1030 0 0 0.2 0.2 {}
T {HOLD} 2680 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -150 0 0 {name=M66
L=1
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
C {devices/lab_pin.sym} 2720 -180 0 0 {name=l304 lab=vdd}
C {devices/lab_pin.sym} 2720 -120 0 0 {name=l305 lab=amp_out}
C {devices/lab_pin.sym} 2680 -150 0 0 {name=l306 lab=hold_b}
C {devices/lab_pin.sym} 2720 -150 0 0 {name=l307 lab=vdd}
T {pulls the amplifier's output to vdd in standby, where the amplifier is off, so that the native M21 stays off with its source on the held node. L=1: at L=0.15 it leaks 3.6 nA at ff and 105 C into the amplifier's output and so into the held node, against 1 pA at L=1} 2740 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2700 0 0 0 {name=M21
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l107 lab=amp_out}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l108 lab=held}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l109 lab=hold_b}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l110 lab=vss}
T {native (threshold near 0 V): a standard device, with its body at vss and its source near 0.95 V, was nearly off at ss and -40 C, and the held node followed the amplifier down at 0.35 mV/ns. Off hard in standby, its gate 0.9 V under its source; L=0.5 is the device's shortest} 2740 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 150 0 0 {name=M22
L=1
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
C {devices/lab_pin.sym} 2720 120 0 0 {name=l111 lab=held}
C {devices/lab_pin.sym} 2720 180 0 0 {name=l112 lab=amp_out}
C {devices/lab_pin.sym} 2680 150 0 0 {name=l113 lab=hold}
C {devices/lab_pin.sym} 2720 150 0 0 {name=l114 lab=vdd}
T {L=1, standard Vt: sees vdd in standby, where a short or lvt device leaks nA at 105 C. Small, since its channel charge lands on the held node when hold rises (about 20 fC at 4/1 um, 2 mV on the held node); the native M21 carries the current} 2740 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=M23
L=0.5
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
C {devices/lab_pin.sym} 2720 270 0 0 {name=l115 lab=held}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l116 lab=vtail}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l117 lab=tail_on}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l118 lab=vss}
T {L=0.5: less leakage to the grounded tail gate in standby} 2740 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 450 0 0 {name=M24
L=0.35
W=32
nf=8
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
C {devices/lab_pin.sym} 2720 420 0 0 {name=l119 lab=vtail}
C {devices/lab_pin.sym} 2720 480 0 0 {name=l120 lab=held}
C {devices/lab_pin.sym} 2680 450 0 0 {name=l121 lab=tail_off}
C {devices/lab_pin.sym} 2720 450 0 0 {name=l122 lab=vdd}
T {lvt: pfet_01v8 is off near 0.9 V at ss, -40 C and the loop rings. Off hard in standby. W=32: its thermal noise reaches the tail gate unfiltered} 2740 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=M25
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
C {devices/lab_pin.sym} 2720 570 0 0 {name=l123 lab=vtail}
C {devices/lab_pin.sym} 2720 630 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l125 lab=tail_off}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l126 lab=vss}
T {1/0.15: discharges the tail gate in a few ns, in standby or disable} 2740 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 750 0 0 {name=M26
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
C {devices/lab_pin.sym} 2720 720 0 0 {name=l127 lab=preset_path}
C {devices/lab_pin.sym} 2720 780 0 0 {name=l128 lab=ib}
C {devices/lab_pin.sym} 2680 750 0 0 {name=l129 lab=en_b}
C {devices/lab_pin.sym} 2720 750 0 0 {name=l130 lab=vss}
T {disable without hold: hold preset to the ib diode, well under the start current} 2740 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 750 0 0 {name=M41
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
C {devices/lab_pin.sym} 2520 720 0 0 {name=l200 lab=held}
C {devices/lab_pin.sym} 2520 780 0 0 {name=l201 lab=preset_path}
C {devices/lab_pin.sym} 2480 750 0 0 {name=l202 lab=hold_b}
C {devices/lab_pin.sym} 2520 750 0 0 {name=l203 lab=vss}
T {minimum: opens the preset in standby, so the held node keeps its voltage} 2300 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 900 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 870 0 0 {name=l131 lab=held}
C {devices/lab_pin.sym} 2700 930 0 0 {name=l132 lab=vss}
T {6 x 30x30 um, 11 pF: the lock gear's noise current integrates on it, and droop stays under 0.01 mV/us} 2740 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1050 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1020 0 0 {name=l133 lab=held}
C {devices/lab_pin.sym} 2700 1080 0 0 {name=l134 lab=vss}
T {part of the tail hold} 2740 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1200 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1170 0 0 {name=l135 lab=held}
C {devices/lab_pin.sym} 2700 1230 0 0 {name=l136 lab=vss}
T {part of the tail hold} 2740 1180 0 0 0.2 0.2 {}
T {CONTROL} 3280 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 0 0 0 {name=M28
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
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l137 lab=hold_b}
C {devices/lab_pin.sym} 3320 30 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l139 lab=hold}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l140 lab=vss}
T {minimum inverter} 3340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 150 0 0 {name=M29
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
C {devices/lab_pin.sym} 3320 120 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 3320 180 0 0 {name=l142 lab=hold_b}
C {devices/lab_pin.sym} 3280 150 0 0 {name=l143 lab=hold}
C {devices/lab_pin.sym} 3320 150 0 0 {name=l144 lab=vdd}
T {pmos 2x} 3340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 300 0 0 {name=M30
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
C {devices/lab_pin.sym} 3320 270 0 0 {name=l145 lab=en_b}
C {devices/lab_pin.sym} 3320 330 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 3280 300 0 0 {name=l147 lab=en}
C {devices/lab_pin.sym} 3320 300 0 0 {name=l148 lab=vss}
T {minimum inverter} 3340 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 450 0 0 {name=M31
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
C {devices/lab_pin.sym} 3320 420 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 3320 480 0 0 {name=l150 lab=en_b}
C {devices/lab_pin.sym} 3280 450 0 0 {name=l151 lab=en}
C {devices/lab_pin.sym} 3320 450 0 0 {name=l152 lab=vdd}
T {pmos 2x} 3340 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 600 0 0 {name=M32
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
C {devices/lab_pin.sym} 3320 570 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 3320 630 0 0 {name=l154 lab=tail_off}
C {devices/lab_pin.sym} 3280 600 0 0 {name=l155 lab=hold_b}
C {devices/lab_pin.sym} 3320 600 0 0 {name=l156 lab=vdd}
T {tail_off = hold or not en, minimum nand} 3340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 750 0 0 {name=M33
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
C {devices/lab_pin.sym} 3320 720 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 3320 780 0 0 {name=l158 lab=tail_off}
C {devices/lab_pin.sym} 3280 750 0 0 {name=l159 lab=en}
C {devices/lab_pin.sym} 3320 750 0 0 {name=l160 lab=vdd}
T {minimum nand} 3340 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 900 0 0 {name=M34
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
C {devices/lab_pin.sym} 3320 870 0 0 {name=l161 lab=tail_off}
C {devices/lab_pin.sym} 3320 930 0 0 {name=l162 lab=tail_off_mid}
C {devices/lab_pin.sym} 3280 900 0 0 {name=l163 lab=hold_b}
C {devices/lab_pin.sym} 3320 900 0 0 {name=l164 lab=vss}
T {minimum nand} 3340 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1050 0 0 {name=M35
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
C {devices/lab_pin.sym} 3320 1020 0 0 {name=l165 lab=tail_off_mid}
C {devices/lab_pin.sym} 3320 1080 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 3280 1050 0 0 {name=l167 lab=en}
C {devices/lab_pin.sym} 3320 1050 0 0 {name=l168 lab=vss}
T {minimum nand} 3340 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1200 0 0 {name=M36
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
C {devices/lab_pin.sym} 3320 1170 0 0 {name=l169 lab=tail_on}
C {devices/lab_pin.sym} 3320 1230 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 3280 1200 0 0 {name=l171 lab=tail_off}
C {devices/lab_pin.sym} 3320 1200 0 0 {name=l172 lab=vss}
T {minimum inverter} 3340 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1350 0 0 {name=M37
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
C {devices/lab_pin.sym} 3320 1320 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 3320 1380 0 0 {name=l174 lab=tail_on}
C {devices/lab_pin.sym} 3280 1350 0 0 {name=l175 lab=tail_off}
C {devices/lab_pin.sym} 3320 1350 0 0 {name=l176 lab=vdd}
T {pmos 2x} 3340 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1500 0 0 {name=M38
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
C {devices/lab_pin.sym} 3320 1470 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 3320 1530 0 0 {name=l178 lab=pbias}
C {devices/lab_pin.sym} 3280 1500 0 0 {name=l179 lab=en}
C {devices/lab_pin.sym} 3320 1500 0 0 {name=l180 lab=vdd}
T {disable: pmos sources off} 3340 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1650 0 0 {name=M39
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
C {devices/lab_pin.sym} 3320 1620 0 0 {name=l181 lab=v1}
C {devices/lab_pin.sym} 3320 1680 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 3280 1650 0 0 {name=l183 lab=en_b}
C {devices/lab_pin.sym} 3320 1650 0 0 {name=l184 lab=vss}
T {disable: upper detector reads no swing, so the tail starts high} 3340 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1800 0 0 {name=M40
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
C {devices/lab_pin.sym} 3320 1770 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 3320 1830 0 0 {name=l186 lab=v2}
C {devices/lab_pin.sym} 3280 1800 0 0 {name=l187 lab=en}
C {devices/lab_pin.sym} 3320 1800 0 0 {name=l188 lab=vdd}
T {disable: lower detector reads no swing} 3340 1780 0 0 0.2 0.2 {}
T {GEARS} 3880 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 0 0 0 {name=M42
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
C {devices/lab_pin.sym} 3920 -30 0 0 {name=l204 lab=gear}
C {devices/lab_pin.sym} 3920 30 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l206 lab=gear_b}
C {devices/lab_pin.sym} 3920 0 0 0 {name=l207 lab=vss}
T {gear select} 3940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 150 0 0 {name=M43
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
C {devices/lab_pin.sym} 3920 120 0 0 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 3920 180 0 0 {name=l209 lab=gear}
C {devices/lab_pin.sym} 3880 150 0 0 {name=l210 lab=gear_b}
C {devices/lab_pin.sym} 3920 150 0 0 {name=l211 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3900 300 0 0 {name=M44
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
C {devices/lab_pin.sym} 3920 270 0 0 {name=l212 lab=amp_left}
C {devices/lab_pin.sym} 3920 330 0 0 {name=l213 lab=gate_left}
C {devices/lab_pin.sym} 3880 300 0 0 {name=l214 lab=gear_b}
C {devices/lab_pin.sym} 3920 300 0 0 {name=l215 lab=vdd}
T {fast gear: M17 on M15's gate, no current through it} 3940 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 450 0 0 {name=M45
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
C {devices/lab_pin.sym} 3920 420 0 0 {name=l216 lab=vdd}
C {devices/lab_pin.sym} 3920 480 0 0 {name=l217 lab=gate_left}
C {devices/lab_pin.sym} 3880 450 0 0 {name=l218 lab=gear}
C {devices/lab_pin.sym} 3920 450 0 0 {name=l219 lab=vdd}
T {lock gear: M17 off} 3940 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 600 0 0 {name=M46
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
C {devices/lab_pin.sym} 3920 570 0 0 {name=l220 lab=amp_right}
C {devices/lab_pin.sym} 3920 630 0 0 {name=l221 lab=gate_right}
C {devices/lab_pin.sym} 3880 600 0 0 {name=l222 lab=gear_b}
C {devices/lab_pin.sym} 3920 600 0 0 {name=l223 lab=vdd}
T {fast gear: M20 on M16's gate} 3940 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 750 0 0 {name=M47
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
C {devices/lab_pin.sym} 3920 720 0 0 {name=l224 lab=vdd}
C {devices/lab_pin.sym} 3920 780 0 0 {name=l225 lab=gate_right}
C {devices/lab_pin.sym} 3880 750 0 0 {name=l226 lab=gear}
C {devices/lab_pin.sym} 3920 750 0 0 {name=l227 lab=vdd}
T {lock gear: M20 off} 3940 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 900 0 0 {name=M48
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
C {devices/lab_pin.sym} 3920 870 0 0 {name=l228 lab=amp_mirror}
C {devices/lab_pin.sym} 3920 930 0 0 {name=l229 lab=vss}
C {devices/lab_pin.sym} 3880 900 0 0 {name=l230 lab=gear_b}
C {devices/lab_pin.sym} 3920 900 0 0 {name=l231 lab=vss}
T {lock gear: M18 and M19 gates pulled down, so M19 stops with M20 rather than decaying through M18} 3940 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 1050 0 0 {name=M49
L=16
W=0.5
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
C {devices/lab_pin.sym} 3920 1020 0 0 {name=l232 lab=vdd}
C {devices/lab_pin.sym} 3920 1080 0 0 {name=l233 lab=lock_mirror}
C {devices/lab_pin.sym} 3880 1050 0 0 {name=l234 lab=amp_left}
C {devices/lab_pin.sym} 3920 1050 0 0 {name=l235 lab=vdd}
T {lock gear: 1/32 of M15, about 60 nA} 3940 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 1200 0 0 {name=M50
L=20
W=0.55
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
C {devices/lab_pin.sym} 3920 1170 0 0 {name=l236 lab=lock_mirror}
C {devices/lab_pin.sym} 3920 1230 0 0 {name=l237 lab=vss}
C {devices/lab_pin.sym} 3880 1200 0 0 {name=l238 lab=lock_mirror}
C {devices/lab_pin.sym} 3920 1200 0 0 {name=l239 lab=vss}
T {lock gear output mirror: long and narrow, so its 60 nA runs at a large overdrive and less noise. Not 0.42/20, whose bin has a negative Pclm at ss and 105 C} 3940 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 1350 0 0 {name=M51
L=20
W=0.55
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
C {devices/lab_pin.sym} 3920 1320 0 0 {name=l240 lab=amp_out}
C {devices/lab_pin.sym} 3920 1380 0 0 {name=l241 lab=vss}
C {devices/lab_pin.sym} 3880 1350 0 0 {name=l242 lab=lock_mirror}
C {devices/lab_pin.sym} 3920 1350 0 0 {name=l243 lab=vss}
T {matched to M50} 3940 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 1500 0 0 {name=M52
L=16
W=0.5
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
C {devices/lab_pin.sym} 3920 1470 0 0 {name=l244 lab=vdd}
C {devices/lab_pin.sym} 3920 1530 0 0 {name=l245 lab=amp_out}
C {devices/lab_pin.sym} 3880 1500 0 0 {name=l246 lab=amp_right}
C {devices/lab_pin.sym} 3920 1500 0 0 {name=l247 lab=vdd}
T {1/32 of M16: the lock gear's output} 3940 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1350 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1320 0 0 {name=l248 lab=held}
C {devices/lab_pin.sym} 2700 1380 0 0 {name=l249 lab=vss}
T {part of the tail hold} 2740 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1500 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1470 0 0 {name=l250 lab=held}
C {devices/lab_pin.sym} 2700 1530 0 0 {name=l251 lab=vss}
T {part of the tail hold} 2740 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1650 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1620 0 0 {name=l252 lab=held}
C {devices/lab_pin.sym} 2700 1680 0 0 {name=l253 lab=vss}
T {part of the tail hold} 2740 1630 0 0 0.2 0.2 {}
T {RESTART GEAR} 4480 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 0 0 0 {name=M54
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
C {devices/lab_pin.sym} 4520 -30 0 0 {name=l254 lab=vdd}
C {devices/lab_pin.sym} 4520 30 0 0 {name=l255 lab=restart_timer}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l256 lab=hold_b}
C {devices/lab_pin.sym} 4520 0 0 0 {name=l257 lab=vdd}
T {timer preset while held} 4540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 150 0 0 {name=M55
L=1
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
C {devices/lab_pin.sym} 4520 120 0 0 {name=l258 lab=restart_timer}
C {devices/lab_pin.sym} 4520 180 0 0 {name=l259 lab=vss}
C {devices/lab_pin.sym} 4480 150 0 0 {name=l260 lab=ib}
C {devices/lab_pin.sym} 4520 150 0 0 {name=l261 lab=vss}
T {0.5 uA from M0: about 0.3 us on C12 to the inverter's threshold} 4540 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 300 0 0 {name=C12 model=cap_mim_m3_1 W=8.7 L=8.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 270 0 0 {name=l262 lab=restart_timer}
C {devices/lab_pin.sym} 4500 330 0 0 {name=l263 lab=vss}
T {0.15 pF restart timer} 4540 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 450 0 0 {name=M56
L=1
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
C {devices/lab_pin.sym} 4520 420 0 0 {name=l264 lab=timer_b}
C {devices/lab_pin.sym} 4520 480 0 0 {name=l265 lab=vss}
C {devices/lab_pin.sym} 4480 450 0 0 {name=l266 lab=restart_timer}
C {devices/lab_pin.sym} 4520 450 0 0 {name=l267 lab=vss}
T {L=1: the timer falls slowly, so its inverter's through current stays small} 4540 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 600 0 0 {name=M57
L=1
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
C {devices/lab_pin.sym} 4520 570 0 0 {name=l268 lab=vdd}
C {devices/lab_pin.sym} 4520 630 0 0 {name=l269 lab=timer_b}
C {devices/lab_pin.sym} 4480 600 0 0 {name=l270 lab=restart_timer}
C {devices/lab_pin.sym} 4520 600 0 0 {name=l271 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4500 750 0 0 {name=M58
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
C {devices/lab_pin.sym} 4520 720 0 0 {name=l272 lab=timer_high}
C {devices/lab_pin.sym} 4520 780 0 0 {name=l273 lab=vss}
C {devices/lab_pin.sym} 4480 750 0 0 {name=l274 lab=timer_b}
C {devices/lab_pin.sym} 4520 750 0 0 {name=l275 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4500 900 0 0 {name=M59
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
C {devices/lab_pin.sym} 4520 870 0 0 {name=l276 lab=vdd}
C {devices/lab_pin.sym} 4520 930 0 0 {name=l277 lab=timer_high}
C {devices/lab_pin.sym} 4480 900 0 0 {name=l278 lab=timer_b}
C {devices/lab_pin.sym} 4520 900 0 0 {name=l279 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1050 0 0 {name=M60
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
C {devices/lab_pin.sym} 4520 1020 0 0 {name=l280 lab=gear_b}
C {devices/lab_pin.sym} 4520 1080 0 0 {name=l281 lab=vss}
C {devices/lab_pin.sym} 4480 1050 0 0 {name=l282 lab=fast}
C {devices/lab_pin.sym} 4520 1050 0 0 {name=l283 lab=vss}
T {gear = fast or (timer running after hold): the tail gate takes its charge from held at restart, which the lock gear would take tens of us to return} 4540 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1200 0 0 {name=M61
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
C {devices/lab_pin.sym} 4520 1170 0 0 {name=l284 lab=gear_b}
C {devices/lab_pin.sym} 4520 1230 0 0 {name=l285 lab=gear_mid_n}
C {devices/lab_pin.sym} 4480 1200 0 0 {name=l286 lab=hold_b}
C {devices/lab_pin.sym} 4520 1200 0 0 {name=l287 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1350 0 0 {name=M62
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
C {devices/lab_pin.sym} 4520 1320 0 0 {name=l288 lab=gear_mid_n}
C {devices/lab_pin.sym} 4520 1380 0 0 {name=l289 lab=vss}
C {devices/lab_pin.sym} 4480 1350 0 0 {name=l290 lab=timer_high}
C {devices/lab_pin.sym} 4520 1350 0 0 {name=l291 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4500 1500 0 0 {name=M63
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
C {devices/lab_pin.sym} 4520 1470 0 0 {name=l292 lab=vdd}
C {devices/lab_pin.sym} 4520 1530 0 0 {name=l293 lab=gear_mid_p}
C {devices/lab_pin.sym} 4480 1500 0 0 {name=l294 lab=fast}
C {devices/lab_pin.sym} 4520 1500 0 0 {name=l295 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4500 1650 0 0 {name=M64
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
C {devices/lab_pin.sym} 4520 1620 0 0 {name=l296 lab=gear_mid_p}
C {devices/lab_pin.sym} 4520 1680 0 0 {name=l297 lab=gear_b}
C {devices/lab_pin.sym} 4480 1650 0 0 {name=l298 lab=hold_b}
C {devices/lab_pin.sym} 4520 1650 0 0 {name=l299 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4500 1800 0 0 {name=M65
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
C {devices/lab_pin.sym} 4520 1770 0 0 {name=l300 lab=gear_mid_p}
C {devices/lab_pin.sym} 4520 1830 0 0 {name=l301 lab=gear_b}
C {devices/lab_pin.sym} 4480 1800 0 0 {name=l302 lab=timer_high}
C {devices/lab_pin.sym} 4520 1800 0 0 {name=l303 lab=vdd}
