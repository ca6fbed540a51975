* Overload stand-in whose current limit wanders during the short
* Known answer: the limit steps between 40 and 20 mA every 2 us from 50 us, so the short current never settles and the run exits non-zero.
.param r_output=1

.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
vlimit limit VSS pwl(0 40m 50u 40m 50.1u 20m 52u 20m 52.1u 40m 54u 40m 54.1u 20m 56u 20m 56.1u 40m 58u 40m 58.1u 20m)
bregulator VIN VOUT i = min(v(limit), (2*v(VREF) - v(VOUT)) / {r_output})
.ends mosilo

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
