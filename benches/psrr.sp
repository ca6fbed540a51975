* Regulator supply rejection bench
.include spice/mosilo.spice

* sources
vin vin 0 dc {vdd} ac 1
vreference reference_source 0 0.6
rreference reference_source vref 1k
xdut vin 0 vref vout 0 0 0 0 mosilo

* load
* A behavioural sink that falls to zero at 0 V keeps the operating point from settling with VOUT below
* ground, as no real load can pull it; at 1.2 V it is a plain 5 mA sink.
bload vout 0 i = 5m*tanh(v(vout)/0.05)
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=10 m=10
.nodeset v(vout)=1.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* check the operating point
* A failed operating point leaves no v(vout), and ngspice skips an if on a missing vector without a
* word, so the check reads a copy that starts below zero.
let vout_op = -1
op
let vout_op = v(vout)
if abs(vout_op - 1.2) > 0.05
  echo psrr: operating point failed or off the regulating branch, vout $&vout_op
  quit 1
end
destroy all

* analysis
ac dec 20 1k 10meg
let rejection_db = -db(v(vout))
let psrr_100k_db = -1
meas ac psrr_100k_db find rejection_db at=100k
if psrr_100k_db < 0
  echo psrr: measure failed
  quit 1
end
let psrr_1m_db = -1
meas ac psrr_1m_db find rejection_db at=1meg

* write the sweep for the datasheet plot
wrdata psrr.txt rejection_db
.endc
.end
