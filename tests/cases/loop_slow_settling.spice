* Loop stand-in with a divider bypass that settles slowly
* Known answer: fb_margin_deg and g_margin_deg 41.19 at every load. The closed loop's pair at -528 +- j1332 kHz has damping
* 0.3683, so step_margin_deg and pm_deg read 40.11, beside a real pole at -52 kHz that settles half of the VOUT step and
* 0.25 mV at FB.
* The loop gain is 0.5*gain*pass_gain*(1+s*tau)/(1+s*tau/2)/((1+s/pole1)(1+s/pole2)), tau = 200 kohm * c_bypass.
.param pi=3.141592653589793
.param gain=2000 pass_gain=1 pole1=1e3 pole2=1e6 c_bypass=15e-12

.subckt mosilo_core VIN VSS VREF VOUT FB_DIV FB_AMP G_AMP G_PASS TRIM0 TRIM1 TRIM2 TRIM3
* divider of one half with the amplifier's input resistance
rtop VOUT FB_DIV 200k
* bypass across the top resistor, 3 us with it
cbypass VOUT FB_DIV {c_bypass}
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
