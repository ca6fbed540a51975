mosilo_bias start-up bench
.include spice/mosilo.spice

* sources
.param tramp=10u
vsupply VIN 0 pwl(0 0 {tramp} {vdd})
vreference reference_source 0 pwl(0 0 {tramp} 0.6)
rreference reference_source vref 1k

* device under test
* The bias block runs inside the whole regulator, so VBP carries the amplifier's real load.
xdut VIN 0 vref vout fb fb g g 0 0 0 0 mosilo_core

* load
rload vout 0 12k
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=10 m=10

* sense
* Hold the sense drain at VBN with a bench buffer, so a copy of the core's diode M1 carries the master current.
esense sense_hold 0 xdut.vbn 0 1
vsense sense_hold sense_drain 0
xsense sense_drain xdut.vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=32 nf=1 mult=1 m=1

* analysis
.control
set num_threads=1
save vsense#branch

* run the 10 us ramp
echo "run: 10 us ramp"
tran 10n 100u 0 20n
let i_master = vsense#branch
let last = length(i_master) - 1
let i_settled = i_master[last]
let outside = abs(i_master - i_settled) gt 0.1 * i_settled
let t_last_outside = vecmax(time * outside)

* figures
if i_settled < 0.1u
  echo "error: no start-up, master current stays at leakage"
  quit 1
end
if t_last_outside ge time[last - 1]
  echo "error: master current never settles within 10%"
  quit 1
end
let start_us = t_last_outside * 1e6
let i_master_ua = i_settled * 1e6
echo "start_us = $&start_us"
echo "i_master_ua = $&i_master_ua"

* run the 1 ms ramp
echo "run: 1 ms ramp"
alterparam tramp=1m
reset
tran 100n 1.05m 0 1u
let i_master = vsense#branch
let last = length(i_master) - 1
let i_settled = i_master[last]

* figures
if i_settled < 0.1u
  echo "error: no start-up, master current stays at leakage"
  quit 1
end
let i_master_ua = i_settled * 1e6
echo "i_master_ua = $&i_master_ua"
quit 0
.endc

.end
