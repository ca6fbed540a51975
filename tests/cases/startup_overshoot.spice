* Start-up stand-in that overshoots
* Known answer: settle_us 33.0, peak_v 1.25, vout_v 1.2 (first enters the band at 19.0 us, leaves it at 19.4 us).
* VOUT rises to 1.25 V at 20 us and steps to 1.2 V at 33 us through 1 mohm.
.param r_output=1e-3

.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
vshape shape VSS pwl(0 0 20u 1.25 33u 1.25 33.01u 1.2)
routput shape VOUT {r_output}
.ends mosilo

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
