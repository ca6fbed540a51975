v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -340 -320 0 0 {name=p3 lab=VBP}
C {devices/opin.sym} -340 -280 0 0 {name=p4 lab=VBN}
T {mosilo_bias, beta-multiplier bias with start-up} -400 -680 0 0 0.4 0.4 {}
T {Beta-multiplier core} -270 -580 0 0 0.3 0.3 {}
T {Start-up, off once running} 530 -580 0 0 0.3 0.3 {}
N 20 -480 420 -480 {lab=VIN}
N 420 -480 820 -480 {lab=VIN}
N 820 -480 1220 -480 {lab=VIN}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l1 sig_type=std_logic lab=VIN}
N 20 300 420 300 {lab=VSS}
N 420 300 1000 300 {lab=VSS}
N 1000 300 1220 300 {lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M3
W=4
L=4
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
N 20 -400 40 -400 {lab=VIN}
C {devices/lab_pin.sym} 40 -400 0 1 {name=l3 sig_type=std_logic lab=VIN}
T {W/L 4/4 unit of every VBP mirror} 40 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M4
W=4
L=4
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
N 420 -400 440 -400 {lab=VIN}
C {devices/lab_pin.sym} 440 -400 0 1 {name=l4 sig_type=std_logic lab=VIN}
T {unit copy feeds the VBN diode} 440 -355 0 0 0.2 0.2 {}
N 20 -430 20 -480 {lab=VIN}
N 420 -430 420 -480 {lab=VIN}
N -20 -400 -40 -400 {lab=VBP}
N -40 -400 -40 -340 {lab=VBP}
N -40 -340 20 -340 {lab=VBP}
N 20 -370 20 -340 {lab=VBP}
N 20 -340 20 -230 {lab=VBP}
N 20 -340 360 -340 {lab=VBP}
N 360 -340 360 -400 {lab=VBP}
N 360 -400 380 -400 {lab=VBP}
C {devices/lab_pin.sym} 20 -340 0 1 {name=l5 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2
W=2
L=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 -200 40 -200 {lab=VSS}
C {devices/lab_pin.sym} 40 -200 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {mult 4 sets the beta ratio} 40 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M1
W=2
L=4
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
N 420 -200 440 -200 {lab=VSS}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {W/L 2/4 unit of every VBN mirror} 440 -155 0 0 0.2 0.2 {}
N 420 -370 420 -260 {lab=VBN}
N 420 -260 420 -230 {lab=VBN}
N 380 -200 360 -200 {lab=VBN}
N 360 -200 360 -260 {lab=VBN}
N 360 -260 420 -260 {lab=VBN}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l8 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l9 sig_type=std_logic lab=VBN}
N 420 -170 420 300 {lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 -40 0 0 {name=R1
L=21.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -40 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 80 0 0 {name=R2
L=21.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 80 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 200 0 0 {name=R3
L=21.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 20 -170 20 -70 {lab=degeneration_1}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l13 sig_type=std_logic lab=degeneration_1}
N 20 -10 20 50 {lab=degeneration_2}
C {devices/lab_pin.sym} 20 50 0 1 {name=l14 sig_type=std_logic lab=degeneration_2}
N 20 110 20 170 {lab=degeneration_3}
C {devices/lab_pin.sym} 20 170 0 1 {name=l15 sig_type=std_logic lab=degeneration_3}
N 20 230 20 300 {lab=VSS}
T {3 x L 21.2 sets 1 uA at tt} 60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M5
W=1
L=2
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
N 820 -400 840 -400 {lab=VIN}
C {devices/lab_pin.sym} 840 -400 0 1 {name=l16 sig_type=std_logic lab=VIN}
T {W/L 1/2 kicks VBN while gate low} 840 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M6
W=4
L=4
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
N 1220 -400 1240 -400 {lab=VIN}
C {devices/lab_pin.sym} 1240 -400 0 1 {name=l17 sig_type=std_logic lab=VIN}
T {unit copy lifts gate once running} 1240 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M7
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
model=nfet_01v8
spiceprefix=X
}
N 1220 -200 1240 -200 {lab=VSS}
C {devices/lab_pin.sym} 1240 -200 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {off leakage holds gate low at DC} 1240 -155 0 0 0.2 0.2 {}
N 820 -430 820 -480 {lab=VIN}
N 1220 -430 1220 -480 {lab=VIN}
N 820 -370 820 -260 {lab=VBN}
N 820 -260 420 -260 {lab=VBN}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l19 sig_type=std_logic lab=startup_gate}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l20 sig_type=std_logic lab=VBP}
N 1220 -370 1220 -300 {lab=startup_gate}
N 1220 -300 1220 -230 {lab=startup_gate}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l21 sig_type=std_logic lab=startup_gate}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 1220 -170 1220 300 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -40 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -70 0 1 {name=l23 sig_type=std_logic lab=startup_gate}
N 1000 -10 1000 300 {lab=VSS}
T {keeps gate low during the ramp} 1040 5 0 0 0.2 0.2 {}
