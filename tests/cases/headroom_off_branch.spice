* Headroom stand-in off the regulating branch
* Known answer: VOUT sits at 0.9 V, so the operating-point check exits non-zero.
* A level-1 device's vdsat is its Vgs - Vth, and with no body effect its Vth is vto.
.param v_x=0.55 v_gate8=0.65 vsd_tail=0.5 vsg_vbpa=0.75 vto_n=0.4 vto_p=0.4

.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
xcore VIN VSS VREF VOUT mosilo_core
.ends mosilo

.subckt mosilo_core VIN VSS VREF VOUT
xamplifier VIN VSS VREF VOUT amplifier
.ends mosilo_core

.subckt amplifier VIN VSS VREF VOUT
* Hold the nets that the bench reads; VOUT follows 1.5 times VREF from an ideal source.
vx x VSS {v_x}
vgate8 gate8 VSS {v_gate8}
vtail VIN tail {vsd_tail}
vvbpa VIN vbpa {vsg_vbpa}
eoutput VOUT VSS VREF VSS 1.5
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
