* Regulator line regulation bench
.include spice/mosilo.spice

* sources
.param supply=1.62 rload=240
vin vin 0 pwl(0 0 10u {supply})
vreference reference_source 0 pwl(0 0 10u 0.6)
rreference reference_source vref 1k
xdut vin 0 vref vout 0 0 0 0 mosilo

* load
rload vout 0 {rload}
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=10 m=10

.control
set num_threads=1
* Tighten the tolerance: the row resolves tenths of a millivolt.
option reltol=1e-6 vntol=1e-8
save vout

* analysis
foreach load 12k 240
  let settled = vector(2)
  let index = 0
  foreach input 1.62 1.98
    echo line: input $input V, load $load
    alterparam supply = $input
    alterparam rload = $load
    reset
    tran 20n 70u 0 50n
    let last = length(time) - 1
    if time[last] < 69.9u
      echo line: transient stopped early
      quit 1
    end
    let average = -1
    let spread = -1
    meas tran average avg v(vout) from=60u to=70u
    meas tran spread pp v(vout) from=60u to=70u
    if (average < 0) | (spread < 0)
      echo line: measure failed
      quit 1
    end
    if spread > 0.1m
      echo line: output not settled, spread $&spread V
      quit 1
    end
    let settled[index] = average
    let index = index + 1
    destroy all
  end

  * figures
  let line_mv_per_v = 1000*abs(settled[1] - settled[0])/0.36
  echo "line_mv_per_v = $&line_mv_per_v"
end
.endc
.end
