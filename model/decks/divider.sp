* Divider block with its output and tap held
.include header.spice
.include cells.spice
.include operating_point.spice

* block
xdivider vout fb 0 vin 0 0 0 0 mosilo_divider

* ports held at the bias point
vvin vin 0 {vdd}
vvout vout 0 {v_vout}
vfb fb 0 {v_fb}

* current probes for the noise runs
hfb noise_fb 0 vfb 1
hvout noise_vout 0 vvout 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op

* drive each node in turn
foreach node vin vout fb
  alter v$node acmag = 1
  ac dec 20 10 10meg
  wrdata divider_ac_$node i(vvin) i(vvout) i(vfb)
  alter v$node acmag = 0
  destroy all
end

* noise current into each held node
alter vvin acmag = 1
foreach node fb vout
  noise v(noise_$node) vvin dec 20 1k 10meg
  setplot noise1
  wrdata divider_noise_$node onoise_spectrum
  destroy all
end
.endc
.end
