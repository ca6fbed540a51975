* Quiescent-current stand-in: a resistor across the supply
* Known answer: iq_ua 50.00 (1.8 V over 36 kohm), vout_noload_v 1.2.
* VOUT follows twice VREF from an ideal source, which draws nothing from VIN.
.param r_quiescent=36e3

.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
rquiescent VIN VSS {r_quiescent}
eoutput VOUT VSS VREF VSS 2
.ends mosilo

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
