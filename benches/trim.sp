* Regulator trim bench
* Steps the trim code from -8 to +7 and reports every 8 mV output step.
* The sign-off tool supplies models, leaf cells and the parameter vdd.

.include spice/mosilo.spice

* sources
* Power up with code 1000 (-8) for 40 us, then hold each code for 20 us in order of value.
* Start at -8 because a trim step settles with R1*Cbp (3.5 us at ss), and a jump from
* 0000 to 1000 would still be 0.5 mV off after one window.
.param start=40u window=20u edge=5n
.csparam start={start}
.csparam window={window}
.csparam stop={start+16*window}
vin vin 0 pwl(0 0 10u {vdd})
vreference reference_source 0 pwl(0 0 10u 0.6)
rreference reference_source vref 1k
vtrim3 t3 0 pwl(0 0 10u {vdd} {start+8*window} {vdd} {start+8*window+edge} 0)
vtrim2 t2 0 pulse(0 {vdd} {start+4*window} {edge} {edge} {4*window-edge} {8*window})
vtrim1 t1 0 pulse(0 {vdd} {start+2*window} {edge} {edge} {2*window-edge} {4*window})
vtrim0 t0 0 pulse(0 {vdd} {start+window} {edge} {edge} {window-edge} {2*window})
xdut vin 0 vref vout t0 t1 t2 t3 mosilo

* load
* Keep m beside MF: the kit's MIM subcircuit ignores MF, so MF alone gives 2.2 pF.
rload vout 0 480
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=10 m=10

.control
set num_threads=1
save vout

* analysis
echo trim bench: stepping codes -8 to +7
let final_time = 0
tran 20n $&stop 0 100n
let final_time = time[length(time)-1]
if final_time < stop - 1n
  echo trim bench: transient stopped early
  quit 1
end

* figures
* Average VOUT over the last 5 us of each window, code -8 first.
let averages = vector(16)
let index = 0
while index < 16
  let window_end = start + window*(index + 1) - 10n
  let window_start = window_end - 5u
  let window_average = -1e30
  meas tran window_average avg v(vout) from=$&window_start to=$&window_end
  * Fail a window past the end too: ngspice then returns 0 without an error.
  if window_average < -1e29 | window_end > final_time
    echo trim bench: measure failed in window $&index
    quit 1
  end
  let averages[index] = window_average
  let code = index - 8
  echo code $&code vout_v $&window_average
  let index = index + 1
end
* Print the steps between neighbouring codes, -8 to -7 first.
let index = 1
while index < 16
  let step_mv = 1000*(averages[index] - averages[index - 1])
  print step_mv
  let index = index + 1
end
let vout_min_v = vecmin(averages)
let vout_max_v = vecmax(averages)
print vout_min_v
print vout_max_v
.endc

.end
