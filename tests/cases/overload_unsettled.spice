* Overload stand-in that never regulates before the short
* Known answer: VOUT sits at 1.15 V, outside 1.2 V +-1%, before the short, so the run exits non-zero.
.param i_limit=20e-3 r_output=1

.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
bregulator VIN VOUT i = min({i_limit}, (2*v(VREF) - 0.05 - v(VOUT)) / {r_output})
.ends mosilo

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
