* Loop stand-in whose ring is slower than the step window
* Known answer: closed loop at 40 kHz with damping 0.20 (T0 = 1000, poles 100 Hz and 16 kHz), a ring period of 25 us, so the
* slope is still large at the end of the 15 us step after a single peak, and the run exits non-zero.
.param pi=3.141592653589793
.param gain=2000 pass_gain=1 pole1=100 pole2=1.6e4

.subckt mosilo_core VIN VSS VREF VOUT FB_DIV FB_AMP G_AMP G_PASS TRIM0 TRIM1 TRIM2 TRIM3
* divider of one half with the amplifier's input resistance
rtop VOUT FB_DIV 200k
rbottom FB_DIV VSS 300k
rinput FB_AMP VSS 600k
* amplifier with its output resistance into the gate capacitance, pole 1
bamplifier amplifier_raw VSS v = 0.9 + {gain}*(v(FB_AMP) - v(VREF))
ramplifier amplifier_raw G_AMP 100k
cgate G_PASS VSS {1/(2*pi*pole1*100k)}
* inverting pass device with pole 2
bpass pass_raw VSS v = 1.2 - {pass_gain}*(v(G_PASS) - 0.9)
rpass pass_raw pass_pole 1k
cpass pass_pole VSS {1/(2*pi*pole2*1k)}
eoutput VOUT VSS pass_pole VSS 1
.ends mosilo_core

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
