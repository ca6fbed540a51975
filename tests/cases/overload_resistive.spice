* Overload stand-in with no current limit
* Known answer: i_short_ma 500 (1.2 V behind 2.2 ohm into the 0.2 ohm short, 499.99 beside 12 kohm), peak_v 1.2 (1.1998 behind 2.2 ohm).
.param r_output=2.2

.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
bregulator VIN VOUT i = (2*v(VREF) - v(VOUT)) / {r_output}
.ends mosilo

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
