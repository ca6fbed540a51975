* Noise stand-in: resistor noise through an RC filter
* Known answer: vn_1m_nv 12.80, vn_shorted_nv 21.80, rc_gain_db +4.63 at 300.15 K.
* VOUT = output_gain*v(gate8); the bench's 1 kohm, r_input and r_filter charge c_filter, and rshort bypasses r_filter.
.param r_input=9e3 r_filter=90e3 c_filter=10e-12 output_gain=2

.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
xcore VIN VSS VREF VOUT mosilo_core
.ends mosilo

.subckt mosilo_core VIN VSS VREF VOUT
rinput VREF vbn {r_input}
xamplifier vbn VOUT VSS amplifier
.ends mosilo_core

.subckt amplifier BIAS OUT VSS
* Name the filter input vbna as the amplifier does; a source adds no noise.
vlocal BIAS vbna 0
rfilter vbna gate8 {r_filter}
cfilter gate8 VSS {c_filter}
eoutput OUT VSS gate8 VSS {output_gain}
.ends amplifier

* kit capacitor as 2.2 pF per unit
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
