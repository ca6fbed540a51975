* Bias block with its output held
.include header.spice
.include cells.spice
.include operating_point.spice

* block
xbias vin 0 vbp vbn mosilo_bias

* ports held at the bias point
vvin vin 0 {vdd}
vvbp vbp 0 {v_vbp}

* current probe for the noise run
hvbp noise_vbp 0 vvbp 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op

* drive each node in turn
foreach node vin vbp
  alter v$node acmag = 1
  ac dec 20 10 10meg
  wrdata bias_ac_$node i(vvin) i(vvbp)
  alter v$node acmag = 0
  destroy all
end

* noise current into the held output
alter vvin acmag = 1
noise v(noise_vbp) vvin dec 20 1k 10meg
setplot noise1
wrdata bias_noise_vbp onoise_spectrum
.endc
.end
