* Amplifier gain stand-in: an amplifier whose output sticks at VIN
* Known answer: the pass stand-in stays off, VOUT falls to 0 V and the deck must stop.

.subckt mosilo_ea VIN VSS INP INN G PASS_GATE VOUT VBP
bgain G VSS v={v(VIN)}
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
