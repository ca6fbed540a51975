* Load-release stand-in whose input current steps down after the release
* Known answer: excess_ua -12.00 (a source from VIN steps from 12 to 0 uA at 84 to 85 us), settled_ua 162.0 (12 uA, 0.1 mA of
* load and 50 uA through 36 kohm), return_droop_mv 10.0 (5 mA through 2 ohm), return_peak_v 1.230 (a 40 mV bump at
* 160 us, less the same 10 mV).
* VOUT is twice VREF plus the bump behind r_output, fed from VIN, so the load's current is drawn from VIN.
.param r_quiescent=36e3 r_output=2 i_before=12e-6 i_after=0 bump=40e-3

.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
rquiescent VIN VSS {r_quiescent}
vbump bump VSS pwl(0 0 160u 0 161u {bump} 165u {bump} 166u 0)
bregulator VIN VOUT i = (2*v(VREF) + v(bump) - v(VOUT)) / {r_output}
iextra VIN VSS pwl(0 {i_before} 84u {i_before} 85u {i_after})
.ends mosilo

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
