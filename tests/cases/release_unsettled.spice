* Load-release stand-in that never regulates before the step
* Known answer: VOUT sits near 1.15 V, outside 1.2 V +-1%, at 0.1 mA from 40 to 50 us, so the run exits non-zero.
.param r_quiescent=36e3 r_output=2

.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
rquiescent VIN VSS {r_quiescent}
bregulator VIN VOUT i = (2*v(VREF) - 0.05 - v(VOUT)) / {r_output}
.ends mosilo

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
