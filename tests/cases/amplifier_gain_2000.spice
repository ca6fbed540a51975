* Amplifier gain stand-in: a DC gain of 2000 from INN to G
* Known answer: gain_db = 20*log10(2000) = 66.0206.
* G = 0.9 V + a_gain*(INN - INP); each unit of the pass stand-in carries 0.1 mA per volt of
* source-gate voltage above 0.4 V, so at 5 mA the loop holds G near 0.9 V and VOUT at 1.2 V.
.param a_gain=2000

.subckt mosilo_ea VIN VSS INP INN G PASS_GATE VOUT VBP
bgain G VSS v={0.9 + a_gain*(v(INN) - v(INP))}
.ends mosilo_ea

* kit devices as simple elements
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
bchannel s d i={1e-4*max(v(s,g) - 0.4, 0)}
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt sky130_fd_pr__pfet_01v8 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
rchannel d s 1meg
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 2.2p
.ends sky130_fd_pr__cap_mim_m3_1
