* Loop stand-in whose step has a slow bump of the same sign and no ring
* Known answer: fb_margin_deg and g_margin_deg 76.40 at every load (T0 = 1000, poles 3 kHz and 12 MHz). The closed loop's
* damping is 0.9998. The amplifier sees 70% of the reference step at once and 30% through four 0.25 us poles, so the slope
* of FB falls from its peak to a dip and rises again to a smaller bump of the same sign, then dies out; FB never
* overshoots, so step_margin_deg reads critically damped (76.35), as does pm_deg.
* The loop gain is 0.5*gain*pass_gain/((1+s/pole1)(1+s/pole2)); VOUT regulates at 1.2 V for any gain.
* Both breaks see finite impedances on either side, so every term of the Tian formula counts.
.param pi=3.141592653589793
.param gain=2000 pass_gain=1 pole1=3e3 pole2=12e6 direct=0.7 tau_slow=0.25e-6

.subckt mosilo_core VIN VSS VREF VOUT FB_DIV FB_AMP G_AMP G_PASS TRIM0 TRIM1 TRIM2 TRIM3
* divider of one half with the amplifier's input resistance
rtop VOUT FB_DIV 200k
rbottom FB_DIV VSS 300k
rinput FB_AMP VSS 600k
* amplifier with its output resistance into the gate capacitance, pole 1
* reference seen beside a slow four-pole copy of itself
eslow0 slow0 VSS VREF VSS 1
rslow1 slow0 slow1 1k
cslow1 slow1 VSS {tau_slow/1k}
eslow1 slow1_copy VSS slow1 VSS 1
rslow2 slow1_copy slow2 1k
cslow2 slow2 VSS {tau_slow/1k}
eslow2 slow2_copy VSS slow2 VSS 1
rslow3 slow2_copy slow3 1k
cslow3 slow3 VSS {tau_slow/1k}
eslow3 slow3_copy VSS slow3 VSS 1
rslow4 slow3_copy slow4 1k
cslow4 slow4 VSS {tau_slow/1k}
breference reference VSS v = {direct}*v(VREF) + (1 - {direct})*v(slow4)
bamplifier amplifier_raw VSS v = 0.9 + {gain}*(v(FB_AMP) - v(reference))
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
