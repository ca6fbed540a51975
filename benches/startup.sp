* Regulator start-up bench
.include spice/mosilo.spice

* sources
.param rload=240
vin vin 0 pwl(0 0 10u {vdd})
vreference reference_source 0 pwl(0 0 10u 0.6)
rreference reference_source vref 1k
xdut vin 0 vref vout 0 0 0 0 mosilo

* load
* A bench resistor of 1.2 V over the load current falls to zero at 0 V, so VOUT never goes below ground.
rload vout 0 {rload}
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=10 m=10

.control
set num_threads=1
save vout
set wr_singlescale
set wr_vecnames

* analysis
foreach load 12k 240
  echo startup: ramp with $load load
  alterparam rload = $load
  reset
  tran 20n 80u 0 50n
  let last = length(time) - 1
  if time[last] < 79.9u
    echo startup: transient stopped early
    quit 1
  end

  * figures
  let vout_v = mean(v(vout)[last-20,last])
  let outside = abs(v(vout) - 1.2) gt 0.012
  let settle_s = vecmax(time * outside)
  if settle_s ge time[last - 1]
    echo startup: output never settles within 1.2 V +-1%
    quit 1
  end
  let settle_us = settle_s * 1e6
  let peak_v = vecmax(v(vout))
  let load_ma = 1000 * vout_v / $load
  echo "vout_v = $&vout_v"
  echo "settle_us = $&settle_us"
  echo "peak_v = $&peak_v"
  echo "load_ma = $&load_ma"

  * write the ramp for the datasheet plot
  wrdata startup_{$load}.txt v(vout)
  destroy all
end
.endc
.end
