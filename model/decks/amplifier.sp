* Amplifier block with its stage nodes held
.include header.spice
.include cells.spice
.include operating_point.spice

* block
xamplifier vin 0 inp fb g g vout vbp mosilo_ea

* ports held at the bias point
vvin vin 0 {vdd}
vinp inp 0 {v_reference}
vfb fb 0 {v_fb}
vg g 0 {v_g}
vvout vout 0 {v_vout}
vvbp vbp 0 {v_vbp}

* stage nodes held at the bias point
* A source on an inner net holds it at its bias point and returns the short-circuit current into it.
vy xamplifier.y 0 {v_y}
* The mirror diode is held through a noiseless resistor, opened for the noise runs: its noise current
* and Y's share the tail's noise, which the mirror cancels only while the diode is free.
vdiode1 diode1_held 0 {v_diode1}
rdiode1 xamplifier.diode1 diode1_held 1e-6 noisy=0
vz xamplifier.z 0 {v_z}
vgate8 xamplifier.gate8 0 {v_gate8}
vvbna xamplifier.vbna 0 {v_vbna}
vx xamplifier.x 0 {v_x}

* current probes for the noise runs
hy noise_y 0 vy 1
hz noise_z 0 vz 1
hgate8 noise_gate8 0 vgate8 1
hvbna noise_vbna 0 vvbna 1
hx noise_x 0 vx 1
hg noise_g 0 vg 1
hvout noise_vout 0 vvout 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op

* drive each node in turn
foreach node vin inp fb g vout vbp y diode1 z gate8 vbna x
  alter v$node acmag = 1
  ac dec 20 10 10meg
  wrdata amplifier_ac_$node i(vvin) i(vinp) i(vfb) i(vg) i(vvout) i(vvbp) i(vy) i(vdiode1) i(vz) i(vgate8) i(vvbna) i(vx)
  alter v$node acmag = 0
  destroy all
end

* noise current into each held node, the mirror diode free
alter rdiode1 resistance = 1e15
alter vvin acmag = 1
foreach node y z gate8 vbna x g vout
  noise v(noise_$node) vvin dec 20 1k 10meg
  setplot noise1
  wrdata amplifier_noise_$node onoise_spectrum
  destroy all
end
.endc
.end
