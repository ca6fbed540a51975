v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -470 0 0 {name=p1 lab=VOUT sim_pinnumber=1}
C {devices/opin.sym} -700 -440 0 0 {name=p2 lab=FB sim_pinnumber=2}
C {devices/iopin.sym} -700 -410 0 0 {name=p3 lab=VSS sim_pinnumber=3}
C {devices/iopin.sym} -700 -380 0 0 {name=p4 lab=VIN sim_pinnumber=4}
C {devices/ipin.sym} -700 -350 0 0 {name=p5 lab=TRIM0 sim_pinnumber=5}
C {devices/ipin.sym} -700 -320 0 0 {name=p6 lab=TRIM1 sim_pinnumber=6}
C {devices/ipin.sym} -700 -290 0 0 {name=p7 lab=TRIM2 sim_pinnumber=7}
C {devices/ipin.sym} -700 -260 0 0 {name=p8 lab=TRIM3 sim_pinnumber=8}
T {mosilo_divider: feedback divider, noise bypass, 4-bit trim} -720 -780 0 0 0.5 0.5 {}
T {Resistor bodies sit on the VSS substrate so VIN ripple does not couple into FB} -720 800 0 0 0.3 0.3 {}
T {Both legs chain one 8 kohm unit (res_high_po_0p35, L 7.07 um) so heads and bodies track over corners and temperature} -720 830 0 0 0.3 0.3 {}
T {Trim code is two's complement; each unit of R2 moves VOUT by about 8 mV} -720 860 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -400 0 0 {name=R1[1:75]
L=7.07
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l1 sig_type=std_logic lab=VOUT,upper[1:74]}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l2 sig_type=std_logic lab=upper[1:74],FB}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {75 units give 600 kohm} 90 -410 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=C1 model=cap_mim_m3_1 W=49 L=49 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l4 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l5 sig_type=std_logic lab=VOUT}
T {49 um square keeps R1 Cbp below 3.8 us at ss} 90 -610 0 0 0.3 0.3 {}
T {bottom plate c1 on driven VOUT, top plate on FB} 90 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=R2[1:68]
L=7.07
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l6 sig_type=std_logic lab=FB,lower[1:67]}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l7 sig_type=std_logic lab=lower[1:67],bit2_top}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {68 units plus 7 trim units match R1} 90 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R2T2[1:4]
L=7.07
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l9 sig_type=std_logic lab=bit2_top,bit2_inner[1:3]}
C {devices/lab_pin.sym} 0 30 0 1 {name=l10 sig_type=std_logic lab=bit2_inner[1:3],bit1_top}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {4 units, bit 2 set gives +32 mV} 90 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MSWITCH2
W=10
L=0.15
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
C {devices/lab_pin.sym} 720 -30 0 1 {name=l12 sig_type=std_logic lab=bit2_top}
C {devices/lab_pin.sym} 720 30 0 1 {name=l13 sig_type=std_logic lab=bit1_top}
C {devices/lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 720 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {W 10 um keeps Ron near 100 ohm} 830 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=R2T1[1:2]
L=7.07
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l16 sig_type=std_logic lab=bit1_top,bit1_inner}
C {devices/lab_pin.sym} 0 230 0 1 {name=l17 sig_type=std_logic lab=bit1_inner,bit0_top}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {2 units, bit 1 set gives +16 mV} 90 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MSWITCH1
W=10
L=0.15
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
C {devices/lab_pin.sym} 720 170 0 1 {name=l19 sig_type=std_logic lab=bit1_top}
C {devices/lab_pin.sym} 720 230 0 1 {name=l20 sig_type=std_logic lab=bit0_top}
C {devices/lab_pin.sym} 680 200 0 0 {name=l21 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 720 200 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {same switch for every bit} 830 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=R2T0
L=7.07
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 370 0 1 {name=l23 sig_type=std_logic lab=bit0_top}
C {devices/lab_pin.sym} 0 430 0 1 {name=l24 sig_type=std_logic lab=bit3_top}
C {devices/lab_pin.sym} -20 400 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {1 unit per 8 mV step} 90 390 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MSWITCH0
W=10
L=0.15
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
C {devices/lab_pin.sym} 720 370 0 1 {name=l26 sig_type=std_logic lab=bit0_top}
C {devices/lab_pin.sym} 720 430 0 1 {name=l27 sig_type=std_logic lab=bit3_top}
C {devices/lab_pin.sym} 680 400 0 0 {name=l28 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 720 400 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {same switch for every bit} 830 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=R2T3[1:8]
L=7.07
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l30 sig_type=std_logic lab=bit3_top,bit3_inner[1:7]}
C {devices/lab_pin.sym} 0 630 0 1 {name=l31 sig_type=std_logic lab=bit3_inner[1:7],VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {8 units, sign bit set gives -64 mV} 90 590 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MSWITCH3
W=10
L=0.15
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
C {devices/lab_pin.sym} 720 570 0 1 {name=l33 sig_type=std_logic lab=bit3_top}
C {devices/lab_pin.sym} 720 630 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 600 0 0 {name=l35 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 720 600 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {same switch for every bit} 830 590 0 0 0.25 0.25 {}
T {Bits 0 to 2 short their segment when set, the sign bit opens its segment when set} 1100 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -150 0 0 {name=MPA0
W=1
L=0.5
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
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l37 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l38 sig_type=std_logic lab=trim0_inverted}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l39 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l40 sig_type=std_logic lab=VIN}
T {L 0.5 um cuts leakage at 110 C} 1230 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -50 0 0 {name=MNA0
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 1120 -80 0 1 {name=l41 sig_type=std_logic lab=trim0_inverted}
C {devices/lab_pin.sym} 1120 -20 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -50 0 0 {name=l43 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {static pin, minimum drive enough} 1230 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -150 0 0 {name=MPB0
W=1
L=0.5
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
C {devices/lab_pin.sym} 1720 -180 0 1 {name=l45 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1720 -120 0 1 {name=l46 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l47 sig_type=std_logic lab=trim0_inverted}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l48 sig_type=std_logic lab=VIN}
T {L 0.5 um cuts leakage at 110 C} 1830 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -50 0 0 {name=MNB0
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 1720 -80 0 1 {name=l49 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 1720 -20 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 -50 0 0 {name=l51 sig_type=std_logic lab=trim0_inverted}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {static pin, minimum drive enough} 1830 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 50 0 0 {name=MPA1
W=1
L=0.5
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
C {devices/lab_pin.sym} 1120 20 0 1 {name=l53 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1120 80 0 1 {name=l54 sig_type=std_logic lab=trim1_inverted}
C {devices/lab_pin.sym} 1080 50 0 0 {name=l55 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l56 sig_type=std_logic lab=VIN}
T {L 0.5 um cuts leakage at 110 C} 1230 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=MNA1
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 1120 120 0 1 {name=l57 sig_type=std_logic lab=trim1_inverted}
C {devices/lab_pin.sym} 1120 180 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l59 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {static pin, minimum drive enough} 1230 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 50 0 0 {name=MPB1
W=1
L=0.5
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
C {devices/lab_pin.sym} 1720 20 0 1 {name=l61 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1720 80 0 1 {name=l62 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 1680 50 0 0 {name=l63 sig_type=std_logic lab=trim1_inverted}
C {devices/lab_pin.sym} 1720 50 0 1 {name=l64 sig_type=std_logic lab=VIN}
T {L 0.5 um cuts leakage at 110 C} 1830 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=MNB1
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 1720 120 0 1 {name=l65 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l67 sig_type=std_logic lab=trim1_inverted}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {static pin, minimum drive enough} 1830 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 250 0 0 {name=MPA2
W=1
L=0.5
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
C {devices/lab_pin.sym} 1120 220 0 1 {name=l69 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l70 sig_type=std_logic lab=trim2_inverted}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l71 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l72 sig_type=std_logic lab=VIN}
T {L 0.5 um cuts leakage at 110 C} 1230 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 350 0 0 {name=MNA2
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 1120 320 0 1 {name=l73 sig_type=std_logic lab=trim2_inverted}
C {devices/lab_pin.sym} 1120 380 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l75 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {static pin, minimum drive enough} 1230 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 250 0 0 {name=MPB2
W=1
L=0.5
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
C {devices/lab_pin.sym} 1720 220 0 1 {name=l77 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1720 280 0 1 {name=l78 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l79 sig_type=std_logic lab=trim2_inverted}
C {devices/lab_pin.sym} 1720 250 0 1 {name=l80 sig_type=std_logic lab=VIN}
T {L 0.5 um cuts leakage at 110 C} 1830 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 350 0 0 {name=MNB2
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 1720 320 0 1 {name=l81 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 1720 380 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 350 0 0 {name=l83 sig_type=std_logic lab=trim2_inverted}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {static pin, minimum drive enough} 1830 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 450 0 0 {name=MPA3
W=1
L=0.5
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
C {devices/lab_pin.sym} 1120 420 0 1 {name=l85 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1120 480 0 1 {name=l86 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l87 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 1120 450 0 1 {name=l88 sig_type=std_logic lab=VIN}
T {L 0.5 um cuts leakage at 110 C} 1230 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 550 0 0 {name=MNA3
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 1120 520 0 1 {name=l89 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 1120 580 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 550 0 0 {name=l91 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 1120 550 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {static pin, minimum drive enough} 1230 540 0 0 0.25 0.25 {}
