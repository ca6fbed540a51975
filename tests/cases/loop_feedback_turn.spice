* Loop stand-in whose plant has two right-half-plane poles, so both breaks read a full turn high and the feedback break is the lower
* Known answer: fb_margin_deg 58.73 (418.73 unwrapped) and g_margin_deg 76.31 (436.31 unwrapped) at every load (T0 = 800,
* double right-half-plane pole at 10 kHz, double zero at 200 kHz, lead poles at 3 MHz, gate pole at 30 MHz, gate path
* gain -200).
* The plant's right-half-plane poles lift the opened loop's phase by a full turn before its unity crossing, so a
* margin read off the unwrapped phase is 360 deg above its principal value. The closed loop has two complex pairs
* whose rings overlap in the step, so step_margin_deg has no closed form.
* The gate break sees (0.5*gain + local)*P and the feedback break 0.5*gain*P/(1 + local*P), with
* P = pass_gain*(1+s/zero)^2/((1+s/lead_pole)^2*(1-s/rhp_pole)^2*(1+s/pole1)); VOUT regulates at 1.2 V for any gain.
.param pi=3.141592653589793
.param gain=2000 pass_gain=1 pole1=3e7 local=-200 rhp_pole=1e4 zero=2e5 lead_pole=3e6

.subckt mosilo_core VIN VSS VREF VOUT FB_DIV FB_AMP G_AMP G_PASS TRIM0 TRIM1 TRIM2 TRIM3
* divider of one half with the amplifier's input resistance
rtop VOUT FB_DIV 200k
rbottom FB_DIV VSS 300k
rinput FB_AMP VSS 600k
* amplifier with its output resistance into the gate capacitance, pole 1, and a path from VOUT that only the gate break opens
bamplifier amplifier_raw VSS v = 0.9 + {gain}*(v(FB_AMP) - v(VREF)) + {local}*(v(VOUT) - 1.2)
ramplifier amplifier_raw G_AMP 100k
cgate G_PASS VSS {1/(2*pi*pole1*100k)}
* inverting pass device
bpass pass_raw VSS v = 1.2 - {pass_gain}*(v(G_PASS) - 0.9)
* two lead networks, each a zero at zero and a pole at lead_pole with its loss made up
rlead1 pass_raw lead1 {(lead_pole/zero - 1)*1k}
clead1 pass_raw lead1 {1/(2*pi*zero*(lead_pole/zero - 1)*1k)}
rleadground1 lead1 VSS 1k
elead1 lead1_out VSS lead1 VSS {lead_pole/zero}
rlead2 lead1_out lead2 {(lead_pole/zero - 1)*1k}
clead2 lead1_out lead2 {1/(2*pi*zero*(lead_pole/zero - 1)*1k)}
rleadground2 lead2 VSS 1k
elead2 lead2_out VSS lead2 VSS {lead_pole/zero}
* two right-half-plane poles, each a capacitor charged through a negative resistor
rright1 lead2_out right1 -1k
cright1 right1 VSS {1/(2*pi*rhp_pole*1k)}
eright1 right1_out VSS right1 VSS 1
rright2 right1_out right2 -1k
cright2 right2 VSS {1/(2*pi*rhp_pole*1k)}
eoutput VOUT VSS right2 VSS 1
.ends mosilo_core

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
