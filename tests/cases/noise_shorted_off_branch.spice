* Noise stand-in that leaves the regulating branch only with RF shorted
* Known answer: VOUT is 1.2 V with RF in place and 1.333 V with RF shorted, so the second operating-point check exits non-zero.
* VOUT = output_gain*v(gate8); r_filter and r_ground divide VREF's 0.6 V to 0.54 V at gate8, and rshort bypasses r_filter.
.param r_filter=90e3 r_ground=810e3 output_gain=2.2222222

.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
xcore VIN VSS VREF VOUT mosilo_core
.ends mosilo

.subckt mosilo_core VIN VSS VREF VOUT
xamplifier VREF VOUT VSS amplifier
.ends mosilo_core

.subckt amplifier BIAS OUT VSS
* Name the filter's nets vbna and gate8 as the amplifier does; a source adds no noise.
vlocal BIAS vbna 0
rfilter vbna gate8 {r_filter}
rground gate8 VSS {r_ground}
eoutput OUT VSS gate8 VSS {output_gain}
.ends amplifier

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
