v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=en}
C {devices/opin.sym} 0 40 0 0 {name=p2 lab=ib_aac}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=ib_div2}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=ib_conv}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=ib_buf}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=iref_cp}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=vvar}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=vss}
T {BETA MULTIPLIER} 200 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -60 0 0 {name=Mp1
L=2
W=20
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
C {devices/lab_pin.sym} 260 -30 0 0 {name=l1 lab=nb}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l2 lab=pb}
C {devices/lab_pin.sym} 260 -90 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l4 lab=vdd}
T {20 uA, L = 2 for output resistance} 280 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -60 0 0 {name=Mp2
L=2
W=20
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
C {devices/lab_pin.sym} 460 -30 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l6 lab=pb}
C {devices/lab_pin.sym} 460 -90 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 460 -60 0 0 {name=l8 lab=vdd}
T {matched to Mp1} 480 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 100 0 0 {name=Mn1
L=4
W=20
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
C {devices/lab_pin.sym} 260 70 0 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} 220 100 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 260 130 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 260 100 0 0 {name=l12 lab=vss}
T {unit NMOS, L = 4 keeps the current flat with vdd} 280 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 100 0 0 {name=Mn2
L=4
W=80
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
C {devices/lab_pin.sym} 460 70 0 0 {name=l13 lab=pb}
C {devices/lab_pin.sym} 420 100 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 460 130 0 0 {name=l15 lab=rs}
C {devices/lab_pin.sym} 460 100 0 0 {name=l16 lab=vss}
T {K = 4, four fingers of Mn1} 480 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 460 240 0 0 {name=Rs
L=15.82
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 210 0 0 {name=l17 lab=rs}
C {devices/lab_pin.sym} 460 270 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 440 240 0 0 {name=l19 lab=vss}
T {3.9 k sets 20 uA at tt (I = 1/(2 beta Rs^2) for K = 4)} 490 230 0 0 0.2 0.2 {}
T {START-UP AND ENABLE} 800 -200 0 0 0.3 0.3 {}
T {Msense mirrors the core current into sx against a sink of a few uA. With no core current sx falls and Minj feeds nb, so the zero-current state cannot hold.} 800 -170 0 0 0.2 0.2 {}
T {The comparison is of currents, so it holds at every corner and temperature.} 800 -145 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 860 -80 0 0 {name=xinv_en VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 820 -80 0 0 {name=l20 lab=en}
C {devices/lab_pin.sym} 900 -80 0 0 {name=l21 lab=enb}
T {enable complement} 820 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=Msense
L=2
W=20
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
C {devices/lab_pin.sym} 1060 30 0 0 {name=l22 lab=sx}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l23 lab=pb}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l25 lab=vdd}
T {copy of Mp2, 20 uA when saturated} 1080 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 150 0 0 {name=Msink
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
C {devices/lab_pin.sym} 1060 120 0 0 {name=l26 lab=sx}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l27 lab=en}
C {devices/lab_pin.sym} 1060 180 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l29 lab=vss}
T {long sink of a few uA, well below Msense} 1080 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=Msoff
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
C {devices/lab_pin.sym} 1260 30 0 0 {name=l30 lab=sx}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l31 lab=en}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l33 lab=vdd}
T {off: sx high, Minj off} 1280 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=Minj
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l34 lab=nb}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l35 lab=sx}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l37 lab=vdd}
T {start-up injection into nb} 1480 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 0 0 0 {name=Mpo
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
C {devices/lab_pin.sym} 1660 30 0 0 {name=l38 lab=pb}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l39 lab=en}
C {devices/lab_pin.sym} 1660 -30 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l41 lab=vdd}
T {off: pb to vdd} 1680 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 150 0 0 {name=Mno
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
C {devices/lab_pin.sym} 1660 120 0 0 {name=l42 lab=nb}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l43 lab=enb}
C {devices/lab_pin.sym} 1660 180 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1660 150 0 0 {name=l45 lab=vss}
T {off: nb to vss} 1680 130 0 0 0.2 0.2 {}
T {CONSUMER OUTPUTS} 200 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 500 0 0 {name=Mo1
L=2
W=20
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
C {devices/lab_pin.sym} 260 530 0 0 {name=l46 lab=ib_aac}
C {devices/lab_pin.sym} 220 500 0 0 {name=l47 lab=pb}
C {devices/lab_pin.sym} 260 470 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 260 500 0 0 {name=l49 lab=vdd}
T {1:1 with Mp2, 20 uA} 280 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 500 0 0 {name=Mo2
L=2
W=20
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
C {devices/lab_pin.sym} 460 530 0 0 {name=l50 lab=ib_div2}
C {devices/lab_pin.sym} 420 500 0 0 {name=l51 lab=pb}
C {devices/lab_pin.sym} 460 470 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 460 500 0 0 {name=l53 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 500 0 0 {name=Mo3
L=2
W=20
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
C {devices/lab_pin.sym} 660 530 0 0 {name=l54 lab=ib_conv}
C {devices/lab_pin.sym} 620 500 0 0 {name=l55 lab=pb}
C {devices/lab_pin.sym} 660 470 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 660 500 0 0 {name=l57 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 500 0 0 {name=Mo4
L=2
W=20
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
C {devices/lab_pin.sym} 860 530 0 0 {name=l58 lab=ib_buf}
C {devices/lab_pin.sym} 820 500 0 0 {name=l59 lab=pb}
C {devices/lab_pin.sym} 860 470 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 860 500 0 0 {name=l61 lab=vdd}
T {PUMP REFERENCE} 200 700 0 0 0.3 0.3 {}
T {The OTA forces vmid across Rref, so iref_cp = vdd/2 / Rref and the pump current tracks 1/R1 of the filter.} 200 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 850 0 0 {name=Rm0
L=180
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 820 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 240 880 0 0 {name=l63 lab=vm}
C {devices/lab_pin.sym} 220 850 0 0 {name=l64 lab=vss}
T {vmid divider, 2 x 180 k, 5 uA} 270 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 990 0 0 {name=Rm1
L=180
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 960 0 0 {name=l65 lab=vm}
C {devices/lab_pin.sym} 240 1020 0 0 {name=l66 lab=vmb}
C {devices/lab_pin.sym} 220 990 0 0 {name=l67 lab=vss}
T {matched to Rm0} 270 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1120 0 0 {name=Mmo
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
C {devices/lab_pin.sym} 240 1090 0 0 {name=l68 lab=vmb}
C {devices/lab_pin.sym} 200 1120 0 0 {name=l69 lab=en}
C {devices/lab_pin.sym} 240 1150 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 240 1120 0 0 {name=l71 lab=vss}
T {divider off with en} 260 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1120 0 0 {name=Mt
L=4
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
C {devices/lab_pin.sym} 660 1090 0 0 {name=l72 lab=tail}
C {devices/lab_pin.sym} 620 1120 0 0 {name=l73 lab=nb}
C {devices/lab_pin.sym} 660 1150 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 660 1120 0 0 {name=l75 lab=vss}
T {OTA tail, half of Mn1, 10 uA} 680 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 970 0 0 {name=Ma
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
C {devices/lab_pin.sym} 560 940 0 0 {name=l76 lab=oa}
C {devices/lab_pin.sym} 520 970 0 0 {name=l77 lab=vm}
C {devices/lab_pin.sym} 560 1000 0 0 {name=l78 lab=tail}
C {devices/lab_pin.sym} 560 970 0 0 {name=l79 lab=vss}
T {input pair} 580 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 970 0 0 {name=Mb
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
C {devices/lab_pin.sym} 760 940 0 0 {name=l80 lab=ob}
C {devices/lab_pin.sym} 720 970 0 0 {name=l81 lab=vr}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l82 lab=tail}
C {devices/lab_pin.sym} 760 970 0 0 {name=l83 lab=vss}
T {matched to Ma} 780 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 820 0 0 {name=Mla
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
C {devices/lab_pin.sym} 560 850 0 0 {name=l84 lab=oa}
C {devices/lab_pin.sym} 520 820 0 0 {name=l85 lab=ob}
C {devices/lab_pin.sym} 560 790 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 560 820 0 0 {name=l87 lab=vdd}
T {mirror load} 580 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 820 0 0 {name=Mlb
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
C {devices/lab_pin.sym} 760 850 0 0 {name=l88 lab=ob}
C {devices/lab_pin.sym} 720 820 0 0 {name=l89 lab=ob}
C {devices/lab_pin.sym} 760 790 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 760 820 0 0 {name=l91 lab=vdd}
T {matched to Mla} 780 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 820 0 0 {name=Cc_1 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 790 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 940 850 0 0 {name=l93 lab=oa}
T {3.6 pF dominant pole, 66 to 73 deg margin. To vdd, so oa follows the supply} 970 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 820 0 0 {name=Cc_2 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 790 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 1040 850 0 0 {name=l95 lab=oa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 820 0 0 {name=Mref
L=2
W=20
nf=2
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
C {devices/lab_pin.sym} 1260 850 0 0 {name=l96 lab=vr}
C {devices/lab_pin.sym} 1220 820 0 0 {name=l97 lab=oa}
C {devices/lab_pin.sym} 1260 790 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1260 820 0 0 {name=l99 lab=vdd}
T {LVT leaves headroom for the input pair at 1.71 V} 1280 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1260 990 0 0 {name=Rref
L=155.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 960 0 0 {name=l100 lab=vr}
C {devices/lab_pin.sym} 1260 1020 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1240 990 0 0 {name=l102 lab=vss}
T {36 k, the 1.41 um width of the filter's R1} 1290 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 820 0 0 {name=Mcp
L=2
W=20
nf=2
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
C {devices/lab_pin.sym} 1460 850 0 0 {name=l103 lab=iref_cp}
C {devices/lab_pin.sym} 1420 820 0 0 {name=l104 lab=oa}
C {devices/lab_pin.sym} 1460 790 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1460 820 0 0 {name=l106 lab=vdd}
T {1:1 with Mref, 25 uA} 1480 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 820 0 0 {name=Moa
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
C {devices/lab_pin.sym} 1660 850 0 0 {name=l107 lab=oa}
C {devices/lab_pin.sym} 1620 820 0 0 {name=l108 lab=en}
C {devices/lab_pin.sym} 1660 790 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1660 820 0 0 {name=l110 lab=vdd}
T {off: oa to vdd} 1680 800 0 0 0.2 0.2 {}
T {VARACTOR BIAS} 200 1300 0 0 0.3 0.3 {}
T {vraw is a beta-multiplier current through Rv and a PNP. The emitter voltage falls by 1.6 mV/C and the drop on Rv rises, so vraw falls by about 0.3 mV/C. vset is vraw times 1.17, and vvar follows vset: 1.34 V at 27 C, -0.36 mV/C (tt).} 200 1330 0 0 0.2 0.2 {}
T {Rf and Cf set a 10 kHz pole between vset and the follower, which filters the gain loop's noise. The bypass gate shorts Rf for the first microseconds after en, so vvar is settled well before the oscillator starts.} 200 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1450 0 0 {name=Mvs
L=2
W=20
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
C {devices/lab_pin.sym} 260 1480 0 0 {name=l111 lab=vraw}
C {devices/lab_pin.sym} 220 1450 0 0 {name=l112 lab=pb}
C {devices/lab_pin.sym} 260 1420 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 260 1450 0 0 {name=l114 lab=vdd}
T {1:1 with Mp2} 280 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 1600 0 0 {name=Rv
L=83.1
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 1570 0 0 {name=l115 lab=vraw}
C {devices/lab_pin.sym} 260 1630 0 0 {name=l116 lab=ve}
C {devices/lab_pin.sym} 240 1600 0 0 {name=l117 lab=vss}
T {19 k: sets the TC of vvar with the PNP} 290 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 240 1750 0 0 {name=Qv
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 260 1720 0 0 {name=l118 lab=ve}
C {devices/lab_pin.sym} 220 1750 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 260 1780 0 0 {name=l120 lab=vss}
T {CTAT, the PNP's emitter voltage spreads only a few mV between corners} 280 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 1450 0 0 {name=Rf
L=995
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 1420 0 0 {name=l122 lab=vset}
C {devices/lab_pin.sym} 560 1480 0 0 {name=l123 lab=vflt}
C {devices/lab_pin.sym} 540 1450 0 0 {name=l124 lab=vss}
T {1 M, with Cf a 9.8 kHz pole} 590 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 1600 0 0 {name=Cf_1 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 1570 0 0 {name=l125 lab=vflt}
C {devices/lab_pin.sym} 760 1630 0 0 {name=l126 lab=vss}
T {Cf = 9 plates of 1.8 pF} 790 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 1600 0 0 {name=Cf_2 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 1570 0 0 {name=l127 lab=vflt}
C {devices/lab_pin.sym} 880 1630 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1600 0 0 {name=Cf_3 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l129 lab=vflt}
C {devices/lab_pin.sym} 1000 1630 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1600 0 0 {name=Cf_4 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1570 0 0 {name=l131 lab=vflt}
C {devices/lab_pin.sym} 1120 1630 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1600 0 0 {name=Cf_5 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1570 0 0 {name=l133 lab=vflt}
C {devices/lab_pin.sym} 1240 1630 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1600 0 0 {name=Cf_6 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1570 0 0 {name=l135 lab=vflt}
C {devices/lab_pin.sym} 1360 1630 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1600 0 0 {name=Cf_7 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1570 0 0 {name=l137 lab=vflt}
C {devices/lab_pin.sym} 1480 1630 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1600 0 0 {name=Cf_8 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1570 0 0 {name=l139 lab=vflt}
C {devices/lab_pin.sym} 1600 1630 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 1600 0 0 {name=Cf_9 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1570 0 0 {name=l141 lab=vflt}
C {devices/lab_pin.sym} 1720 1630 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 1850 0 0 {name=Mbn
L=0.15
W=4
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
C {devices/lab_pin.sym} 560 1820 0 0 {name=l143 lab=vset}
C {devices/lab_pin.sym} 520 1850 0 0 {name=l144 lab=bypass}
C {devices/lab_pin.sym} 560 1880 0 0 {name=l145 lab=vflt}
C {devices/lab_pin.sym} 560 1850 0 0 {name=l146 lab=vss}
T {bypass gate, LVT. Near 1.3 V Mbp carries it alone} 580 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 1850 0 0 {name=Mbp
L=0.35
W=8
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
C {devices/lab_pin.sym} 760 1880 0 0 {name=l147 lab=vset}
C {devices/lab_pin.sym} 720 1850 0 0 {name=l148 lab=bypass_b}
C {devices/lab_pin.sym} 760 1820 0 0 {name=l149 lab=vflt}
C {devices/lab_pin.sym} 760 1850 0 0 {name=l150 lab=vdd}
T {LVT, shortest L of the device} 780 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1850 0 0 {name=Mtm
L=8
W=0.5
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
C {devices/lab_pin.sym} 1060 1880 0 0 {name=l151 lab=ramp}
C {devices/lab_pin.sym} 1020 1850 0 0 {name=l152 lab=pb}
C {devices/lab_pin.sym} 1060 1820 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1060 1850 0 0 {name=l154 lab=vdd}
T {timer current, about 0.25 uA} 1080 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2000 0 0 {name=Ct model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1970 0 0 {name=l155 lab=ramp}
C {devices/lab_pin.sym} 1260 2030 0 0 {name=l156 lab=vss}
T {timer, 1.8 pF} 1290 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2000 0 0 {name=Mtr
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
C {devices/lab_pin.sym} 1460 1970 0 0 {name=l157 lab=ramp}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l158 lab=enb}
C {devices/lab_pin.sym} 1460 2030 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1460 2000 0 0 {name=l160 lab=vss}
T {timer reset} 1480 1980 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1640 1850 0 0 {name=xinv_t1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1600 1850 0 0 {name=l161 lab=ramp}
C {devices/lab_pin.sym} 1680 1850 0 0 {name=l162 lab=bypass}
T {bypass until the ramp passes mid-rail, 5 to 8 us after en} 1600 1870 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1840 1850 0 0 {name=xinv_t2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1800 1850 0 0 {name=l163 lab=bypass}
C {devices/lab_pin.sym} 1880 1850 0 0 {name=l164 lab=bypass_b}
T {complement for Mbp} 1800 1870 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 300 0 0 {name=Cw1 value=20f}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l165 lab=pb}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l166 lab=vss}
T {wire load estimate} 1820 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 1950 300 0 0 {name=Cw2 value=10f}
C {devices/lab_pin.sym} 1950 270 0 0 {name=l167 lab=nb}
C {devices/lab_pin.sym} 1950 330 0 0 {name=l168 lab=vss}
T {wire load estimate} 1970 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 300 0 0 {name=Cw3 value=10f}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l169 lab=oa}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l170 lab=vss}
T {wire load estimate} 2120 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 2250 300 0 0 {name=Cw4 value=10f}
C {devices/lab_pin.sym} 2250 270 0 0 {name=l171 lab=vr}
C {devices/lab_pin.sym} 2250 330 0 0 {name=l172 lab=vss}
T {wire load estimate} 2270 300 0 0 0.2 0.2 {}
T {VARACTOR BIAS GAIN LOOP} 200 2100 0 0 0.3 0.3 {}
T {The amplifier holds vfb at vraw, so vset = vraw (1 + Rtop/Rbot). The pass device and the Miller capacitor with Rzg are the pump reference's loop.} 200 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 2500 0 0 {name=Mga
L=1
W=20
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
C {devices/lab_pin.sym} 260 2470 0 0 {name=l_Mga_t lab=oag}
C {devices/lab_pin.sym} 220 2500 0 0 {name=l_Mga_g lab=vraw}
C {devices/lab_pin.sym} 260 2530 0 0 {name=l_Mga_u lab=tailg}
C {devices/lab_pin.sym} 260 2500 0 0 {name=l_Mga_b lab=vss}
T {input pair} 280 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 2500 0 0 {name=Mgb
L=1
W=20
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
C {devices/lab_pin.sym} 460 2470 0 0 {name=l_Mgb_t lab=obg}
C {devices/lab_pin.sym} 420 2500 0 0 {name=l_Mgb_g lab=vfb}
C {devices/lab_pin.sym} 460 2530 0 0 {name=l_Mgb_u lab=tailg}
C {devices/lab_pin.sym} 460 2500 0 0 {name=l_Mgb_b lab=vss}
T {matched to Mga} 480 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 2350 0 0 {name=Mlga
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 260 2320 0 0 {name=l_Mlga_t lab=vdd}
C {devices/lab_pin.sym} 220 2350 0 0 {name=l_Mlga_g lab=obg}
C {devices/lab_pin.sym} 260 2380 0 0 {name=l_Mlga_u lab=oag}
C {devices/lab_pin.sym} 260 2350 0 0 {name=l_Mlga_b lab=vdd}
T {LVT load: headroom for inputs near 1.2 V} 280 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 2350 0 0 {name=Mlgb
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 460 2320 0 0 {name=l_Mlgb_t lab=vdd}
C {devices/lab_pin.sym} 420 2350 0 0 {name=l_Mlgb_g lab=obg}
C {devices/lab_pin.sym} 460 2380 0 0 {name=l_Mlgb_u lab=obg}
C {devices/lab_pin.sym} 460 2350 0 0 {name=l_Mlgb_b lab=vdd}
T {matched to Mlga} 480 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 2650 0 0 {name=Mtg
L=4
W=20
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
C {devices/lab_pin.sym} 360 2620 0 0 {name=l_Mtg_t lab=tailg}
C {devices/lab_pin.sym} 320 2650 0 0 {name=l_Mtg_g lab=nb}
C {devices/lab_pin.sym} 360 2680 0 0 {name=l_Mtg_u lab=vss}
C {devices/lab_pin.sym} 360 2650 0 0 {name=l_Mtg_b lab=vss}
T {tail, one Mn1, 20 uA} 380 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 2350 0 0 {name=Mpg
L=1
W=40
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
C {devices/lab_pin.sym} 760 2320 0 0 {name=l_Mpg_t lab=vdd}
C {devices/lab_pin.sym} 720 2350 0 0 {name=l_Mpg_g lab=oag}
C {devices/lab_pin.sym} 760 2380 0 0 {name=l_Mpg_u lab=vset}
C {devices/lab_pin.sym} 760 2350 0 0 {name=l_Mpg_b lab=vdd}
T {pass device, 29 uA into the divider} 780 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 2350 0 0 {name=Mog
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
C {devices/lab_pin.sym} 960 2320 0 0 {name=l_Mog_t lab=vdd}
C {devices/lab_pin.sym} 920 2350 0 0 {name=l_Mog_g lab=en}
C {devices/lab_pin.sym} 960 2380 0 0 {name=l_Mog_u lab=oag}
C {devices/lab_pin.sym} 960 2350 0 0 {name=l_Mog_b lab=vdd}
T {off: oag to vdd} 980 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 2550 0 0 {name=Cmg model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 2520 0 0 {name=l_Cmg_t lab=vzg}
C {devices/lab_pin.sym} 740 2580 0 0 {name=l_Cmg_b lab=oag}
T {Miller, 1.8 pF} 770 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 2550 0 0 {name=Rzg
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 2520 0 0 {name=l_Rzg_t lab=vset}
C {devices/lab_pin.sym} 840 2580 0 0 {name=l_Rzg_b lab=vzg}
C {devices/lab_pin.sym} 820 2550 0 0 {name=l_Rzg_s lab=vss}
T {5 k zero} 870 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 2550 0 0 {name=Rtop
L=5.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 2520 0 0 {name=l_Rtop_t lab=vset}
C {devices/lab_pin.sym} 1040 2580 0 0 {name=l_Rtop_b lab=vfb}
C {devices/lab_pin.sym} 1020 2550 0 0 {name=l_Rtop_s lab=vss}
T {6.9 k} 1070 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 2700 0 0 {name=Rbot
L=39.23
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 2670 0 0 {name=l_Rbot_t lab=vfb}
C {devices/lab_pin.sym} 1040 2730 0 0 {name=l_Rbot_b lab=vss}
C {devices/lab_pin.sym} 1020 2700 0 0 {name=l_Rbot_s lab=vss}
T {40 k: gain 1.17} 1070 2690 0 0 0.2 0.2 {}
T {VARACTOR BIAS FOLLOWER} 1300 2100 0 0 0.3 0.3 {}
T {A unity-gain follower drives vvar and the varactor's tap string. Its input pair sets the bias noise at 1 MHz (about 11 nV/rtHz at tt), so it is wide and runs at 80 uA.} 1300 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 2500 0 0 {name=Mfa
L=2
W=160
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
C {devices/lab_pin.sym} 1360 2470 0 0 {name=l_Mfa_t lab=oaf}
C {devices/lab_pin.sym} 1320 2500 0 0 {name=l_Mfa_g lab=vflt}
C {devices/lab_pin.sym} 1360 2530 0 0 {name=l_Mfa_u lab=tailf}
C {devices/lab_pin.sym} 1360 2500 0 0 {name=l_Mfa_b lab=vss}
T {input pair, W 160 L 2 for noise} 1380 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 2500 0 0 {name=Mfb
L=2
W=160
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
C {devices/lab_pin.sym} 1560 2470 0 0 {name=l_Mfb_t lab=obf}
C {devices/lab_pin.sym} 1520 2500 0 0 {name=l_Mfb_g lab=vvar}
C {devices/lab_pin.sym} 1560 2530 0 0 {name=l_Mfb_u lab=tailf}
C {devices/lab_pin.sym} 1560 2500 0 0 {name=l_Mfb_b lab=vss}
T {matched to Mfa} 1580 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 2350 0 0 {name=Mlfa
L=1
W=40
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
C {devices/lab_pin.sym} 1360 2320 0 0 {name=l_Mlfa_t lab=vdd}
C {devices/lab_pin.sym} 1320 2350 0 0 {name=l_Mlfa_g lab=obf}
C {devices/lab_pin.sym} 1360 2380 0 0 {name=l_Mlfa_u lab=oaf}
C {devices/lab_pin.sym} 1360 2350 0 0 {name=l_Mlfa_b lab=vdd}
T {LVT load: headroom at 1.71 V} 1380 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 2350 0 0 {name=Mlfb
L=1
W=40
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
C {devices/lab_pin.sym} 1560 2320 0 0 {name=l_Mlfb_t lab=vdd}
C {devices/lab_pin.sym} 1520 2350 0 0 {name=l_Mlfb_g lab=obf}
C {devices/lab_pin.sym} 1560 2380 0 0 {name=l_Mlfb_u lab=obf}
C {devices/lab_pin.sym} 1560 2350 0 0 {name=l_Mlfb_b lab=vdd}
T {matched to Mlfa} 1580 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2650 0 0 {name=Mtf
L=4
W=80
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
C {devices/lab_pin.sym} 1460 2620 0 0 {name=l_Mtf_t lab=tailf}
C {devices/lab_pin.sym} 1420 2650 0 0 {name=l_Mtf_g lab=nb}
C {devices/lab_pin.sym} 1460 2680 0 0 {name=l_Mtf_u lab=vss}
C {devices/lab_pin.sym} 1460 2650 0 0 {name=l_Mtf_b lab=vss}
T {tail, four Mn1, 80 uA} 1480 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 2350 0 0 {name=Mpf
L=1
W=80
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
C {devices/lab_pin.sym} 1860 2320 0 0 {name=l_Mpf_t lab=vdd}
C {devices/lab_pin.sym} 1820 2350 0 0 {name=l_Mpf_g lab=oaf}
C {devices/lab_pin.sym} 1860 2380 0 0 {name=l_Mpf_u lab=vvar}
C {devices/lab_pin.sym} 1860 2350 0 0 {name=l_Mpf_b lab=vdd}
T {pass device, up to 120 uA at 0.35 V drop} 1880 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 2350 0 0 {name=Mof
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
C {devices/lab_pin.sym} 2060 2320 0 0 {name=l_Mof_t lab=vdd}
C {devices/lab_pin.sym} 2020 2350 0 0 {name=l_Mof_g lab=en}
C {devices/lab_pin.sym} 2060 2380 0 0 {name=l_Mof_u lab=oaf}
C {devices/lab_pin.sym} 2060 2350 0 0 {name=l_Mof_b lab=vdd}
T {off: oaf to vdd} 2080 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 2550 0 0 {name=Cmf_1 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1840 2520 0 0 {name=l_Cmf_1_t lab=vzf}
C {devices/lab_pin.sym} 1840 2580 0 0 {name=l_Cmf_1_b lab=oaf}
T {Miller, 2 x 1.8 pF} 1870 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 2550 0 0 {name=Cmf_2 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 2520 0 0 {name=l_Cmf_2_t lab=vzf}
C {devices/lab_pin.sym} 1940 2580 0 0 {name=l_Cmf_2_b lab=oaf}
C {sky130_fd_pr/res_high_po_0p35.sym} 2040 2550 0 0 {name=Rzf
L=2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2040 2520 0 0 {name=l_Rzf_t lab=vvar}
C {devices/lab_pin.sym} 2040 2580 0 0 {name=l_Rzf_b lab=vzf}
C {devices/lab_pin.sym} 2020 2550 0 0 {name=l_Rzf_s lab=vss}
T {3 k zero} 2070 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2140 2700 0 0 {name=Rload
L=49.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2140 2670 0 0 {name=l_Rload_t lab=vvar}
C {devices/lab_pin.sym} 2140 2730 0 0 {name=l_Rload_b lab=vss}
C {devices/lab_pin.sym} 2120 2700 0 0 {name=l_Rload_s lab=vss}
T {50 k: least load, for stability without the varactor} 2170 2690 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 300 0 0 {name=Cw5 value=40f}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l173 lab=vvar}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l174 lab=vss}
T {wire load estimate, route to the varactor} 2420 300 0 0 0.2 0.2 {}
