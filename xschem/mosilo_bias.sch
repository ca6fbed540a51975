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
T {Start-up with no memory of an earlier supply} 530 -580 0 0 0.3 0.3 {}
N 20 -480 420 -480 {lab=VIN}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l1 sig_type=std_logic lab=VIN}
N 20 300 420 300 {lab=VSS}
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
W=32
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
W=32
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
T {W/L 32/4 holds the core in weak inversion, so the current falls only as 1/R at high resistors} 440 -155 0 0 0.2 0.2 {}
N 420 -370 420 -260 {lab=VBN}
N 420 -260 420 -230 {lab=VBN}
N 380 -200 360 -200 {lab=VBN}
N 360 -200 360 -260 {lab=VBN}
N 360 -260 420 -260 {lab=VBN}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l8 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l9 sig_type=std_logic lab=VBN}
N 420 -170 420 300 {lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 -40 0 0 {name=R1
L=14.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -40 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 80 0 0 {name=R2
L=14.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 80 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 200 0 0 {name=R3
L=14.8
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
T {3 x L 14.8 sets 1 uA at tt} 60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MSTARTPULLUP1
W=0.42
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l1004 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l1005 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l1006 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l1007 sig_type=std_logic lab=startup_stack}
T {two 0.42/8 um in series pull the gate up with 0.1 to 1 uA} 860 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=MSTARTPULLUP2
W=0.42
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l1008 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l1009 sig_type=std_logic lab=startup_stack}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l1010 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l1011 sig_type=std_logic lab=startup_gate}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -250 0 0 {name=MSTARTSENSE
W=32
L=4
nf=1
mult=2
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l1012 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l1013 sig_type=std_logic lab=startup_gate}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l1014 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l1015 sig_type=std_logic lab=VSS}
T {two copies of M1 hold the gate low once the core runs} 1260 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MSTART
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l1016 sig_type=std_logic lab=startup_gate}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l1017 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l1018 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l1019 sig_type=std_logic lab=VSS}
T {pulls VBP down while VBN is low, after any supply dip} 1260 -410 0 0 0.25 0.25 {}
