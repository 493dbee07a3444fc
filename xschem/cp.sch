v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=up}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=up_b}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=dn}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=dn_b}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=i0}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=i1}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=i2}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=i3}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=en}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=iref}
C {devices/iopin.sym} 0 400 0 0 {name=p11 lab=out}
C {devices/iopin.sym} 0 440 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} 0 480 0 0 {name=p13 lab=vss}
T {Current-steering pump, 25 uA x (code + 1). Both sources stay on, and their current goes to out or to dummy.} 0 -160 0 0 0.3 0.3 {}
T {Buffer A holds dummy at out. Amplifier B moves pbias until the replica node rep sits at out, so the PMOS current} 0 -120 0 0 0.3 0.3 {}
T {equals the NMOS current at the voltage of out.} 0 -90 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 300 0 0 0 {name=xen VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 0 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 340 0 0 0 {name=l2 lab=bn0}
T {en inverted for the base unit} 240 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 300 150 0 0 {name=xbit1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 130 0 0 {name=l3 lab=i0}
C {devices/lab_pin.sym} 240 170 0 0 {name=l4 lab=en}
C {devices/lab_pin.sym} 360 150 0 0 {name=l5 lab=bn1}
T {bit gated by en} 240 190 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 600 150 0 0 {name=xbitb1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 150 0 0 {name=l6 lab=bn1}
C {devices/lab_pin.sym} 640 150 0 0 {name=l7 lab=b1}
T {bit, true level} 540 190 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 300 300 0 0 {name=xbit2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 280 0 0 {name=l8 lab=i1}
C {devices/lab_pin.sym} 240 320 0 0 {name=l9 lab=en}
C {devices/lab_pin.sym} 360 300 0 0 {name=l10 lab=bn2}
T {bit gated by en} 240 340 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 600 300 0 0 {name=xbitb2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 300 0 0 {name=l11 lab=bn2}
C {devices/lab_pin.sym} 640 300 0 0 {name=l12 lab=b2}
T {bit, true level} 540 340 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 300 450 0 0 {name=xbit3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 430 0 0 {name=l13 lab=i2}
C {devices/lab_pin.sym} 240 470 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 360 450 0 0 {name=l15 lab=bn3}
T {bit gated by en} 240 490 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 600 450 0 0 {name=xbitb3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 450 0 0 {name=l16 lab=bn3}
C {devices/lab_pin.sym} 640 450 0 0 {name=l17 lab=b3}
T {bit, true level} 540 490 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 300 600 0 0 {name=xbit4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 580 0 0 {name=l18 lab=i3}
C {devices/lab_pin.sym} 240 620 0 0 {name=l19 lab=en}
C {devices/lab_pin.sym} 360 600 0 0 {name=l20 lab=bn4}
T {bit gated by en} 240 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 600 600 0 0 {name=xbitb4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 600 0 0 {name=l21 lab=bn4}
C {devices/lab_pin.sym} 640 600 0 0 {name=l22 lab=b4}
T {bit, true level} 540 640 0 0 0.2 0.2 {}
T {every bit is gated by en, so en = 0 leaves every source off} 800 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=Mnref
L=1
W=12
nf=2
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
C {devices/lab_pin.sym} 320 870 0 0 {name=l23 lab=iref}
C {devices/lab_pin.sym} 280 900 0 0 {name=l24 lab=iref}
C {devices/lab_pin.sym} 320 930 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 320 900 0 0 {name=l26 lab=vss}
T {unit: 12/1 gives vdsat near 0.15 V at 25 uA, so the sinks hold down to out = 0.35 V} 350 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1050 0 0 {name=Mnon0
L=0.15
W=8
nf=2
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
C {devices/lab_pin.sym} 620 1020 0 0 {name=l27 lab=iref}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l28 lab=en}
C {devices/lab_pin.sym} 620 1080 0 0 {name=l29 lab=gn0}
C {devices/lab_pin.sym} 620 1050 0 0 {name=l30 lab=vss}
T {gate switch, 8/0.15: its channel noise sits on the source gate, and at 1/0.15 it was a third of the pump noise} 650 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1150 0 0 {name=Mnoff0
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
C {devices/lab_pin.sym} 620 1120 0 0 {name=l31 lab=gn0}
C {devices/lab_pin.sym} 580 1150 0 0 {name=l32 lab=bn0}
C {devices/lab_pin.sym} 620 1180 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 620 1150 0 0 {name=l34 lab=vss}
T {gate clamp, minimum size} 650 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=Mn0
L=1
W=12
nf=2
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
C {devices/lab_pin.sym} 620 1270 0 0 {name=l35 lab=sn}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l36 lab=gn0}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l38 lab=vss}
T {base unit, on with en} 650 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1050 0 0 {name=Mnon1
L=0.15
W=8
nf=2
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
C {devices/lab_pin.sym} 920 1020 0 0 {name=l39 lab=iref}
C {devices/lab_pin.sym} 880 1050 0 0 {name=l40 lab=b1}
C {devices/lab_pin.sym} 920 1080 0 0 {name=l41 lab=gn1}
C {devices/lab_pin.sym} 920 1050 0 0 {name=l42 lab=vss}
T {gate switch, 8/0.15: its channel noise sits on the source gate, and at 1/0.15 it was a third of the pump noise} 950 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1150 0 0 {name=Mnoff1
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
C {devices/lab_pin.sym} 920 1120 0 0 {name=l43 lab=gn1}
C {devices/lab_pin.sym} 880 1150 0 0 {name=l44 lab=bn1}
C {devices/lab_pin.sym} 920 1180 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 920 1150 0 0 {name=l46 lab=vss}
T {gate clamp, minimum size} 950 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=Mn1
L=1
W=12
nf=2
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
C {devices/lab_pin.sym} 920 1270 0 0 {name=l47 lab=sn}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l48 lab=gn1}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l50 lab=vss}
T {bit 0: 1 unit} 950 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1050 0 0 {name=Mnon2
L=0.15
W=8
nf=2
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
C {devices/lab_pin.sym} 1220 1020 0 0 {name=l51 lab=iref}
C {devices/lab_pin.sym} 1180 1050 0 0 {name=l52 lab=b2}
C {devices/lab_pin.sym} 1220 1080 0 0 {name=l53 lab=gn2}
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l54 lab=vss}
T {gate switch, 8/0.15: its channel noise sits on the source gate, and at 1/0.15 it was a third of the pump noise} 1250 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1150 0 0 {name=Mnoff2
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
C {devices/lab_pin.sym} 1220 1120 0 0 {name=l55 lab=gn2}
C {devices/lab_pin.sym} 1180 1150 0 0 {name=l56 lab=bn2}
C {devices/lab_pin.sym} 1220 1180 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1220 1150 0 0 {name=l58 lab=vss}
T {gate clamp, minimum size} 1250 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=Mn2
L=1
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
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l59 lab=sn}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l60 lab=gn2}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l62 lab=vss}
T {bit 1: 2 units} 1250 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1050 0 0 {name=Mnon3
L=0.15
W=8
nf=2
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
C {devices/lab_pin.sym} 1520 1020 0 0 {name=l63 lab=iref}
C {devices/lab_pin.sym} 1480 1050 0 0 {name=l64 lab=b3}
C {devices/lab_pin.sym} 1520 1080 0 0 {name=l65 lab=gn3}
C {devices/lab_pin.sym} 1520 1050 0 0 {name=l66 lab=vss}
T {gate switch, 8/0.15: its channel noise sits on the source gate, and at 1/0.15 it was a third of the pump noise} 1550 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1150 0 0 {name=Mnoff3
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
C {devices/lab_pin.sym} 1520 1120 0 0 {name=l67 lab=gn3}
C {devices/lab_pin.sym} 1480 1150 0 0 {name=l68 lab=bn3}
C {devices/lab_pin.sym} 1520 1180 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1520 1150 0 0 {name=l70 lab=vss}
T {gate clamp, minimum size} 1550 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=Mn3
L=1
W=48
nf=8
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
C {devices/lab_pin.sym} 1520 1270 0 0 {name=l71 lab=sn}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l72 lab=gn3}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1520 1300 0 0 {name=l74 lab=vss}
T {bit 2: 4 units} 1550 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1050 0 0 {name=Mnon4
L=0.15
W=8
nf=2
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
C {devices/lab_pin.sym} 1820 1020 0 0 {name=l75 lab=iref}
C {devices/lab_pin.sym} 1780 1050 0 0 {name=l76 lab=b4}
C {devices/lab_pin.sym} 1820 1080 0 0 {name=l77 lab=gn4}
C {devices/lab_pin.sym} 1820 1050 0 0 {name=l78 lab=vss}
T {gate switch, 8/0.15: its channel noise sits on the source gate, and at 1/0.15 it was a third of the pump noise} 1850 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1150 0 0 {name=Mnoff4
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
C {devices/lab_pin.sym} 1820 1120 0 0 {name=l79 lab=gn4}
C {devices/lab_pin.sym} 1780 1150 0 0 {name=l80 lab=bn4}
C {devices/lab_pin.sym} 1820 1180 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1820 1150 0 0 {name=l82 lab=vss}
T {gate clamp, minimum size} 1850 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=Mn4
L=1
W=96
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
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l83 lab=sn}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l84 lab=gn4}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1820 1300 0 0 {name=l86 lab=vss}
T {bit 3: 8 units} 1850 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 900 0 0 {name=Mnfeed
L=1
W=12
nf=2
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
C {devices/lab_pin.sym} 2220 870 0 0 {name=l87 lab=pbias}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l88 lab=gn0}
C {devices/lab_pin.sym} 2220 930 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2220 900 0 0 {name=l90 lab=vss}
T {one unit into the PMOS diode} 2250 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1000 0 0 {name=Mnrep
L=1
W=48
nf=8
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
C {devices/lab_pin.sym} 2220 970 0 0 {name=l91 lab=rn}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l92 lab=gn0}
C {devices/lab_pin.sym} 2220 1030 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2220 1000 0 0 {name=l94 lab=vss}
T {replica, four units: its noise reaches every up source through the replica loop, so four units bring it 6 dB below one} 2250 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1100 0 0 {name=Mta_n
L=1
W=12
nf=2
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
C {devices/lab_pin.sym} 2220 1070 0 0 {name=l95 lab=ta_n}
C {devices/lab_pin.sym} 2180 1100 0 0 {name=l96 lab=iref}
C {devices/lab_pin.sym} 2220 1130 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 2220 1100 0 0 {name=l98 lab=vss}
T {buffer tails, one unit each, on iref and not gated by en. In standby buffer A keeps dummy, and through the dummy switches sp and sn, at out, so the off switches see almost no drain voltage and do not charge the floating filter (4.9 nA at ss with the tails gated).} 2250 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=Mta_l
L=1
W=12
nf=2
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
C {devices/lab_pin.sym} 2220 1170 0 0 {name=l99 lab=ta_l}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l100 lab=iref}
C {devices/lab_pin.sym} 2220 1230 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l102 lab=vss}
T {as above} 2250 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1300 0 0 {name=Mtb_n
L=1
W=12
nf=2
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
C {devices/lab_pin.sym} 2220 1270 0 0 {name=l103 lab=tb_n}
C {devices/lab_pin.sym} 2180 1300 0 0 {name=l104 lab=gn0}
C {devices/lab_pin.sym} 2220 1330 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 2220 1300 0 0 {name=l106 lab=vss}
T {replica amplifier tails, one unit each} 2250 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1400 0 0 {name=Mtb_l
L=1
W=12
nf=2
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
C {devices/lab_pin.sym} 2220 1370 0 0 {name=l107 lab=tb_l}
C {devices/lab_pin.sym} 2180 1400 0 0 {name=l108 lab=gn0}
C {devices/lab_pin.sym} 2220 1430 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 2220 1400 0 0 {name=l110 lab=vss}
T {as above} 2250 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1600 0 0 {name=Mpref
L=1
W=24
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
C {devices/lab_pin.sym} 320 1630 0 0 {name=l111 lab=pbias}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l112 lab=pbias}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l114 lab=vdd}
T {unit: lvt 24/1 keeps vdsat near 0.15 V for 0.35 V of headroom at out = 1.45 V} 350 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1750 0 0 {name=Mpon0
L=0.15
W=8
nf=2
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
C {devices/lab_pin.sym} 620 1780 0 0 {name=l115 lab=gp0}
C {devices/lab_pin.sym} 580 1750 0 0 {name=l116 lab=bn0}
C {devices/lab_pin.sym} 620 1720 0 0 {name=l117 lab=pbias}
C {devices/lab_pin.sym} 620 1750 0 0 {name=l118 lab=vdd}
T {gate switch, 8/0.15: its channel noise sits on the source gate, and at 1/0.15 it was a third of the pump noise} 650 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1850 0 0 {name=Mpoff0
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
C {devices/lab_pin.sym} 620 1880 0 0 {name=l119 lab=gp0}
C {devices/lab_pin.sym} 580 1850 0 0 {name=l120 lab=en}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 620 1850 0 0 {name=l122 lab=vdd}
T {gate clamp, minimum size} 650 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2000 0 0 {name=Mp0
L=1
W=24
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
C {devices/lab_pin.sym} 620 2030 0 0 {name=l123 lab=sp}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l124 lab=gp0}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l126 lab=vdd}
T {base unit, on with en} 650 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1750 0 0 {name=Mpon1
L=0.15
W=8
nf=2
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
C {devices/lab_pin.sym} 920 1780 0 0 {name=l127 lab=gp1}
C {devices/lab_pin.sym} 880 1750 0 0 {name=l128 lab=bn1}
C {devices/lab_pin.sym} 920 1720 0 0 {name=l129 lab=pbias}
C {devices/lab_pin.sym} 920 1750 0 0 {name=l130 lab=vdd}
T {gate switch, 8/0.15: its channel noise sits on the source gate, and at 1/0.15 it was a third of the pump noise} 950 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1850 0 0 {name=Mpoff1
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
C {devices/lab_pin.sym} 920 1880 0 0 {name=l131 lab=gp1}
C {devices/lab_pin.sym} 880 1850 0 0 {name=l132 lab=b1}
C {devices/lab_pin.sym} 920 1820 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 920 1850 0 0 {name=l134 lab=vdd}
T {gate clamp, minimum size} 950 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2000 0 0 {name=Mp1
L=1
W=24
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
C {devices/lab_pin.sym} 920 2030 0 0 {name=l135 lab=sp}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l136 lab=gp1}
C {devices/lab_pin.sym} 920 1970 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 920 2000 0 0 {name=l138 lab=vdd}
T {bit 0: 1 unit} 950 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1750 0 0 {name=Mpon2
L=0.15
W=8
nf=2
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
C {devices/lab_pin.sym} 1220 1780 0 0 {name=l139 lab=gp2}
C {devices/lab_pin.sym} 1180 1750 0 0 {name=l140 lab=bn2}
C {devices/lab_pin.sym} 1220 1720 0 0 {name=l141 lab=pbias}
C {devices/lab_pin.sym} 1220 1750 0 0 {name=l142 lab=vdd}
T {gate switch, 8/0.15: its channel noise sits on the source gate, and at 1/0.15 it was a third of the pump noise} 1250 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1850 0 0 {name=Mpoff2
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
C {devices/lab_pin.sym} 1220 1880 0 0 {name=l143 lab=gp2}
C {devices/lab_pin.sym} 1180 1850 0 0 {name=l144 lab=b2}
C {devices/lab_pin.sym} 1220 1820 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1220 1850 0 0 {name=l146 lab=vdd}
T {gate clamp, minimum size} 1250 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2000 0 0 {name=Mp2
L=1
W=48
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
C {devices/lab_pin.sym} 1220 2030 0 0 {name=l147 lab=sp}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l148 lab=gp2}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l150 lab=vdd}
T {bit 1: 2 units} 1250 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1750 0 0 {name=Mpon3
L=0.15
W=8
nf=2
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
C {devices/lab_pin.sym} 1520 1780 0 0 {name=l151 lab=gp3}
C {devices/lab_pin.sym} 1480 1750 0 0 {name=l152 lab=bn3}
C {devices/lab_pin.sym} 1520 1720 0 0 {name=l153 lab=pbias}
C {devices/lab_pin.sym} 1520 1750 0 0 {name=l154 lab=vdd}
T {gate switch, 8/0.15: its channel noise sits on the source gate, and at 1/0.15 it was a third of the pump noise} 1550 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1850 0 0 {name=Mpoff3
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
C {devices/lab_pin.sym} 1520 1880 0 0 {name=l155 lab=gp3}
C {devices/lab_pin.sym} 1480 1850 0 0 {name=l156 lab=b3}
C {devices/lab_pin.sym} 1520 1820 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1520 1850 0 0 {name=l158 lab=vdd}
T {gate clamp, minimum size} 1550 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2000 0 0 {name=Mp3
L=1
W=96
nf=16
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
C {devices/lab_pin.sym} 1520 2030 0 0 {name=l159 lab=sp}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=l160 lab=gp3}
C {devices/lab_pin.sym} 1520 1970 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1520 2000 0 0 {name=l162 lab=vdd}
T {bit 2: 4 units} 1550 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1750 0 0 {name=Mpon4
L=0.15
W=8
nf=2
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
C {devices/lab_pin.sym} 1820 1780 0 0 {name=l163 lab=gp4}
C {devices/lab_pin.sym} 1780 1750 0 0 {name=l164 lab=bn4}
C {devices/lab_pin.sym} 1820 1720 0 0 {name=l165 lab=pbias}
C {devices/lab_pin.sym} 1820 1750 0 0 {name=l166 lab=vdd}
T {gate switch, 8/0.15: its channel noise sits on the source gate, and at 1/0.15 it was a third of the pump noise} 1850 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1850 0 0 {name=Mpoff4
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
C {devices/lab_pin.sym} 1820 1880 0 0 {name=l167 lab=gp4}
C {devices/lab_pin.sym} 1780 1850 0 0 {name=l168 lab=b4}
C {devices/lab_pin.sym} 1820 1820 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1820 1850 0 0 {name=l170 lab=vdd}
T {gate clamp, minimum size} 1850 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2000 0 0 {name=Mp4
L=1
W=192
nf=32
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
C {devices/lab_pin.sym} 1820 2030 0 0 {name=l171 lab=sp}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l172 lab=gp4}
C {devices/lab_pin.sym} 1820 1970 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 1820 2000 0 0 {name=l174 lab=vdd}
T {bit 3: 8 units} 1850 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1600 0 0 {name=Mprep
L=1
W=96
nf=16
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
C {devices/lab_pin.sym} 2220 1630 0 0 {name=l175 lab=rp}
C {devices/lab_pin.sym} 2180 1600 0 0 {name=l176 lab=gp0}
C {devices/lab_pin.sym} 2220 1570 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 2220 1600 0 0 {name=l178 lab=vdd}
T {replica, four units as Mnrep} 2250 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2250 0 0 {name=Mswup
L=0.15
W=64
nf=16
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
C {devices/lab_pin.sym} 320 2280 0 0 {name=l179 lab=out}
C {devices/lab_pin.sym} 280 2250 0 0 {name=l180 lab=up_b}
C {devices/lab_pin.sym} 320 2220 0 0 {name=l181 lab=sp}
C {devices/lab_pin.sym} 320 2250 0 0 {name=l182 lab=vdd}
T {64/0.15: under 30 mV at 400 uA with out high, and a cascode for the sources with out low} 350 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2250 0 0 {name=Mswupd
L=0.15
W=64
nf=16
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
C {devices/lab_pin.sym} 920 2280 0 0 {name=l183 lab=dummy}
C {devices/lab_pin.sym} 880 2250 0 0 {name=l184 lab=up}
C {devices/lab_pin.sym} 920 2220 0 0 {name=l185 lab=sp}
C {devices/lab_pin.sym} 920 2250 0 0 {name=l186 lab=vdd}
T {matched to Mswup} 950 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2450 0 0 {name=Mswdn
L=0.15
W=64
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
C {devices/lab_pin.sym} 320 2420 0 0 {name=l187 lab=out}
C {devices/lab_pin.sym} 280 2450 0 0 {name=l188 lab=dn}
C {devices/lab_pin.sym} 320 2480 0 0 {name=l189 lab=sn}
C {devices/lab_pin.sym} 320 2450 0 0 {name=l190 lab=vss}
T {64/0.15 gives the PFD the same load as Mswup. It also cascodes the sinks with out high} 350 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2450 0 0 {name=Mswdnd
L=0.15
W=64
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
C {devices/lab_pin.sym} 920 2420 0 0 {name=l191 lab=dummy}
C {devices/lab_pin.sym} 880 2450 0 0 {name=l192 lab=dn_b}
C {devices/lab_pin.sym} 920 2480 0 0 {name=l193 lab=sn}
C {devices/lab_pin.sym} 920 2450 0 0 {name=l194 lab=vss}
T {matched to Mswdn} 950 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2250 0 0 {name=Mrepup
L=0.15
W=64
nf=16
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
C {devices/lab_pin.sym} 1520 2280 0 0 {name=l195 lab=rep}
C {devices/lab_pin.sym} 1480 2250 0 0 {name=l196 lab=vss}
C {devices/lab_pin.sym} 1520 2220 0 0 {name=l197 lab=rp}
C {devices/lab_pin.sym} 1520 2250 0 0 {name=l198 lab=vdd}
T {as Mswup: with four units the replica current density equals code 3, which centres the error over the codes} 1550 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2450 0 0 {name=Mrepdn
L=0.15
W=64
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
C {devices/lab_pin.sym} 1520 2420 0 0 {name=l199 lab=rep}
C {devices/lab_pin.sym} 1480 2450 0 0 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 1520 2480 0 0 {name=l201 lab=rn}
C {devices/lab_pin.sym} 1520 2450 0 0 {name=l202 lab=vss}
T {a quarter of Mswdn} 1550 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2350 0 0 {name=Crep model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2320 0 0 {name=l203 lab=rep}
C {devices/lab_pin.sym} 2100 2380 0 0 {name=l204 lab=vss}
T {2 pF: dominant pole of the replica loop} 2130 2330 0 0 0.2 0.2 {}
T {Amplifier B sources into pbias when rep is above out, which weakens the PMOS sources.} 300 2780 0 0 0.25 0.25 {}
T {Both input drains sit on PMOS diodes, so the pairs see equal drain voltages and no systematic offset.} 300 2810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 2900 0 0 {name=Mxbn1
L=0.9
W=8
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
C {devices/lab_pin.sym} 320 2870 0 0 {name=l205 lab=xb1}
C {devices/lab_pin.sym} 280 2900 0 0 {name=l206 lab=rep}
C {devices/lab_pin.sym} 320 2930 0 0 {name=l207 lab=tb_n}
C {devices/lab_pin.sym} 320 2900 0 0 {name=l208 lab=vss}
T {native 8/0.9: works down to 0.35 V} 350 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 650 2900 0 0 {name=Mxbn2
L=0.9
W=8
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
C {devices/lab_pin.sym} 670 2870 0 0 {name=l209 lab=xb2}
C {devices/lab_pin.sym} 630 2900 0 0 {name=l210 lab=out_sense}
C {devices/lab_pin.sym} 670 2930 0 0 {name=l211 lab=tb_n}
C {devices/lab_pin.sym} 670 2900 0 0 {name=l212 lab=vss}
T {matched to the left} 700 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2900 0 0 {name=Mxbl1
L=0.5
W=8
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
C {devices/lab_pin.sym} 1020 2870 0 0 {name=l213 lab=xb1}
C {devices/lab_pin.sym} 980 2900 0 0 {name=l214 lab=rep}
C {devices/lab_pin.sym} 1020 2930 0 0 {name=l215 lab=tb_l}
C {devices/lab_pin.sym} 1020 2900 0 0 {name=l216 lab=vss}
T {lvt 8/0.5: takes over above 0.7 V} 1050 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 2900 0 0 {name=Mxbl2
L=0.5
W=8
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
C {devices/lab_pin.sym} 1370 2870 0 0 {name=l217 lab=xb2}
C {devices/lab_pin.sym} 1330 2900 0 0 {name=l218 lab=out_sense}
C {devices/lab_pin.sym} 1370 2930 0 0 {name=l219 lab=tb_l}
C {devices/lab_pin.sym} 1370 2900 0 0 {name=l220 lab=vss}
T {matched to the left} 1400 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 3100 0 0 {name=Mxbp1
L=0.5
W=64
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
C {devices/lab_pin.sym} 320 3130 0 0 {name=l221 lab=xb1}
C {devices/lab_pin.sym} 280 3100 0 0 {name=l222 lab=xb1}
C {devices/lab_pin.sym} 320 3070 0 0 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 320 3100 0 0 {name=l224 lab=vdd}
T {64/0.5: at ss and -40 C a 16 um diode needed 0.76 V, which left the input pairs in triode at out = 1.45 V} 350 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 3100 0 0 {name=Mxbp2
L=0.5
W=64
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
C {devices/lab_pin.sym} 670 3130 0 0 {name=l225 lab=pbias}
C {devices/lab_pin.sym} 630 3100 0 0 {name=l226 lab=xb1}
C {devices/lab_pin.sym} 670 3070 0 0 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 670 3100 0 0 {name=l228 lab=vdd}
T {mirror output} 700 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 3100 0 0 {name=Mxbp3
L=0.5
W=64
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
C {devices/lab_pin.sym} 1020 3130 0 0 {name=l229 lab=xb2}
C {devices/lab_pin.sym} 980 3100 0 0 {name=l230 lab=xb2}
C {devices/lab_pin.sym} 1020 3070 0 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 1020 3100 0 0 {name=l232 lab=vdd}
T {as Mxbp1} 1050 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 3100 0 0 {name=Mxbp4
L=0.5
W=64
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
C {devices/lab_pin.sym} 1370 3130 0 0 {name=l233 lab=xb3}
C {devices/lab_pin.sym} 1330 3100 0 0 {name=l234 lab=xb2}
C {devices/lab_pin.sym} 1370 3070 0 0 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 1370 3100 0 0 {name=l236 lab=vdd}
T {mirror output} 1400 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 3100 0 0 {name=Mxbm1
L=2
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
C {devices/lab_pin.sym} 1720 3070 0 0 {name=l237 lab=xb3}
C {devices/lab_pin.sym} 1680 3100 0 0 {name=l238 lab=xb3}
C {devices/lab_pin.sym} 1720 3130 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1720 3100 0 0 {name=l240 lab=vss}
T {8/2: long, since its drain sits at pbias and not at its gate} 1750 3080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 3100 0 0 {name=Mxbm2
L=2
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
C {devices/lab_pin.sym} 2070 3070 0 0 {name=l241 lab=pbias}
C {devices/lab_pin.sym} 2030 3100 0 0 {name=l242 lab=xb3}
C {devices/lab_pin.sym} 2070 3130 0 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} 2070 3100 0 0 {name=l244 lab=vss}
T {mirror output} 2100 3080 0 0 0.2 0.2 {}
T {Buffer A is a unity-gain follower. dummy stays within 15 mV of out over 0.35 to 1.45 V.} 300 3380 0 0 0.25 0.25 {}
T {Both input drains sit on PMOS diodes, so the pairs see equal drain voltages and no systematic offset.} 300 3410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 3500 0 0 {name=Mxan1
L=0.9
W=8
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
C {devices/lab_pin.sym} 320 3470 0 0 {name=l245 lab=xa1}
C {devices/lab_pin.sym} 280 3500 0 0 {name=l246 lab=out_sense}
C {devices/lab_pin.sym} 320 3530 0 0 {name=l247 lab=ta_n}
C {devices/lab_pin.sym} 320 3500 0 0 {name=l248 lab=vss}
T {native 8/0.9: works down to 0.35 V} 350 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 650 3500 0 0 {name=Mxan2
L=0.9
W=8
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
C {devices/lab_pin.sym} 670 3470 0 0 {name=l249 lab=xa2}
C {devices/lab_pin.sym} 630 3500 0 0 {name=l250 lab=dummy}
C {devices/lab_pin.sym} 670 3530 0 0 {name=l251 lab=ta_n}
C {devices/lab_pin.sym} 670 3500 0 0 {name=l252 lab=vss}
T {matched to the left} 700 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 3500 0 0 {name=Mxal1
L=0.5
W=8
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
C {devices/lab_pin.sym} 1020 3470 0 0 {name=l253 lab=xa1}
C {devices/lab_pin.sym} 980 3500 0 0 {name=l254 lab=out_sense}
C {devices/lab_pin.sym} 1020 3530 0 0 {name=l255 lab=ta_l}
C {devices/lab_pin.sym} 1020 3500 0 0 {name=l256 lab=vss}
T {lvt 8/0.5: takes over above 0.7 V} 1050 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 3500 0 0 {name=Mxal2
L=0.5
W=8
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
C {devices/lab_pin.sym} 1370 3470 0 0 {name=l257 lab=xa2}
C {devices/lab_pin.sym} 1330 3500 0 0 {name=l258 lab=dummy}
C {devices/lab_pin.sym} 1370 3530 0 0 {name=l259 lab=ta_l}
C {devices/lab_pin.sym} 1370 3500 0 0 {name=l260 lab=vss}
T {matched to the left} 1400 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 3700 0 0 {name=Mxap1
L=1
W=16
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
C {devices/lab_pin.sym} 320 3730 0 0 {name=l261 lab=xa1}
C {devices/lab_pin.sym} 280 3700 0 0 {name=l262 lab=xa1}
C {devices/lab_pin.sym} 320 3670 0 0 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 320 3700 0 0 {name=l264 lab=vdd}
T {16/1: L = 1 for output resistance, since dummy swings 0.35 to 1.45 V} 350 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 3700 0 0 {name=Mxap2
L=1
W=16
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
C {devices/lab_pin.sym} 670 3730 0 0 {name=l265 lab=dummy}
C {devices/lab_pin.sym} 630 3700 0 0 {name=l266 lab=xa1}
C {devices/lab_pin.sym} 670 3670 0 0 {name=l267 lab=vdd}
C {devices/lab_pin.sym} 670 3700 0 0 {name=l268 lab=vdd}
T {mirror output} 700 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 3700 0 0 {name=Mxap3
L=1
W=16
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
C {devices/lab_pin.sym} 1020 3730 0 0 {name=l269 lab=xa2}
C {devices/lab_pin.sym} 980 3700 0 0 {name=l270 lab=xa2}
C {devices/lab_pin.sym} 1020 3670 0 0 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 1020 3700 0 0 {name=l272 lab=vdd}
T {as Mxap1} 1050 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 3700 0 0 {name=Mxap4
L=1
W=16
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
C {devices/lab_pin.sym} 1370 3730 0 0 {name=l273 lab=xa3}
C {devices/lab_pin.sym} 1330 3700 0 0 {name=l274 lab=xa2}
C {devices/lab_pin.sym} 1370 3670 0 0 {name=l275 lab=vdd}
C {devices/lab_pin.sym} 1370 3700 0 0 {name=l276 lab=vdd}
T {mirror output} 1400 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 3700 0 0 {name=Mxam1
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
C {devices/lab_pin.sym} 1720 3670 0 0 {name=l277 lab=xa3}
C {devices/lab_pin.sym} 1680 3700 0 0 {name=l278 lab=xa3}
C {devices/lab_pin.sym} 1720 3730 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 1720 3700 0 0 {name=l280 lab=vss}
T {4/1: a quarter of the tail current} 1750 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 3700 0 0 {name=Mxam2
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
C {devices/lab_pin.sym} 2070 3670 0 0 {name=l281 lab=dummy}
C {devices/lab_pin.sym} 2030 3700 0 0 {name=l282 lab=xa3}
C {devices/lab_pin.sym} 2070 3730 0 0 {name=l283 lab=vss}
C {devices/lab_pin.sym} 2070 3700 0 0 {name=l284 lab=vss}
T {mirror output} 2100 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 3700 0 0 {name=Cdummy model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 3670 0 0 {name=l285 lab=dummy}
C {devices/lab_pin.sym} 2400 3730 0 0 {name=l286 lab=vss}
T {2 pF: holds dummy through one-sided pulses, and compensates buffer A} 2430 3680 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 4000 0 0 {name=Cw1 value=20f}
C {devices/lab_pin.sym} 300 3970 0 0 {name=l287 lab=sp}
C {devices/lab_pin.sym} 300 4030 0 0 {name=l288 lab=vss}
T {wire load estimate} 320 4000 0 0 0.2 0.2 {}
C {devices/capa.sym} 550 4000 0 0 {name=Cw2 value=20f}
C {devices/lab_pin.sym} 550 3970 0 0 {name=l289 lab=sn}
C {devices/lab_pin.sym} 550 4030 0 0 {name=l290 lab=vss}
T {wire load estimate} 570 4000 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 4000 0 0 {name=Cw3 value=10f}
C {devices/lab_pin.sym} 800 3970 0 0 {name=l291 lab=out}
C {devices/lab_pin.sym} 800 4030 0 0 {name=l292 lab=vss}
T {wire load estimate} 820 4000 0 0 0.2 0.2 {}
C {devices/capa.sym} 1050 4000 0 0 {name=Cw4 value=10f}
C {devices/lab_pin.sym} 1050 3970 0 0 {name=l293 lab=dummy}
C {devices/lab_pin.sym} 1050 4030 0 0 {name=l294 lab=vss}
T {wire load estimate} 1070 4000 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 4000 0 0 {name=Cw5 value=10f}
C {devices/lab_pin.sym} 1300 3970 0 0 {name=l295 lab=pbias}
C {devices/lab_pin.sym} 1300 4030 0 0 {name=l296 lab=vss}
T {wire load estimate} 1320 4000 0 0 0.2 0.2 {}
C {devices/capa.sym} 1550 4000 0 0 {name=Cw6 value=10f}
C {devices/lab_pin.sym} 1550 3970 0 0 {name=l297 lab=iref}
C {devices/lab_pin.sym} 1550 4030 0 0 {name=l298 lab=vss}
T {wire load estimate} 1570 4000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 4400 0 0 {name=Rsense L=175 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 4370 0 0 {name=l901 lab=out}
C {devices/lab_pin.sym} 300 4430 0 0 {name=l902 lab=out_sense}
C {devices/lab_pin.sym} 280 4400 0 0 {name=l903 lab=vss}
T {200k with Csense: both amplifiers see the average of out. Each pump pulse moves out by up to 0.4 V on C2, and the replica loop chasing those steps drove pbias and multiplied the pump current.} 340 4380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 4400 0 0 {name=Csense model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 4370 0 0 {name=l904 lab=out_sense}
C {devices/lab_pin.sym} 600 4430 0 0 {name=l905 lab=vss}
T {2 pF, 0.4 us with Rsense} 640 4380 0 0 0.2 0.2 {}
