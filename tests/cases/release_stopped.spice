* Load-release stand-in whose transient stops early
* Known answer: the figures read as release_current_up, but a source outside the loop has no solution after 120 us,
* so the run exits non-zero.
.param r_quiescent=36e3 r_output=2 i_before=0 i_after=12e-6 bump=40e-3

.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
rquiescent VIN VSS {r_quiescent}
vbump bump VSS pwl(0 0 160u 0 161u {bump} 165u {bump} 166u 0)
bregulator VIN VOUT i = (2*v(VREF) + v(bump) - v(VOUT)) / {r_output}
iextra VIN VSS pwl(0 {i_before} 84u {i_before} 85u {i_after})
* source with no solution after 120 us
bstop stop VSS v = 1/sqrt(120e-6 - time)
rstop stop VSS 1k
.ends mosilo

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
