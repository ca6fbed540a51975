* Start-up stand-in that sags after entering the band
* Known answer: settle_us 40.2, peak_v 1.2, vout_v 1.2 (first enters the band at 9.94 us).
* VOUT rises to 1.195 V at 10 us, sags to 1.15 V at 25 us and recovers to 1.2 V at 45 us through 1 mohm.
.param r_output=1e-3

.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
vshape shape VSS pwl(0 0 10u 1.195 25u 1.15 45u 1.2)
routput shape VOUT {r_output}
.ends mosilo

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
