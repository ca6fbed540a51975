* Load-release stand-in that draws almost nothing from VIN
* Known answer: VOUT follows twice VREF from an ideal source returned to VSS, and VIN feeds only 1.8 nA of leakage
* through 1 Gohm, so the input current counts as missing and the run exits non-zero.
.param r_leakage=1e9

.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
rleakage VIN VSS {r_leakage}
eoutput VOUT VSS VREF VSS 2
.ends mosilo

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
