* Regulator quiescent current bench
.include spice/mosilo.spice

* sources
vin vin 0 pwl(0 0 10u {vdd})
vreference reference_source 0 pwl(0 0 10u 0.6)
rreference reference_source vref 1k
xdut vin 0 vref vout 0 0 0 0 mosilo

* load
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=10 m=10

.control
set num_threads=1
save vout vin#branch

* analysis
* Run 200 us, because with no load at fs, 1.98 V, 110 C the start-up lifts VOUT and the sink's slow servo
* takes up to about 60 us under mismatch to bring it back to 1.2 V.
tran 20n 200u 0 50n
let last = length(time) - 1
if time[last] < 199.9u
  echo iq: transient stopped early
  quit 1
end

* figures
let supply_current = -1
let spread = -1
meas tran supply_current avg i(vin) from=180u to=200u
meas tran spread pp v(vout) from=180u to=200u
if spread < 0
  echo iq: measure failed
  quit 1
end
* The supply current is negative in ngspice's sign convention, so a failed measure would read as -1.
if supply_current > -0.1u
  echo iq: measure failed or no current drawn
  quit 1
end
if spread > 1m
  echo iq: output varies by $&spread V with no load
  quit 1
end
let iq_ua = -1e6*supply_current
let vout_noload_v = mean(v(vout)[last-40,last])
echo "iq_ua = $&iq_ua"
echo "vout_noload_v = $&vout_noload_v"
.endc
.end
