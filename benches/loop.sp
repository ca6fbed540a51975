* Regulator loop-gain bench
.include spice/mosilo.spice

* sources
.param iload=5m
vin vin 0 {vdd}
vreference reference_source 0 pwl(0 0.6 1u 0.6 1.01u 0.61)
rreference reference_source vref 1k
xdut vin 0 vref vout fb fb_amp g g_pass 0 0 0 0 mosilo_core

* probes
* Tian probes: a series source with its plus side toward the receiving net, and a shunt source into
* the driving net. Every loop passes through G, so the G break opens the Miller loops as well.
vprobe_fb fb_amp fb dc 0 ac 0
iprobe_fb 0 fb dc 0 ac 0
vprobe_g g_pass g dc 0 ac 0
iprobe_g 0 g dc 0 ac 0

* load
* A DC sink is the hardest load for the loop; the nodeset keeps the operating point on the regulating branch.
iload vout 0 {iload}
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=10 m=10
.nodeset v(vout)=1.2 v(fb)=0.6 v(fb_amp)=0.6

.control
set num_threads=1
let pm_lowest = 1000

* analysis
foreach load 0.1m 0.3m 1m 3m 5m 0
  alterparam iload = $load
  reset
  op
  if abs(v(vout) - 1.2) > 0.05
    echo loop: operating point off the regulating branch at load $load, vout $&v(vout)
    quit 1
  end
  destroy all

  foreach break fb g
    * run the voltage injection
    alter vprobe_$break acmag = 1
    alter iprobe_$break acmag = 0
    ac dec 20 10 1g
    let v_voltage = v($break)
    let i_voltage = i(vprobe_$break)
    set voltage_plot = $curplot

    * run the current injection
    alter vprobe_$break acmag = 0
    alter iprobe_$break acmag = 1
    ac dec 20 10 1g
    let v_current = v($break)
    let i_current = i(vprobe_$break)
    alter iprobe_$break acmag = 0

    * combine into the loop gain
    let product = {$voltage_plot}.i_voltage*v_current - {$voltage_plot}.v_voltage*i_current
    let gain = -1/(1 - 1/(2*product - {$voltage_plot}.v_voltage - i_current))
    let gain_db = db(gain)
    let phase = 180/pi*cph(gain)

    * find the lowest margin over every unity crossing
    let count = length(gain_db)
    let index = 0
    let crossings = 0
    let margin = 1000
    let crossover = 0
    while index < count - 1
      if (gain_db[index] ge 0) & (gain_db[index + 1] lt 0)
        * Interpolate to the crossing and take the distance to the critical point modulo 360 degrees.
        * The gate break leaves VOUT-Cm1-Y-X-Cm2 closed, so the opened loop has right-half-plane poles
        * and its phase rises from DC; whether the loop is stable is judged by the step below.
        let fraction = gain_db[index]/(gain_db[index] - gain_db[index + 1])
        let crossing_phase = phase[index] + fraction*(phase[index + 1] - phase[index])
        let wrapped = crossing_phase - 360*floor((crossing_phase + 180)/360)
        let candidate = 180 - abs(wrapped)
        let crossings = crossings + 1
        if candidate < margin
          let margin = candidate
          let crossover = frequency[index] + fraction*(frequency[index + 1] - frequency[index])
        end
      end
      let index = index + 1
    end
    if crossings = 0
      echo loop: no unity crossing at load $load, break $break
      quit 1
    end
    let dc_gain_db = gain_db[0]
    let crossover_mhz = crossover/1e6
    echo loop: load $load break $break dc_gain_db $&dc_gain_db crossover_mhz $&crossover_mhz margin $&margin
    if $load eq 0
      echo "pm_noload_deg = $&margin"
    else
      echo "pm_deg = $&margin"
      if margin < pm_lowest
        let pm_lowest = margin
      end
    end
    destroy all
  end

  * check that a small reference step decays
  * A loop with right-half-plane poles can still show a margin at a break, so its ringing must die out.
  tran 5n 15u 0 20n
  let last = length(time) - 1
  if time[last] < 14.9u
    echo loop: step transient stopped early at load $load
    quit 1
  end
  let final = mean(v(vout)[last-40,last])
  let deviation = abs(v(vout) - final)
  let early = -1
  let late = -1
  meas tran early max deviation from=1.5u to=4u
  meas tran late max deviation from=11u to=14u
  if (early < 0) | (late < 0)
    echo loop: step measure failed at load $load
    quit 1
  end
  let early_mv = 1000*early
  let late_mv = 1000*late
  echo loop: load $load step early_mv $&early_mv late_mv $&late_mv
  let decays = 0
  if (late < 0.5*early) | (late < 0.2m)
    let decays = 1
  end
  if $load eq 0
    * report only: the specification's load range starts at 0.1 mA
    echo "step_noload_decays = $&decays"
  else
    if decays = 0
      echo loop: ringing does not decay at load $load
      quit 1
    end
  end
  destroy all
end

* figures
echo loop: lowest margin $&pm_lowest
.endc
.end
