v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=vctrl}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=vbias}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vss}
T {Three pfet_01v8 pairs, each gate MIM-coupled to the tank and biased from a tap of a string on vbias. Sources and drains sit on vss, so the channels never invert.} 0 -320 0 0 0.25 0.25 {}
T {The two tuning pairs have their n-wells on vctrl and taps 0.53 V apart. Their C-V steps overlap into one nearly straight curve over the control range.} 0 -280 0 0 0.25 0.25 {}
T {The temperature pair has its n-well on vss. Its C-V step moves up by about 1.7 mV/C, so its capacitance falls as the rest of the tank's rises and the lock point moves less with temperature.} 0 -240 0 0 0.25 0.25 {}
T {TUNING PAIR ON VBIAS} 400 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 420 0 0 {name=Cp model=cap_mim_m3_1 W=10.25 L=10.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 390 0 0 {name=l_Cp_t lab=outp}
C {devices/lab_pin.sym} 440 450 0 0 {name=l_Cp_b lab=gp}
T {216 fF, about twice this pair's largest Cv} 480 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 420 0 0 {name=Cn model=cap_mim_m3_1 W=10.25 L=10.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 390 0 0 {name=l_Cn_t lab=outn}
C {devices/lab_pin.sym} 840 450 0 0 {name=l_Cn_b lab=gn}
T {matched to Cp} 880 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 580 0 0 {name=M1
L=0.5
W=28
nf=6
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
C {devices/lab_pin.sym} 460 550 0 0 {name=l_M1_d lab=vss}
C {devices/lab_pin.sym} 460 610 0 0 {name=l_M1_s lab=vss}
C {devices/lab_pin.sym} 420 580 0 0 {name=l_M1_g lab=gp}
C {devices/lab_pin.sym} 460 580 0 0 {name=l_M1_b lab=vctrl}
T {W 28: upper step, centred near vctrl 1.15 V at 27 C} 480 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 580 0 0 {name=M2
L=0.5
W=28
nf=6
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
C {devices/lab_pin.sym} 860 550 0 0 {name=l_M2_d lab=vss}
C {devices/lab_pin.sym} 860 610 0 0 {name=l_M2_s lab=vss}
C {devices/lab_pin.sym} 820 580 0 0 {name=l_M2_g lab=gn}
C {devices/lab_pin.sym} 860 580 0 0 {name=l_M2_b lab=vctrl}
T {matched to M1} 880 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 740 0 0 {name=R1 L=9.08 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 710 0 0 {name=l_R1_t lab=gp}
C {devices/lab_pin.sym} 440 770 0 0 {name=l_R1_b lab=vbias}
C {devices/lab_pin.sym} 420 740 0 0 {name=l_R1_s lab=vss}
T {10 k: bias pole 38 MHz or more} 480 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 740 0 0 {name=R2 L=9.08 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 710 0 0 {name=l_R2_t lab=gn}
C {devices/lab_pin.sym} 840 770 0 0 {name=l_R2_b lab=vbias}
C {devices/lab_pin.sym} 820 740 0 0 {name=l_R2_s lab=vss}
T {matched to R1} 880 720 0 0 0.2 0.2 {}
T {TUNING PAIR ON TAP_LOW} 1300 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 420 0 0 {name=Cp_low model=cap_mim_m3_1 W=11.31 L=11.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 390 0 0 {name=l_Cp_low_t lab=outp}
C {devices/lab_pin.sym} 1340 450 0 0 {name=l_Cp_low_b lab=gp_low}
T {262 fF, about twice this pair's largest Cv} 1380 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 420 0 0 {name=Cn_low model=cap_mim_m3_1 W=11.31 L=11.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 390 0 0 {name=l_Cn_low_t lab=outn}
C {devices/lab_pin.sym} 1740 450 0 0 {name=l_Cn_low_b lab=gn_low}
T {matched to Cp_low} 1780 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 580 0 0 {name=M3
L=0.5
W=34
nf=7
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
C {devices/lab_pin.sym} 1360 550 0 0 {name=l_M3_d lab=vss}
C {devices/lab_pin.sym} 1360 610 0 0 {name=l_M3_s lab=vss}
C {devices/lab_pin.sym} 1320 580 0 0 {name=l_M3_g lab=gp_low}
C {devices/lab_pin.sym} 1360 580 0 0 {name=l_M3_b lab=vctrl}
T {W 34: lower step, centred near vctrl 0.6 V at 27 C} 1380 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 580 0 0 {name=M4
L=0.5
W=34
nf=7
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
C {devices/lab_pin.sym} 1760 550 0 0 {name=l_M4_d lab=vss}
C {devices/lab_pin.sym} 1760 610 0 0 {name=l_M4_s lab=vss}
C {devices/lab_pin.sym} 1720 580 0 0 {name=l_M4_g lab=gn_low}
C {devices/lab_pin.sym} 1760 580 0 0 {name=l_M4_b lab=vctrl}
T {matched to M3} 1780 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1340 740 0 0 {name=R3 L=9.08 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 710 0 0 {name=l_R3_t lab=gp_low}
C {devices/lab_pin.sym} 1340 770 0 0 {name=l_R3_b lab=tap_low}
C {devices/lab_pin.sym} 1320 740 0 0 {name=l_R3_s lab=vss}
T {10 k: bias pole 19 MHz or more with the tap} 1380 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1740 740 0 0 {name=R4 L=9.08 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1740 710 0 0 {name=l_R4_t lab=gn_low}
C {devices/lab_pin.sym} 1740 770 0 0 {name=l_R4_b lab=tap_low}
C {devices/lab_pin.sym} 1720 740 0 0 {name=l_R4_s lab=vss}
T {matched to R3} 1780 720 0 0 0.2 0.2 {}
T {TEMPERATURE PAIR ON TAP_TEMP} 2200 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 420 0 0 {name=Cp_temp model=cap_mim_m3_1 W=11.56 L=11.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 390 0 0 {name=l_Cp_temp_t lab=outp}
C {devices/lab_pin.sym} 2240 450 0 0 {name=l_Cp_temp_b lab=gp_temp}
T {274 fF, about twice this pair's largest Cv} 2280 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 420 0 0 {name=Cn_temp model=cap_mim_m3_1 W=11.56 L=11.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2640 390 0 0 {name=l_Cn_temp_t lab=outn}
C {devices/lab_pin.sym} 2640 450 0 0 {name=l_Cn_temp_b lab=gn_temp}
T {matched to Cp_temp} 2680 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 580 0 0 {name=M5
L=0.5
W=35.5
nf=7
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
C {devices/lab_pin.sym} 2260 550 0 0 {name=l_M5_d lab=vss}
C {devices/lab_pin.sym} 2260 610 0 0 {name=l_M5_s lab=vss}
C {devices/lab_pin.sym} 2220 580 0 0 {name=l_M5_g lab=gp_temp}
C {devices/lab_pin.sym} 2260 580 0 0 {name=l_M5_b lab=vss}
T {W 35.5: falls about 22 fF a side from -40 to 105 C} 2280 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 580 0 0 {name=M6
L=0.5
W=35.5
nf=7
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
C {devices/lab_pin.sym} 2660 550 0 0 {name=l_M6_d lab=vss}
C {devices/lab_pin.sym} 2660 610 0 0 {name=l_M6_s lab=vss}
C {devices/lab_pin.sym} 2620 580 0 0 {name=l_M6_g lab=gn_temp}
C {devices/lab_pin.sym} 2660 580 0 0 {name=l_M6_b lab=vss}
T {matched to M5} 2680 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 740 0 0 {name=R5 L=6.57 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 710 0 0 {name=l_R5_t lab=gp_temp}
C {devices/lab_pin.sym} 2240 770 0 0 {name=l_R5_b lab=tap_temp}
C {devices/lab_pin.sym} 2220 740 0 0 {name=l_R5_s lab=vss}
T {7.5 k: no pole to meet, so low for noise} 2280 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2640 740 0 0 {name=R6 L=6.57 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 710 0 0 {name=l_R6_t lab=gn_temp}
C {devices/lab_pin.sym} 2640 770 0 0 {name=l_R6_b lab=tap_temp}
C {devices/lab_pin.sym} 2620 740 0 0 {name=l_R6_s lab=vss}
T {matched to R5} 2680 720 0 0 0.2 0.2 {}
T {STRING} 3100 300 0 0 0.3 0.3 {}
T {Taps at 0.605 and 0.127 of vbias. vbias is buffered, and the string's 90 uA is its only load.} 3100 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3140 420 0 0 {name=Rs1 L=24.52 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3140 390 0 0 {name=l_Rs1_t lab=vbias}
C {devices/lab_pin.sym} 3140 450 0 0 {name=l_Rs1_b lab=tap_low}
C {devices/lab_pin.sym} 3120 420 0 0 {name=l_Rs1_s lab=vss}
T {5.9 k: tap_low under 4 k Thevenin} 3180 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3140 580 0 0 {name=Rs2 L=29.93 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3140 550 0 0 {name=l_Rs2_t lab=tap_low}
C {devices/lab_pin.sym} 3140 610 0 0 {name=l_Rs2_b lab=tap_temp}
C {devices/lab_pin.sym} 3120 580 0 0 {name=l_Rs2_s lab=vss}
T {7.2 k} 3180 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3140 740 0 0 {name=Rs3 L=7.06 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3140 710 0 0 {name=l_Rs3_t lab=tap_temp}
C {devices/lab_pin.sym} 3140 770 0 0 {name=l_Rs3_b lab=vss}
C {devices/lab_pin.sym} 3120 740 0 0 {name=l_Rs3_s lab=vss}
T {1.9 k} 3180 720 0 0 0.2 0.2 {}
