* Regulator output noise bench
.include spice/mosilo.spice

* sources
vin vin 0 {vdd}
vreference reference_source 0 dc 0.6 ac 1
rreference reference_source vref 1k
xdut vin 0 vref vout 0 0 0 0 mosilo

* load
* A behavioural sink that falls to zero at 0 V keeps the operating point from settling with VOUT below
* ground, as no real load can pull it; at 1.2 V it is a plain 5 mA sink.
bload vout 0 i = 5m*tanh(v(vout)/0.05)
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=10 m=10
.nodeset v(vout)=1.2

* RF bypass
* The comparison run shorts RF from the bench; nothing in the product switches the network off.
rshort xdut.xcore.xamplifier.vbna xdut.xcore.xamplifier.gate8 1e12

.control
set num_threads=1

* check the operating point
* A failed operating point leaves no v(vout), and ngspice skips an if on a missing vector without a
* word, so the check reads a copy that starts below zero.
let vout_op = -1
op
let vout_op = v(vout)
if abs(vout_op - 1.2) > 0.05
  echo noise: operating point failed or off the regulating branch, vout $&vout_op
  quit 1
end
destroy all

* analysis
echo noise: RC network in place
noise v(vout) vreference lin 1 1meg 1meg
let vn_1m_nv = 1e9*noise1.onoise_spectrum
set network_nv = "$&vn_1m_nv"
destroy all
echo noise: RF shorted
alter rshort 1m

* check the operating point again
let vout_op = -1
op
let vout_op = v(vout)
if abs(vout_op - 1.2) > 0.05
  echo noise: operating point failed or off the regulating branch with RF shorted, vout $&vout_op
  quit 1
end
destroy all
noise v(vout) vreference lin 1 1meg 1meg
let vn_shorted_nv = 1e9*noise1.onoise_spectrum

* figures
let vn_1m_nv = $network_nv
let rc_gain_db = 20*log10(vn_shorted_nv/vn_1m_nv)
echo "vn_1m_nv = $&vn_1m_nv"
echo "vn_shorted_nv = $&vn_shorted_nv"
echo "rc_gain_db = $&rc_gain_db"
.endc
.end
