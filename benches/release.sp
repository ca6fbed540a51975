* Regulator load-release bench
.include spice/mosilo.spice

* sources
vin vin 0 pwl(0 0 10u {vdd})
vreference reference_source 0 pwl(0 0 10u 0.6)
rreference reference_source vref 1k
xdut vin 0 vref vout 0 0 0 0 mosilo

* load
* The sink follows a control voltage in mA and falls to zero at 0 V, so VOUT never goes below ground.
* It steps from 0.1 to 5 mA at 50 us, releases to 0.1 mA at 80 us and returns to 5 mA at 150 us, 1 us each edge.
vload_control load_control 0 pwl(0 0.1 50u 0.1 51u 5 80u 5 81u 0.1 150u 0.1 151u 5)
bload vout 0 i = 1m*v(load_control)*tanh(v(vout)/0.05)
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=10 m=10

.control
set num_threads=1
save vout vin#branch

* analysis
echo release: load 0.1 to 5 mA at 50 us, back to 0.1 mA at 80 us and to 5 mA at 150 us
tran 20n 180u 0 50n
let last = length(time) - 1
if time[last] < 179.9u
  echo release: transient stopped early
  quit 1
end

* settled before the step
let before_low = 1e3
let before_high = -1e3
meas tran before_low min v(vout) from=40u to=50u
meas tran before_high max v(vout) from=40u to=50u
if (before_low < 1.188) | (before_high > 1.212)
  echo release: output not settled at 0.1 mA with $&before_low to $&before_high V from 40 to 50 us
  quit 1
end

* input current at 0.1 mA, settled and after the release
* ngspice gives the input current a negative sign. The input must carry at least the load's 0.1 mA, so a failed
* measure that keeps its 1, or an input that feeds only leakage, stops the run.
let settled_current = 1
let released_current = 1
meas tran settled_current avg i(vin) from=40u to=50u
meas tran released_current avg i(vin) from=91u to=93u
if (settled_current > -0.1m) | (released_current > -0.1m)
  echo release: measure failed or input current below the 0.1 mA load
  quit 1
end

* output on the load's return
let return_low = 1e3
let return_high = -1e3
meas tran return_low min v(vout) from=150u to=180u
meas tran return_high max v(vout) from=150u to=180u
if (return_low > 1e2) | (return_high < -1e2)
  echo release: output measure failed on the load's return
  quit 1
end

* figures
* The excess keeps its sign, so a current that falls after the release reads negative.
let excess_ua = 1e6*(settled_current - released_current)
let settled_ua = -1e6*settled_current
let return_droop_mv = 1e3*(1.2 - return_low)
let return_peak_v = return_high
echo "settled_ua = $&settled_ua"
echo "excess_ua = $&excess_ua"
echo "return_droop_mv = $&return_droop_mv"
echo "return_peak_v = $&return_peak_v"
.endc
.end
