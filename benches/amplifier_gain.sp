* Error amplifier DC gain bench
.include spice/mosilo.spice

* sources
.param iload=5m
vin vin 0 {vdd}
vreference reference_source 0 0.6
rreference reference_source inp 1k
* PASS_GATE is joined to G, as one level up.
xdut vin 0 inp inn g g vout vbp mosilo_ea

* bias
* The bias line is a diode carrying 1 uA, as in the regulator's bias block.
xbiasp vbp vbp vin vin sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
ibiasp vbp 0 1u

* load
* The next stage: the pass device and its gate diode, sized as in the regulator.
xpass vout g vin vin sky130_fd_pr__pfet_01v8_lvt L=0.6 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=120 m=120
xgatediode g g vin vin sky130_fd_pr__pfet_01v8_lvt L=0.6 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
* A behavioural sink that falls to zero at 0 V keeps the operating point off the state where VOUT sits
* below ground in current limit; at 1.2 V it is a plain sink of iload.
bload vout 0 i = {iload}*tanh(v(vout)/0.05)
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=10 m=10

* feedback
* A divider like the regulator's closes the loop at DC through 1 GH; the 1 F capacitor drives INN
* alone at 0.1 Hz.
rtop vout fb 600k
rbottom fb 0 600k
lfeedback fb inn 1g
cdrive drive inn 1
vdrive drive 0 dc 0 ac 1
.nodeset v(vout)=1.2 v(inn)=0.6 v(fb)=0.6

.control
set num_threads=1

* check the operating point
* A failed operating point leaves no v(vout), and ngspice skips an if on a missing vector without a
* word, so the check reads a copy that starts below zero.
let vout_op = -1
op
let vout_op = v(vout)
if abs(vout_op - 1.2) > 0.05
  echo amplifier_gain: operating point failed or off the regulating branch, vout $&vout_op
  quit 1
end
echo "amplifier_gain: G at $&v(g) V"
destroy all

* analysis
ac lin 1 0.1 0.1

* figures
let gain_db = db(v(g)/v(inn))
echo "gain_db = $&gain_db"
.endc
.end
