* Quiescent-current stand-in with a rippling output
* Known answer: VOUT carries a 5 mV, 100 kHz sine, 10 mV peak to peak, so the run exits non-zero.
.param r_quiescent=36e3

.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
rquiescent VIN VSS {r_quiescent}
eoutput output_dc VSS VREF VSS 2
vripple VOUT output_dc dc 0 sin(0 5m 100k)
.ends mosilo

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
