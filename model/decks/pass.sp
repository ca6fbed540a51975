* Pass device block with its load, gate and output held
.include header.spice
.include cells.spice
.include operating_point.spice

* block
xpass vin g vout mosilo_pass

* load
bload vout 0 i = {load}*tanh(v(vout)/0.05)
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=10 m=10

* ports held at the bias point
vvin vin 0 {vdd}
vg g 0 {v_g}
vvout vout 0 {v_vout}

* current probes for the noise runs
hg noise_g 0 vg 1
hvout noise_vout 0 vvout 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op

* drive each node in turn
foreach node vin g vout
  alter v$node acmag = 1
  ac dec 20 10 10meg
  wrdata pass_ac_$node i(vvin) i(vg) i(vvout)
  alter v$node acmag = 0
  destroy all
end

* noise current into each held node
alter vvin acmag = 1
foreach node g vout
  noise v(noise_$node) vvin dec 20 1k 10meg
  setplot noise1
  wrdata pass_noise_$node onoise_spectrum
  destroy all
end
.endc
.end
