* Regulator overload bench
.include spice/mosilo.spice

* sources
vin vin 0 pwl(0 0 10u {vdd})
vreference reference_source 0 pwl(0 0 10u 0.6)
rreference reference_source vref 1k
xdut vin 0 vref vout 0 0 0 0 mosilo

* load
rload vout 0 12k
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=10 m=10

* short
* Ramp the switch's conductance from 0 to 5 S (0.2 ohm) and back in 5 ns, so each edge takes a real time.
vshort_control short_control 0 pwl(0 0 40u 0 40.005u 5 60u 5 60.005u 0)
bshort vout short_return i = v(short_control) * v(vout, short_return)
vshort_sense short_return 0 0

.control
set num_threads=1
* Integrate with Gear at a tight truncation error, because the switch's edges against 22 pF ring or overshoot
* by several millivolts with the default trapezoidal rule.
option method=gear trtol=1 reltol=1e-4
save vout i(vshort_sense)

* analysis
echo overload: VOUT at 0.1 mA shorted through 0.2 ohm from 40 to 60 us
tran 20n 140u 0 50n
let last = length(time) - 1
if time[last] < 139.9u
  echo overload: transient stopped early
  quit 1
end

* settled before the short
let before_low = 1e3
let before_high = -1e3
meas tran before_low min v(vout) from=35u to=40u
meas tran before_high max v(vout) from=35u to=40u
if (before_low < 1.188) | (before_high > 1.212)
  echo overload: output not settled before the short with $&before_low to $&before_high V from 35 to 40 us
  quit 1
end

* figures
let short_current = -1
let short_spread = -1
let short_peak = -1
let output_peak = -1
meas tran short_current avg i(vshort_sense) from=55u to=60u
meas tran short_spread pp i(vshort_sense) from=55u to=60u
* Start the peak 100 ns into the short, after the 22 pF has discharged, so it reads the regulator's own current.
meas tran short_peak max i(vshort_sense) from=40.1u to=60u
meas tran output_peak max v(vout) from=60u to=140u
if (short_current le 0) | (short_spread < 0) | (short_peak le 0) | (output_peak < 0)
  echo overload: measure failed or no current through the short
  quit 1
end
if short_spread > 0.05 * short_current
  echo overload: short current not settled with $&short_spread A peak to peak from 55 to 60 us
  quit 1
end
let i_short_ma = 1000 * short_current
let i_short_peak_ma = 1000 * short_peak
let peak_v = output_peak
echo "i_short_ma = $&i_short_ma"
echo "i_short_peak_ma = $&i_short_peak_ma"
echo "peak_v = $&peak_v"

* recovery
* The output must be within 1.2 V +-1% from 50 us after release to the end of the run.
let outside = (abs(v(vout) - 1.2) gt 0.012) * (time ge 110u)
if vecmax(outside) > 0
  let last_outside_us = 1e6 * vecmax(time * outside)
  let final_v = v(vout)[last]
  echo overload: output does not recover within 1.2 V +-1% by 50 us after release and is outside until $&last_outside_us us with $&final_v V at 140 us
  quit 1
end
.endc
.end
