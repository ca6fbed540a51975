* Regulator dropout recovery bench
.include spice/mosilo.spice

* sources
.param dip=1.0 fall=1u
* The peak after the dip depends on how fast VIN fell, so each dip runs with a fall of 1 and 2 us.
vin vin 0 pwl(0 0 10u {vdd} 40u {vdd} {40u+fall} {dip} 69u {dip} 79u {vdd})
vreference reference_source 0 pwl(0 0 10u 0.6)
rreference reference_source vref 1k
xdut vin 0 vref vout 0 0 0 0 mosilo

* load
rload vout 0 12k
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=10 m=10

.control
set num_threads=1
save vout

* analysis
foreach falltime 1u 2u
  alterparam fall = $falltime
  foreach input 1.0 0.8
    echo dropout: VIN falls in $falltime to $input V, stays to 69 us and is back at 79 us
    alterparam dip = $input
    reset
    tran 20n 140u 0 50n
    let last = length(time) - 1
    if time[last] < 139.9u
      echo dropout: transient stopped early
      quit 1
    end

    * settled before the dip
    let before_low = 1e3
    let before_high = -1e3
    meas tran before_low min v(vout) from=35u to=40u
    meas tran before_high max v(vout) from=35u to=40u
    if (before_low < 1.188) | (before_high > 1.212)
      echo dropout: output not settled before the dip with $&before_low to $&before_high V from 35 to 40 us
      quit 1
    end

    * figures
    let output_peak = -1
    meas tran output_peak max v(vout) from=69u to=140u
    if output_peak < 0
      echo dropout: measure failed
      quit 1
    end
    let peak_v = output_peak
    echo "peak_v = $&peak_v"

    * recovery
    * The output must be within 1.2 V +-1% from 50 us after VIN is back to the end of the run.
    let outside = (abs(v(vout) - 1.2) gt 0.012) * (time ge 129u)
    if vecmax(outside) > 0
      let last_outside_us = 1e6 * vecmax(time * outside)
      let final_v = v(vout)[last]
      echo dropout: output does not recover within 1.2 V +-1% by 50 us after VIN is back and is outside until $&last_outside_us us with $&final_v V at 140 us
      quit 1
    end
    destroy all
  end
end
.endc
.end
