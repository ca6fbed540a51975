* Overload stand-in that limits at 20 mA
* Known answer: i_short_ma and i_short_peak_ma 20 (19.9997 through the 0.2 ohm short beside 12 kohm), peak_v 1.2 (1.1999 behind 1 ohm).
* VOUT is twice VREF behind 1 ohm, with the current into VOUT capped at i_limit.
.param i_limit=20e-3 r_output=1

.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
bregulator VIN VOUT i = min({i_limit}, (2*v(VREF) - v(VOUT)) / {r_output})
.ends mosilo

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
