* Dropout stand-in that overshoots with the input's slope
* Known answer: peak_v 1.28 after the dip to 1.0 V and 1.30 after the dip to 0.8 V (1.2799 and 1.2999 behind 1 ohm).
* VOUT is twice VREF plus slope_gain times a 100 ns high-pass of VIN, capped at VIN - 0.1 V, behind 1 ohm.
* The high-pass counts only while vwindow is 1: up to 10.5 us, which lifts VOUT to 1.38 V at the end of start-up,
* and from 75.5 to 77.5 us, where the 10 us recovery ramp of 0.8 or 1.0 V lifts it by 80 or 100 mV above the cap's reach.
* VOUT is back at 1.2 V before VIN is back at 79 us.
.param r_slope=100 c_slope=1e-9 slope_gain=10 r_output=1

.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
cslope VIN slope {c_slope}
rslope slope VSS {r_slope}
vwindow window VSS pwl(0 1 10.5u 1 10.6u 0 75.5u 0 75.6u 1 77.5u 1 77.6u 0)
bshape shape VSS v = min(v(VIN) - 0.1, 2*v(VREF) + {slope_gain}*v(slope)*v(window))
routput shape VOUT {r_output}
.ends mosilo

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
