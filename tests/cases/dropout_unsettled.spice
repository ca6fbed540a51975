* Dropout stand-in that regulates low before the dip
* Known answer: VOUT sits at 1.17 V before the dip, outside 1.2 V +-1%, so the run exits non-zero.
.param r_output=1e-3

.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
vshape shape VSS pwl(0 0 10u 1.17 40u 1.17 41u 0.7 69u 0.7 79u 1.2)
routput shape VOUT {r_output}
.ends mosilo

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
