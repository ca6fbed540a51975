* Overload stand-in that folds back and overshoots after release
* Known answer: i_short_peak_ma 70, i_short_ma 30 (times 0.99998 for the 12 kohm beside the short), peak_v 1.27 (1.2699 behind 1 ohm).
* The current limit is 70 mA up to 45 us and folds back to 30 mA at 50 us. The target, twice VREF plus a bump,
* overshoots to 1.35 V during start-up, to 1.27 V from 61 to 63 us after release, sags to 1.1 V at 66 us and
* ramps back to 1.2 V at 105 us, so it re-enters 1.2 V +-1% at 100.3 us.
.param limit_peak=70e-3 limit_settled=30e-3 bump=0.07 r_output=1

.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
vlimit limit VSS pwl(0 {limit_peak} 45u {limit_peak} 50u {limit_settled})
vbump bump VSS pwl(0 0 10u 0.15 12u 0.15 20u 0 60.1u 0 61u {bump} 63u {bump} 66u -0.1 105u 0)
bregulator VIN VOUT i = min(v(limit), (2*v(VREF) + v(bump) - v(VOUT)) / {r_output})
.ends mosilo

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
