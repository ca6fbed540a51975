v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mosilo_pass: PMOS pass device} -400 -400 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VIN sim_pinnumber=1}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=G sim_pinnumber=2}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=VOUT sim_pinnumber=3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MPASS
W=20
L=0.6
nf=4
mult=120
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l3 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l4 sig_type=std_logic lab=VOUT}
T {2.4 mm at L 0.6 um: 5 mA with 0.84 V of gate drive at sf, -10 C, 24 uA of leakage at VSG 0 and ff_hot} 60 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MDIODE
W=10
L=0.6
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l7 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=G}
T {a diode-connected 240th of the pass array adds a 240th of the load current to the follower's bias,
which lowers the follower's source-gate voltage at 5 mA and leaves X its headroom at sf, 1.62 V, -10 C} 60 -10 0 0 0.25 0.25 {}
