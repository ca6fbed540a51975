* Regulator bias point
.include header.spice
.include cells.spice
.include load.spice
.include spice/mosilo.spice

* sources
vin vin 0 {vdd}
vreference reference_source 0 0.6
rreference reference_source vref 1k
xdut vin 0 vref vout 0 0 0 0 mosilo

* load
* A behavioural sink that falls to zero at 0 V keeps the operating point from settling with VOUT below
* ground, as no real load can pull it.
bload vout 0 i = {load}*tanh(v(vout)/0.05)
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=10 m=10
.nodeset v(vout)=1.2

.control
set num_threads=1
* A failed operating point leaves no v(vout), and ngspice skips an if on a missing vector without a
* word, so the check reads a copy that starts below zero.
let vout_op = -1
op
let vout_op = v(vout)
if abs(vout_op - 1.2) > 0.05
  echo bias_point: operating point failed or off the regulating branch, vout $&vout_op
  quit 1
end

* figures
let v_vout = v(vout)
let v_fb = v(xdut.fb)
let v_g = v(xdut.g)
let v_vbp = v(xdut.xcore.vbp)
let v_y = v(xdut.xcore.xamplifier.y)
let v_diode1 = v(xdut.xcore.xamplifier.diode1)
let v_z = v(xdut.xcore.xamplifier.z)
let v_gate8 = v(xdut.xcore.xamplifier.gate8)
let v_vbna = v(xdut.xcore.xamplifier.vbna)
let v_x = v(xdut.xcore.xamplifier.x)
let i_vin = -i(vin)
print v_vout v_fb v_g v_vbp v_y v_diode1 v_z v_gate8 v_vbna v_x i_vin
.endc
.end
