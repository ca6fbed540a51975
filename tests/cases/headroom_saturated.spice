* Headroom stand-in: probed nets at known voltages, level-1 copies of the kit devices
* Known answer: m8_headroom_mv +300 (X at 0.55 V less a vdsat of 0.65 - 0.40 V) and
* tail_headroom_mv +150 (0.50 V from VIN to TAIL less a vdsat of 0.75 - 0.40 V).
* A level-1 device's vdsat is its Vgs - Vth, and with no body effect its Vth is vto.
.param v_x=0.55 v_gate8=0.65 vsd_tail=0.5 vsg_vbpa=0.75 vto_n=0.4 vto_p=0.4

.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
xcore VIN VSS VREF VOUT mosilo_core
.ends mosilo

.subckt mosilo_core VIN VSS VREF VOUT
xamplifier VIN VSS VREF VOUT amplifier
.ends mosilo_core

.subckt amplifier VIN VSS VREF VOUT
* Hold the nets that the bench reads; VOUT follows twice VREF from an ideal source.
vx x VSS {v_x}
vgate8 gate8 VSS {v_gate8}
vtail VIN tail {vsd_tail}
vvbpa VIN vbpa {vsg_vbpa}
eoutput VOUT VSS VREF VSS 2
.ends amplifier

* kit devices as level-1 MOSFETs under the kit's inner names
.subckt sky130_fd_pr__nfet_01v8 d g s b L=1 W=1 nf=1 mult=1
msky130_fd_pr__nfet_01v8 d g s b standin_n L={L*1u} W={W*1u}
.model standin_n nmos level=1 vto={vto_n} kp=100u
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b L=1 W=1 nf=1 mult=1
msky130_fd_pr__pfet_01v8 d g s b standin_p L={L*1u} W={W*1u}
.model standin_p pmos level=1 vto={-vto_p} kp=40u
.ends sky130_fd_pr__pfet_01v8

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
