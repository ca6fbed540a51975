* Overload stand-in that latches high after release
* Known answer: the output goes to 1.5 V after release and stays there, so the run exits non-zero.
.param i_limit=20e-3 r_output=1

.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
vlatch latch VSS pwl(0 0 60.1u 0 61u 0.3)
bregulator VIN VOUT i = min({i_limit}, (2*v(VREF) + v(latch) - v(VOUT)) / {r_output})
.ends mosilo

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
