* Regulator load regulation bench
.include spice/mosilo.spice

* sources
.param rload=12k
vin vin 0 pwl(0 0 10u {vdd})
vreference reference_source 0 pwl(0 0 10u 0.6)
rreference reference_source vref 1k
xdut vin 0 vref vout 0 0 0 0 mosilo

* load
rload vout 0 {rload}
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=10 m=10

.control
set num_threads=1
* Tighten the tolerance: the row resolves hundredths of a millivolt per milliamp.
option reltol=1e-6 vntol=1e-8
save vout

* analysis
let settled = vector(2)
let current = vector(2)
let index = 0
foreach load 12k 240
  echo load: load $load
  alterparam rload = $load
  reset
  tran 20n 70u 0 50n
  let last = length(time) - 1
  if time[last] < 69.9u
    echo load: transient stopped early
    quit 1
  end
  let average = -1
  let spread = -1
  meas tran average avg v(vout) from=60u to=70u
  meas tran spread pp v(vout) from=60u to=70u
  if (average < 0) | (spread < 0)
    echo load: measure failed
    quit 1
  end
  if spread > 0.1m
    echo load: output not settled, spread $&spread V
    quit 1
  end
  let settled[index] = average
  let current[index] = average/$load
  let index = index + 1
  destroy all
end

* figures
let load_mv_per_ma = abs(settled[1] - settled[0])/abs(1000*(current[1] - current[0]))*1000
echo "load_mv_per_ma = $&load_mv_per_ma"
.endc
.end
