* Overload stand-in that recovers too late
* Known answer: the output re-enters 1.2 V +-1% at 117.9 us, past 50 us after release, so the run exits non-zero.
* As the fold-back stand-in, but the sag after release ramps back to 1.2 V at 125 us.
.param limit_peak=70e-3 limit_settled=30e-3 bump=0.07 r_output=1

.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
vlimit limit VSS pwl(0 {limit_peak} 45u {limit_peak} 50u {limit_settled})
vbump bump VSS pwl(0 0 10u 0.15 12u 0.15 20u 0 60.1u 0 61u {bump} 63u {bump} 66u -0.1 125u 0)
bregulator VIN VOUT i = min(v(limit), (2*v(VREF) + v(bump) - v(VOUT)) / {r_output})
.ends mosilo

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
