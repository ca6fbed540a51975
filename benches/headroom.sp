* Second-stage and tail headroom bench
.include spice/mosilo.spice

* sources
vin vin 0 {vdd}
vreference reference_source 0 dc 0.6
rreference reference_source vref 1k
xdut vin 0 vref vout 0 0 0 0 mosilo

* load
* A behavioural sink that falls to zero at 0 V keeps the operating point from settling with VOUT below
* ground, as no real load can pull it; at 1.2 V it is a plain 5 mA sink.
bload vout 0 i = 5m*tanh(v(vout)/0.05)
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=10 m=10
.nodeset v(vout)=1.2

* copies of M8 and MTAIL
* The extraction renumbers the amplifier's devices, so each copy is the same kit device at the same W/L
* and multiplier, with its gate and drain held by ideal buffers at the amplifier's nets and its source and
* body on the same supply. It then runs at the amplifier's operating point without loading a net, and its
* own vdsat is the amplifier device's. Keep the sizes equal to M8's and MTAIL's in xschem/mosilo_ea.sch;
* the copies need no junction areas, since only their operating point is read.
egate8 gate8_copy 0 xdut.xcore.xamplifier.gate8 0 1
ex x_copy 0 xdut.xcore.xamplifier.x 0 1
xm8 x_copy gate8_copy 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 mult=3 m=3
evbpa vbpa_copy 0 xdut.xcore.xamplifier.vbpa 0 1
etail tail_copy 0 xdut.xcore.xamplifier.tail 0 1
xmtail tail_copy vbpa_copy vin vin sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 mult=8 m=8

.control
set num_threads=1

* A failed operating point leaves these at -1, since ngspice skips a line that names a missing vector.
let vout_v = -1
let m8_vdsat = -1
let tail_vdsat = -1

* check the operating point
op
let vout_v = v(vout)
if vout_v < 0
  echo headroom: operating point failed or a probed net is missing
  quit 1
end
if abs(vout_v - 1.2) > 0.05
  echo headroom: operating point off the regulating branch, vout $&vout_v
  quit 1
end

* saturation voltages of the copies
* The PMOS reads its vdsat with a sign, so both are taken as magnitudes.
let m8_vdsat = abs(@m.xm8.msky130_fd_pr__nfet_01v8[vdsat])
let tail_vdsat = abs(@m.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
if m8_vdsat <= 0 or tail_vdsat <= 0
  echo headroom: no saturation voltage read from the copies
  quit 1
end

* figures
* M8 sinks from X to VSS; MTAIL sources from VIN to TAIL.
let m8_vds_v = v(x_copy)
let tail_vsd_v = v(vin) - v(tail_copy)
let m8_headroom_mv = 1e3*(m8_vds_v - m8_vdsat)
let tail_headroom_mv = 1e3*(tail_vsd_v - tail_vdsat)
let m8_vdsat_mv = 1e3*m8_vdsat
let tail_vdsat_mv = 1e3*tail_vdsat
echo "m8_headroom_mv = $&m8_headroom_mv"
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "x_v = $&m8_vds_v"
echo "m8_vdsat_mv = $&m8_vdsat_mv"
echo "tail_vdsat_mv = $&tail_vdsat_mv"
.endc
.end
