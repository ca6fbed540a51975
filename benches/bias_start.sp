mosilo_bias start-up bench

* sources
.param tramp=10u
vsupply VIN 0 pwl(0 0 {tramp} {vdd})
vload_n load_n_drain 0 {vdd}
vload_p load_p_drain 0 0

* device under test
xbias VIN 0 VBP VBN mosilo_bias

* load
xload_p load_p_drain VBP VIN VIN sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 mult=24 m=24
xload_n load_n_drain VBN 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 mult=17 m=17
xload_r VBN vbn_filtered 0 sky130_fd_pr__res_high_po_0p35 L=502 mult=1 m=1
xload_f load_n_drain vbn_filtered 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 mult=3 m=3

* sense
* Hold the sense drain at VBN with a bench buffer, so the unit copy carries the master current.
esense sense_hold 0 VBN 0 1
vsense sense_hold sense_drain 0
xsense sense_drain VBN 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 mult=1 m=1

* analysis
.control
set num_threads=1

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
