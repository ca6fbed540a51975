* Regulator output accuracy bench
.include spice/mosilo.spice

* sources
.param rload=12k
vin vin 0 {vdd}
vreference reference_source 0 0.6
rreference reference_source vref 1k
xdut vin 0 vref vout 0 0 0 0 mosilo

* load
rload vout 0 {rload}
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=10 m=10
.nodeset v(vout)=1.2

.control
set num_threads=1
save vout

* analysis
* Start each sample from its operating point and hold it for 20 us; the output must then hold still
* over the last 5 us, so a wrong branch or a slow drift shows.
foreach load 12k 240
  echo accuracy: load $load
  alterparam rload = $load
  reset
  tran 20n 20u 0 50n
  let last = length(time) - 1
  if time[last] < 19.9u
    echo accuracy: transient stopped early
    quit 1
  end
  let average = -1
  let spread = -1
  meas tran average avg v(vout) from=15u to=20u
  meas tran spread pp v(vout) from=15u to=20u
  if (average < 0) | (spread < 0)
    echo accuracy: measure failed
    quit 1
  end
  if spread > 0.1m
    echo accuracy: output not settled, spread $&spread V
    quit 1
  end

  * figures
  let vout_v = average
  echo "vout_v = $&vout_v"
  destroy all
end
.endc
.end
