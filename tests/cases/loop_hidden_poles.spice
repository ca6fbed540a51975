* Loop stand-in whose opened loop has right-half-plane poles
* Known answer: fb_margin_deg and g_margin_deg -99.15 at every load on the principal branch (260.85 unwrapped, which
* reads 99.15 deg from the critical point), and the closed loop has a pair
* at +108 +- j197 kHz with damping -0.4824, so step_margin_deg reads -50.39 and pm_deg -99.15.
* The loop gain is 0.5*gain*pass_gain/((1+s/pole1)(1+s/pole2)) times a resonance of negative damping.
.param pi=3.141592653589793
.param gain=2000 pass_gain=1 pole1=1e3 pole2=4e6 resonance=1e5 damping=-0.1 c_resonance=1e-9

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
* series resonance with a negative resistor, unstable on its own
eresonance_in resonance_in VSS pass_pole VSS 1
rresonance resonance_in resonance_mid {2*damping/(2*pi*resonance*c_resonance)}
lresonance resonance_mid resonance_out {1/((2*pi*resonance)**2*c_resonance)}
cresonance resonance_out VSS {c_resonance}
eoutput VOUT VSS resonance_out VSS 1
.ends mosilo_core

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
