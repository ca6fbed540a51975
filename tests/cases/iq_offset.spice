* Quiescent-current stand-in whose output sits 13 mV low
* Known answer: iq_ua 40.00 (1.8 V over 45 kohm), vout_noload_v 1.187.
* VOUT follows twice VREF less the offset from an ideal source, which draws nothing from VIN.
.param r_quiescent=45e3 offset=-13e-3

.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
rquiescent VIN VSS {r_quiescent}
eoutput output_raw VSS VREF VSS 2
voffset VOUT output_raw dc {offset}
.ends mosilo

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
