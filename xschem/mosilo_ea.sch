v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mosilo_ea: three-stage error amplifier with RC network} -700 -1000 0 0 0.5 0.5 {}
T {Stage 1 is an lvt PMOS pair into a degenerated NMOS mirror. Stage 2 does not invert: M6 drives the PMOS mirror M5/M7 into X,
and M8 sinks at X with its gate fed by RF from VBNA and by CF from the mirror's diode node Z, so it pushes when M7 pulls.
Cm1 (VOUT to Y) and Cm2 (VOUT to X) close the nested Miller loops. The PMOS follower drives the pass gate G.
The tail and M8 follow the load: MSENSE copies the pass current into the local lines VBNA and VBPA.} -700 -950 0 0 0.3 0.3 {}
C {devices/iopin.sym} -700 -780 0 0 {name=p1 lab=VIN sim_pinnumber=1}
C {devices/iopin.sym} -700 -750 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -700 -720 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {devices/ipin.sym} -700 -690 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {devices/opin.sym} -700 -660 0 0 {name=p5 lab=G sim_pinnumber=5}
C {devices/iopin.sym} -700 -630 0 0 {name=p6 lab=VOUT sim_pinnumber=7}
C {devices/ipin.sym} -700 -600 0 0 {name=p7 lab=VBP sim_pinnumber=8}
C {devices/ipin.sym} -700 -570 0 0 {name=p8 lab=PASS_GATE sim_pinnumber=6}

T {stage 1} -400 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -560 0 0 {name=MTAIL
W=8
L=4
nf=1
mult=8
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -220 -560 0 0 {name=l1 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} -180 -590 0 1 {name=l2 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -180 -560 0 1 {name=l3 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -180 -530 0 1 {name=l4 sig_type=std_logic lab=TAIL}
T {8 units of VBPA: 3 uA with no load, 21 uA at 5 mA; W 8 keeps it saturated at sf, 1.62 V, -10 C} -130 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -420 0 0 {name=M1
W=80
L=1.25
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -320 -420 0 0 {name=l5 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -280 -450 0 1 {name=l6 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -280 -420 0 1 {name=l7 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -280 -390 0 1 {name=l8 sig_type=std_logic lab=DIODE1}
T {W*L 100 um^2 for offset and supply rejection; W/L 64 lifts gm/Id at 5 mA for noise, not the no-load gm; lvt for headroom at ss_cold} -420 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -420 0 0 {name=M2
W=80
L=1.25
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -120 -420 0 0 {name=l9 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -80 -450 0 1 {name=l10 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -80 -420 0 1 {name=l11 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -80 -390 0 1 {name=l12 sig_type=std_logic lab=Y}
T {L 1.25 um: shorter costs line regulation at sf, 1.62 V, -10 C through length modulation; the n-well on VIN lifts the tail by the body effect} -60 -430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -280 0 0 {name=M3
W=18
L=3
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -320 -280 0 0 {name=l13 sig_type=std_logic lab=DIODE1}
C {devices/lab_pin.sym} -280 -310 0 1 {name=l14 sig_type=std_logic lab=DIODE1}
C {devices/lab_pin.sym} -280 -280 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 -250 0 1 {name=l16 sig_type=std_logic lab=SOURCE3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -280 0 0 {name=M4
W=18
L=3
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -120 -280 0 0 {name=l17 sig_type=std_logic lab=DIODE1}
C {devices/lab_pin.sym} -80 -310 0 1 {name=l18 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -80 -280 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 -250 0 1 {name=l20 sig_type=std_logic lab=SOURCE4}
T {lvt, L 3 um: the mirror's pole stays clear of the loop, and the tail 0.45 V above the diode node at fs, 1.98 V, 110 C} -60 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -280 -160 0 0 {name=R3
L=6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -280 -190 0 1 {name=l21 sig_type=std_logic lab=SOURCE3}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -300 -160 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -80 -160 0 0 {name=R4
L=6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 -190 0 1 {name=l24 sig_type=std_logic lab=SOURCE4}
C {devices/lab_pin.sym} -80 -130 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -100 -160 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {about 6.6 kohm trims the mirror noise and keeps the RC network's drop at tt} -60 -170 0 0 0.25 0.25 {}

T {stage 2} 300 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -560 0 1 {name=M5
W=4
L=2
nf=1
mult=2
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l27 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 380 -590 0 0 {name=l28 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 380 -560 0 0 {name=l29 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 380 -530 0 0 {name=l30 sig_type=std_logic lab=Z}
T {lvt, W 8 keeps Z above M6's saturation at 7 uA and ss_cold; two units of 4 um, as drawn} 220 -610 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -560 0 0 {name=M7
W=4
L=2
nf=1
mult=2
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l31 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 620 -590 0 1 {name=l32 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 620 -560 0 1 {name=l33 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l34 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -280 0 0 {name=M6
W=13.5
L=3
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 340 -280 0 0 {name=l35 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 380 -310 0 1 {name=l36 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 380 -280 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -250 0 1 {name=l38 sig_type=std_logic lab=SOURCE6}
T {with R6 a 3/4 copy of M3, so Y sits at the diode voltage at any bias} 220 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -280 0 0 {name=M8
W=2
L=4
nf=1
mult=3
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 580 -280 0 0 {name=l39 sig_type=std_logic lab=GATE8}
C {devices/lab_pin.sym} 620 -310 0 1 {name=l40 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {1.5 times the VBNA diode current: 1.2 uA with no load, 8 uA at 5 mA} 660 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 -120 0 0 {name=RF
L=550
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -150 0 1 {name=l43 sig_type=std_logic lab=VBNA}
C {devices/lab_pin.sym} 480 -90 0 1 {name=l44 sig_type=std_logic lab=GATE8}
C {devices/lab_pin.sym} 460 -120 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {about 570 kohm with CF and the gate puts the corner near 130 kHz} 520 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -120 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -150 0 1 {name=l46 sig_type=std_logic lab=GATE8}
C {devices/lab_pin.sym} 680 -90 0 1 {name=l47 sig_type=std_logic lab=Z}
T {1.8 pF; bottom plate on the low-impedance node Z} 720 -130 0 0 0.25 0.25 {}

T {stage 3 and compensation} 1000 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -560 0 0 {name=MFOLLOWSOURCE
W=4
L=4
nf=1
mult=16
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 -560 0 0 {name=l48 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1120 -590 0 1 {name=l49 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1120 -560 0 1 {name=l50 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l51 sig_type=std_logic lab=G}
T {16 uA sets the follower pole at light load; the pass cell adds a 120th of the load current} 1160 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -380 0 0 {name=M9
W=600
L=1
nf=10
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1080 -380 0 0 {name=l52 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1120 -410 0 1 {name=l53 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l54 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {own n-well at its source; L 1 um keeps its leakage low at fs and 110 C, W 600 um fits the stack at sf and -10 C} 1160 -390 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=CM1 model=cap_mim_m3_1 W=67 L=67 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l56 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l57 sig_type=std_logic lab=VOUT}
T {9 pF grows with the pair's gm at 5 mA: unity gain near 2.4 MHz at 5 mA and 0.35 MHz with no load at tt} 1040 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -200 0 0 {name=CM2 model=cap_mim_m3_1 W=46 L=46 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l58 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l59 sig_type=std_logic lab=VOUT}
T {4.2 pF for the inner loop's margin at 0.1 mA} 1340 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -200 0 0 {name=RLOAD
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -230 0 1 {name=l60 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1600 -170 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {about 25 uA: the pass device's gm with no load stays above what nested Miller needs} 1640 -210 0 0 0.25 0.25 {}

T {load-following bias} 1700 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 80 0 0 {name=MSENSE
W=4
L=0.6
nf=1
mult=4
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1680 80 0 0 {name=l82 sig_type=std_logic lab=PASS_GATE}
C {devices/lab_pin.sym} 1720 50 0 1 {name=l83 sig_type=std_logic lab=SENSESOURCE}
C {devices/lab_pin.sym} 1720 80 0 1 {name=l84 sig_type=std_logic lab=SENSESOURCE}
C {devices/lab_pin.sym} 1720 110 0 1 {name=l85 sig_type=std_logic lab=VBNA}
T {16 um, a 150th of the pass device; its gate is the pass gate, so the loop bench opens this loop too} 1760 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 220 0 0 {name=MCOPYP
W=0.5
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1680 220 0 0 {name=l86 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1720 190 0 1 {name=l87 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1720 220 0 1 {name=l88 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1720 250 0 1 {name=l89 sig_type=std_logic lab=VBNA}
T {an eighth of a unit: low no-load bias keeps nested Miller stable; 0.5/4 um, since the 1/8 um bin has a negative Pclm at ss} 1760 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 80 0 0 {name=MLOCALN
W=2
L=4
nf=1
mult=2
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1880 80 0 0 {name=l90 sig_type=std_logic lab=VBNA}
C {devices/lab_pin.sym} 1920 50 0 1 {name=l91 sig_type=std_logic lab=VBNA}
C {devices/lab_pin.sym} 1920 80 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 110 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {VBNA diode, two units} 1960 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 220 0 0 {name=MCOPYN
W=2
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1880 220 0 0 {name=l94 sig_type=std_logic lab=VBNA}
C {devices/lab_pin.sym} 1920 190 0 1 {name=l95 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 1920 220 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 250 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {half the VBNA current into VBPA} 1960 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 80 0 0 {name=MLOCALP
W=8
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2080 80 0 0 {name=l98 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 2120 50 0 1 {name=l99 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2120 80 0 1 {name=l100 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2120 110 0 1 {name=l101 sig_type=std_logic lab=VBPA}
T {VBPA diode, one unit} 2160 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 80 0 0 {name=R6
L=8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 50 0 1 {name=l102 sig_type=std_logic lab=SOURCE6}
C {devices/lab_pin.sym} 2300 110 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2280 80 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {R3 scaled by 18/13.5} 2340 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 220 0 0 {name=MLIMIT
W=4
L=4
nf=1
mult=5
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2280 220 0 0 {name=l105 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2320 190 0 1 {name=l106 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2320 220 0 1 {name=l107 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2320 250 0 1 {name=l108 sig_type=std_logic lab=SENSESOURCE}
T {caps the sense current near 5 uA, so a saturated pass device cannot run the bias away} 2360 210 0 0 0.25 0.25 {}
T {current limit} 2600 -640 0 0 0.4 0.4 {}
T {A 2400th of the pass device compares its current with MLIMITREF at LIMIT. Above 9 to 18 mA with VOUT shorted,
LIMIT falls and MCLAMP lifts X, so G rises. MCLAMPSOURCE caps the clamp at the bias current, so a bias that is
still starting cannot hold the pass device off. When a short releases, the limit current charges 22 pF in
nanoseconds; CRELEASE then kicks MRELEASE on, which takes that current for some tens of nanoseconds until the
loop has turned the pass device down. A start-up ramp lifts RELEASE_GATE by millivolts only.} 2600 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -440 0 0 {name=MLIMITSENSE
W=1
L=0.6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2680 -440 0 0 {name=l1004 sig_type=std_logic lab=PASS_GATE}
C {devices/lab_pin.sym} 2720 -470 0 1 {name=l1005 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2720 -440 0 1 {name=l1006 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2720 -410 0 1 {name=l1007 sig_type=std_logic lab=LIMSENSE}
T {a 2400th of the pass device} 2760 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -300 0 0 {name=MLIMITDIODE
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l1008 sig_type=std_logic lab=LIMSENSE}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l1009 sig_type=std_logic lab=LIMSENSE}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=l1010 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l1011 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -300 0 0 {name=MLIMITMIRROR
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l1012 sig_type=std_logic lab=LIMSENSE}
C {devices/lab_pin.sym} 3020 -330 0 1 {name=l1013 sig_type=std_logic lab=LIMIT}
C {devices/lab_pin.sym} 3020 -300 0 1 {name=l1014 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 -270 0 1 {name=l1015 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -560 0 0 {name=MCLAMPSOURCE
W=4
L=4
nf=1
mult=16
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3280 -560 0 0 {name=l1024 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 3320 -590 0 1 {name=l1025 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3320 -560 0 1 {name=l1026 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3320 -530 0 1 {name=l1027 sig_type=std_logic lab=CLAMPSOURCE}
T {16 units of VBP cap the clamp current} 3360 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -440 0 0 {name=MCLAMP
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3280 -440 0 0 {name=l1028 sig_type=std_logic lab=LIMIT}
C {devices/lab_pin.sym} 3320 -470 0 1 {name=l1029 sig_type=std_logic lab=CLAMPSOURCE}
C {devices/lab_pin.sym} 3320 -440 0 1 {name=l1030 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3320 -410 0 1 {name=l1031 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -460 0 0 {name=MLIMITREF
W=4
L=4
nf=1
mult=5
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2980 -460 0 0 {name=l1004 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 3020 -490 0 1 {name=l1005 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3020 -460 0 1 {name=l1006 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3020 -430 0 1 {name=l1007 sig_type=std_logic lab=LIMIT}
T {5 units of VBP: 5 uA at tt sets the limit} 3060 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -300 0 0 {name=MRELEASE
W=60
L=0.15
nf=4
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l1008 sig_type=std_logic lab=RELEASE_GATE}
C {devices/lab_pin.sym} 3620 -330 0 1 {name=l1009 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 3620 -300 0 1 {name=l1010 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 -270 0 1 {name=l1011 sig_type=std_logic lab=VSS}
T {60 um sinks the limit current after a short releases} 3660 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -460 0 0 {name=CRELEASE model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -490 0 1 {name=l2001 sig_type=std_logic lab=RELEASE_GATE}
C {devices/lab_pin.sym} 3600 -430 0 1 {name=l2002 sig_type=std_logic lab=VOUT}
T {0.5 pF couples a fast rise of VOUT onto RELEASE_GATE; bottom plate on VOUT} 3640 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3900 -300 0 0 {name=RRELEASE
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3900 -330 0 1 {name=l1012 sig_type=std_logic lab=RELEASE_GATE}
C {devices/lab_pin.sym} 3900 -270 0 1 {name=l1013 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3880 -300 0 0 {name=l1014 sig_type=std_logic lab=VSS}
T {about 370 kohm holds the gate at VSS, 190 ns with CRELEASE} 3940 -310 0 0 0.25 0.25 {}
T {gate pull-up at the top of X} 1000 500 0 0 0.4 0.4 {}
T {MTOPSENSE copies half of M5's current and MTOPREF 1.33 times half of M8's, so TOPERR rises only when M7 has left
saturation with X at its top, and only through MTOPSWITCH. CTOP integrates the difference, MTOPCLAMP1/2 stop its wind-up,
and MTOPDRIVE (capped by MTOPLIMIT) feeds MPULLUPDIODE, whose mirror MPULLUP lifts G toward VIN against M9's leakage.} 1000 530 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 660 0 0 {name=MTOPSENSE
W=4
L=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1080 660 0 0 {name=l3001 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l3002 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1120 660 0 1 {name=l3003 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1120 690 0 1 {name=l3004 sig_type=std_logic lab=TOPSWITCH}
T {one of M5's two units: half its current, half the load on Z} 1160 650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MTOPREF
W=2
L=4
nf=1
mult=2
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l3005 sig_type=std_logic lab=VBNA}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l3006 sig_type=std_logic lab=TOPERR}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l3007 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l3008 sig_type=std_logic lab=VSS}
T {two VBNA units: 1.33 times M8 against the half copy} 1160 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 940 0 0 {name=CTOP model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 910 0 1 {name=l3009 sig_type=std_logic lab=TOPERR}
C {devices/lab_pin.sym} 1100 970 0 1 {name=l3010 sig_type=std_logic lab=VSS}
T {2.9 pF: slow against the loop, so it sets a bias only} 1140 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 660 0 0 {name=MTOPCLAMP1
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
T {minimum units: only their threshold matters} 1460 650 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1380 660 0 0 {name=l3011 sig_type=std_logic lab=TOPERR}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l3012 sig_type=std_logic lab=TOPERR}
C {devices/lab_pin.sym} 1420 660 0 1 {name=l3013 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l3014 sig_type=std_logic lab=TOPCLAMP}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MTOPCLAMP2
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l3015 sig_type=std_logic lab=TOPCLAMP}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l3016 sig_type=std_logic lab=TOPCLAMP}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l3017 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l3018 sig_type=std_logic lab=VSS}
T {two diodes hold TOPERR near its working range} 1460 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 660 0 0 {name=MTOPDRIVE
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
T {its current, set by MTOPLIMIT, sets the pull-up} 1760 650 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1680 660 0 0 {name=l3019 sig_type=std_logic lab=TOPERR}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l3020 sig_type=std_logic lab=PULLUP}
C {devices/lab_pin.sym} 1720 660 0 1 {name=l3021 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 690 0 1 {name=l3022 sig_type=std_logic lab=TOPLIMIT}
C {sky130_fd_pr/nfet_01v8.sym} 1700 800 0 0 {name=MTOPLIMIT
W=2
L=4
nf=1
mult=6
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l3023 sig_type=std_logic lab=VBNA}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l3024 sig_type=std_logic lab=TOPLIMIT}
C {devices/lab_pin.sym} 1720 800 0 1 {name=l3025 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l3026 sig_type=std_logic lab=VSS}
T {caps the drive at three VBNA currents} 1760 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 660 0 0 {name=MPULLUPDIODE
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
T {the pull-up unit; L 0.35 keeps PULLUP fast} 2060 650 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1980 660 0 0 {name=l3027 sig_type=std_logic lab=PULLUP}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l3028 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2020 660 0 1 {name=l3029 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2020 690 0 1 {name=l3030 sig_type=std_logic lab=PULLUP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 800 0 0 {name=MPULLUP
W=2
L=0.35
nf=1
mult=80
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l3031 sig_type=std_logic lab=PULLUP}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l3032 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l3033 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l3034 sig_type=std_logic lab=G}
T {80 copies: G within 10 mV of VIN with the follower still conducting} 2060 790 0 0 0.25 0.25 {}
T {top of X} 3200 470 0 0 0.4 0.4 {}
T {MXTOP, a copy of MXTOPDIODE with its source on X, holds XTOP high while X is within about 0.18 V of VIN (0.13 V
at 27 C). Right after a load release M5 surges while X is still far below its top, so MTOPSWITCH keeps the detector
off then. MPULLUPRESET takes PULLUP back to VIN within a microsecond once the detector's drive falls below it.} 3200 510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 660 0 0 {name=MXTOPBIAS
W=2
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3280 660 0 0 {name=l4001 sig_type=std_logic lab=VBNA}
C {devices/lab_pin.sym} 3320 630 0 1 {name=l4002 sig_type=std_logic lab=XTOPBIAS}
C {devices/lab_pin.sym} 3320 660 0 1 {name=l4003 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3320 690 0 1 {name=l4004 sig_type=std_logic lab=VSS}
T {one VBNA unit biases the lvt diode} 3360 650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 800 0 0 {name=MXTOPDIODE
W=1
L=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3280 800 0 0 {name=l4005 sig_type=std_logic lab=XTOPBIAS}
C {devices/lab_pin.sym} 3320 770 0 1 {name=l4006 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3320 800 0 1 {name=l4007 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3320 830 0 1 {name=l4008 sig_type=std_logic lab=XTOPBIAS}
T {diode at VIN that MXTOP copies} 3360 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 660 0 0 {name=MXTOP
W=2
L=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3880 660 0 0 {name=l4009 sig_type=std_logic lab=XTOPBIAS}
C {devices/lab_pin.sym} 3920 630 0 1 {name=l4010 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 3920 660 0 1 {name=l4011 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3920 690 0 1 {name=l4012 sig_type=std_logic lab=XTOP}
T {source on X: twice the diode at X = VIN, and far less once X falls below VIN} 3960 650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 800 0 0 {name=MXTOPPULL
W=0.42
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3880 800 0 0 {name=l4013 sig_type=std_logic lab=VBNA}
C {devices/lab_pin.sym} 3920 770 0 1 {name=l4014 sig_type=std_logic lab=XTOP}
C {devices/lab_pin.sym} 3920 800 0 1 {name=l4015 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3920 830 0 1 {name=l4016 sig_type=std_logic lab=VSS}
T {0.42/8 um, a small part of a VBNA unit: XTOP falls once X is 0.18 V below VIN at 110 C} 3960 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 940 0 0 {name=MTOPSWITCH
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3880 940 0 0 {name=l4017 sig_type=std_logic lab=XTOP}
C {devices/lab_pin.sym} 3920 910 0 1 {name=l4018 sig_type=std_logic lab=TOPSWITCH}
C {devices/lab_pin.sym} 3920 940 0 1 {name=l4019 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3920 970 0 1 {name=l4020 sig_type=std_logic lab=TOPERR}
T {minimum unit; XTOP at VSS opens the detector} 3960 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 940 0 0 {name=MPULLUPRESET
W=4
L=4
nf=1
mult=2
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3280 940 0 0 {name=l4021 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 3320 910 0 1 {name=l4022 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3320 940 0 1 {name=l4023 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3320 970 0 1 {name=l4024 sig_type=std_logic lab=PULLUP}
T {two VBP units, 2 uA at tt: PULLUP back at VIN within a microsecond, and a defined DC level} 3360 930 0 0 0.25 0.25 {}
T {leakage sink} 1000 1100 0 0 0.4 0.4 {}
T {MGATECOPY (gate on the pass gate) and MREPLICA (gate at VIN) are copies of the pass unit at the same drain
voltage, so their ratio is the pass device's own current over its leakage at VSG 0. SINKGATE rises while six copies
carry less than seven replicas, so MLEAKSINK takes from VOUT whatever keeps the pass gate about 10 mV below VIN:
the pass current settles near 7/6 of its leakage, with or without the minimum load. MNLEAK, an NMOS held off,
adds a leakage that is large only at ff and 110 C, where the no-load loop needs more pass current.} 1000 1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1300 0 0 {name=MGATECOPY
W=0.5
L=0.6
nf=1
mult=6
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l3035 sig_type=std_logic lab=PASS_GATE}
C {devices/lab_pin.sym} 1120 1270 0 1 {name=l3036 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1120 1300 0 1 {name=l3037 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1120 1330 0 1 {name=l3038 sig_type=std_logic lab=COPY}
T {six units; its gate is the pass gate, so the loop bench opens this loop too} 1160 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1440 0 0 {name=MCOPYDIODE
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
T {L 2 for matching} 1160 1430 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1080 1440 0 0 {name=l3039 sig_type=std_logic lab=COPY}
C {devices/lab_pin.sym} 1120 1410 0 1 {name=l3040 sig_type=std_logic lab=COPY}
C {devices/lab_pin.sym} 1120 1440 0 1 {name=l3041 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 1470 0 1 {name=l3042 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1580 0 0 {name=MCOPYMIRROR
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 1580 0 0 {name=l3043 sig_type=std_logic lab=COPY}
C {devices/lab_pin.sym} 1120 1550 0 1 {name=l3044 sig_type=std_logic lab=SINKGATE}
C {devices/lab_pin.sym} 1120 1580 0 1 {name=l3045 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 1610 0 1 {name=l3046 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1300 0 0 {name=MREPLICA
W=0.5
L=0.6
nf=1
mult=7
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l3047 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l3048 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=l3049 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l3050 sig_type=std_logic lab=LEAK}
T {seven units held off} 1460 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1440 0 0 {name=MLEAKDIODE
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
T {L 2 for matching} 1460 1430 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1380 1440 0 0 {name=l3051 sig_type=std_logic lab=LEAK}
C {devices/lab_pin.sym} 1420 1410 0 1 {name=l3052 sig_type=std_logic lab=LEAK}
C {devices/lab_pin.sym} 1420 1440 0 1 {name=l3053 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l3054 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1580 0 0 {name=MLEAKMIRROR
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1380 1580 0 0 {name=l3055 sig_type=std_logic lab=LEAK}
C {devices/lab_pin.sym} 1420 1550 0 1 {name=l3056 sig_type=std_logic lab=LEAKP}
C {devices/lab_pin.sym} 1420 1580 0 1 {name=l3057 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1610 0 1 {name=l3058 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1300 0 0 {name=MLEAKPDIODE
W=1
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
T {turns the replica current onto SINKGATE} 1760 1290 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1680 1300 0 0 {name=l3059 sig_type=std_logic lab=LEAKP}
C {devices/lab_pin.sym} 1720 1270 0 1 {name=l3060 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1720 1300 0 1 {name=l3061 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1720 1330 0 1 {name=l3062 sig_type=std_logic lab=LEAKP}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1440 0 0 {name=MLEAKPMIRROR
W=1
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1680 1440 0 0 {name=l3063 sig_type=std_logic lab=LEAKP}
C {devices/lab_pin.sym} 1720 1410 0 1 {name=l3064 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1720 1440 0 1 {name=l3065 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1720 1470 0 1 {name=l3066 sig_type=std_logic lab=SINKGATE}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1580 0 0 {name=MNLEAK
W=10
L=0.15
nf=1
mult=10
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1680 1580 0 0 {name=l3067 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 1550 0 1 {name=l3068 sig_type=std_logic lab=LEAKP}
C {devices/lab_pin.sym} 1720 1580 0 1 {name=l3069 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 1610 0 1 {name=l3070 sig_type=std_logic lab=VSS}
T {ten units of 10 um held off: about 40 uA more pass current with no load at ff, 110 C} 1760 1570 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1300 0 0 {name=CSINK model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1270 0 1 {name=l3071 sig_type=std_logic lab=SINKGATE}
C {devices/lab_pin.sym} 2000 1330 0 1 {name=l3072 sig_type=std_logic lab=VSS}
T {0.29 pF keeps the sink's servo ahead of the no-load step's slow tail} 2040 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1440 0 0 {name=MLEAKSINK
W=2
L=1
nf=1
mult=4
model=nfet_01v8
spiceprefix=X}
T {four 2/1 units: about 100 uA with RSINK} 2060 1430 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1980 1440 0 0 {name=l3073 sig_type=std_logic lab=SINKGATE}
C {devices/lab_pin.sym} 2020 1410 0 1 {name=l3074 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 2020 1440 0 1 {name=l3075 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l3076 sig_type=std_logic lab=SINKSOURCE}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1580 0 0 {name=RSINK
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 1550 0 1 {name=l3077 sig_type=std_logic lab=SINKSOURCE}
C {devices/lab_pin.sym} 2000 1610 0 1 {name=l3078 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 1580 0 0 {name=l3079 sig_type=std_logic lab=VSS}
T {about 4 kohm caps the sink near 100 uA} 2040 1570 0 0 0.25 0.25 {}
T {sense leakage} 2300 1100 0 0 0.4 0.4 {}
T {MSENSEREP, a copy of MSENSE held off, takes MSENSE's leakage out of VBNA, so the load-following bias
does not rise with no load at hot, fast corners.} 2300 1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1300 0 0 {name=MSENSEREP
W=4
L=0.6
nf=1
mult=4
model=pfet_01v8_lvt
spiceprefix=X}
T {MSENSE's units} 2460 1290 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l3080 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2420 1270 0 1 {name=l3081 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2420 1300 0 1 {name=l3082 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2420 1330 0 1 {name=l3083 sig_type=std_logic lab=SENSEREP}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1440 0 0 {name=MSENSEREPDIODE
W=2
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
T {MLOCALN's units} 2460 1430 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 2380 1440 0 0 {name=l3084 sig_type=std_logic lab=SENSEREP}
C {devices/lab_pin.sym} 2420 1410 0 1 {name=l3085 sig_type=std_logic lab=SENSEREP}
C {devices/lab_pin.sym} 2420 1440 0 1 {name=l3086 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l3087 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1580 0 0 {name=MSENSEREPSINK
W=2
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2380 1580 0 0 {name=l3088 sig_type=std_logic lab=SENSEREP}
C {devices/lab_pin.sym} 2420 1550 0 1 {name=l3089 sig_type=std_logic lab=VBNA}
C {devices/lab_pin.sym} 2420 1580 0 1 {name=l3090 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 1610 0 1 {name=l3091 sig_type=std_logic lab=VSS}
T {sink servo} 3500 1100 0 0 0.4 0.4 {}
T {The ratio's mismatch (about 25% sigma) can leave the sink's target below the leakage. MSERVOPULL passes current
only while the gate pull-up is on, and MSERVOSENSE compares M5's current with MSERVOREF: while X sits deep at its top
(M5 several times M8) CSERVO charges and MSERVOLEAK adds to the replica's current at LEAKP, which raises the target
until X comes off that depth. At nanoamps it moves the target a few percent a microsecond, far below the loop.} 3500 1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 1300 0 0 {name=MSERVOPULL
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3580 1300 0 0 {name=l4025 sig_type=std_logic lab=PULLUP}
C {devices/lab_pin.sym} 3620 1270 0 1 {name=l4026 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3620 1300 0 1 {name=l4027 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3620 1330 0 1 {name=l4028 sig_type=std_logic lab=SERVOMID}
T {one pull-up unit: the servo counts only while the pull-up conducts} 3660 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 1440 0 0 {name=MSERVOSENSE
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3580 1440 0 0 {name=l4029 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 3620 1410 0 1 {name=l4030 sig_type=std_logic lab=SERVOMID}
C {devices/lab_pin.sym} 3620 1440 0 1 {name=l4031 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3620 1470 0 1 {name=l4032 sig_type=std_logic lab=SERVOGATE}
T {a copy of M5 at nanoamps: keeps the servo slow} 3660 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1300 0 0 {name=MSERVOREF
W=0.42
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4180 1300 0 0 {name=l4033 sig_type=std_logic lab=VBNA}
C {devices/lab_pin.sym} 4220 1270 0 1 {name=l4034 sig_type=std_logic lab=SERVOGATE}
C {devices/lab_pin.sym} 4220 1300 0 1 {name=l4035 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4220 1330 0 1 {name=l4036 sig_type=std_logic lab=SERVOREFMID}
T {two in series: the servo acts once M5 is several times M8} 4260 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1440 0 0 {name=MSERVOREFLOW
W=0.42
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4180 1440 0 0 {name=l4037 sig_type=std_logic lab=VBNA}
C {devices/lab_pin.sym} 4220 1410 0 1 {name=l4038 sig_type=std_logic lab=SERVOREFMID}
C {devices/lab_pin.sym} 4220 1440 0 1 {name=l4039 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4220 1470 0 1 {name=l4040 sig_type=std_logic lab=VSS}
T {L 8 per device; one 0.42/20 um NMOS fails the ss operating point} 4260 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 1580 0 0 {name=CSERVO model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 1550 0 1 {name=l4041 sig_type=std_logic lab=SERVOGATE}
C {devices/lab_pin.sym} 4200 1610 0 1 {name=l4042 sig_type=std_logic lab=VSS}
T {7.2 pF with nanoamps: the target moves a few percent a microsecond} 4240 1570 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1580 0 0 {name=MSERVOLEAK
W=0.42
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3580 1580 0 0 {name=l4043 sig_type=std_logic lab=SERVOGATE}
C {devices/lab_pin.sym} 3620 1550 0 1 {name=l4044 sig_type=std_logic lab=LEAKP}
C {devices/lab_pin.sym} 3620 1580 0 1 {name=l4045 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 1610 0 1 {name=l4046 sig_type=std_logic lab=VSS}
T {adds up to about 0.1 uA at LEAKP, a sink target of about 80 uA} 3660 1570 0 0 0.25 0.25 {}
