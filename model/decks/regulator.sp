* Regulator noise and supply rejection
.include header.spice
.include cells.spice
.include operating_point.spice
.include spice/mosilo.spice

* sources
vin vin 0 dc {vdd} ac 1
vreference reference_source 0 dc 0.6
rreference reference_source vref 1k
xdut vin 0 vref vout 0 0 0 0 mosilo

* load
bload vout 0 i = {load}*tanh(v(vout)/0.05)
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=10 m=10
.nodeset v(vout)=1.2

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* A failed operating point leaves no v(vout), and ngspice skips an if on a missing vector without a
* word, so the check reads a copy that starts below zero.
let vout_op = -1
op
let vout_op = v(vout)
if abs(vout_op - 1.2) > 0.05
  echo regulator: operating point failed or off the regulating branch, vout $&vout_op
  quit 1
end

* supply rejection
ac dec 20 1k 10meg
wrdata regulator_supply v(vout)
destroy all

* output noise
noise v(vout) vin dec 20 1k 10meg
setplot noise1
wrdata regulator_noise onoise_spectrum
.endc
.end
