* Regulator loop-gain bench
.include spice/mosilo.spice

* sources
* loop_order runs the no-load case last (0), first (1) or alone (2); every order must give the same figures.
.param iload=5m loop_order=0
.csparam loop_order={loop_order}
vin vin 0 {vdd}
vreference reference_source 0 pwl(0 0.6 1u 0.6 1.01u 0.61)
rreference reference_source vref 1k
xdut vin 0 vref vout fb fb_amp g g_pass 0 0 0 0 mosilo_core

* probes
* Tian probes: a series source with its plus side toward the receiving net, and a shunt source into
* the driving net. The G break opens the Miller loops through the pass device as well.
vprobe_fb fb_amp fb dc 0 ac 0
iprobe_fb 0 fb dc 0 ac 0
vprobe_g g_pass g dc 0 ac 0
iprobe_g 0 g dc 0 ac 0

* load
* A DC sink is the hardest load for the loop; the nodeset keeps the operating point on the regulating branch.
bload vout 0 i = {iload}*tanh(v(vout)/0.05)
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=10 m=10
.nodeset v(vout)=1.2 v(fb)=0.6 v(fb_amp)=0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let pm_lowest = 1000

* choose the loads' order
* Quote each load: set turns a bare number into 0.0001, which would rename the loop gain's files.
set loads = ( "0.1m" "0.3m" "1m" "3m" "5m" "0" )
if loop_order = 1
  set loads = ( "0" "0.1m" "0.3m" "1m" "3m" "5m" )
end
if loop_order = 2
  set loads = ( "0" )
end

* analysis
foreach load $loads
  if $load eq 0
    set suffix = _noload_deg
  else
    set suffix = _deg
  end

  * rebuild the circuit at this load
  * alterparam acts only through reset, which builds the circuit again from the deck and drops the probes'
  * alters. Each op, ac and tran then solves its operating point from the nodeset, not from the analysis
  * before, so the loads' order changes no figure.
  alterparam iload = $load
  reset
  * A failed operating point leaves no v(vout), and ngspice skips an if on a missing vector without a
  * word, so the check reads a copy that starts below zero.
  let vout_op = -1
  op
  let vout_op = v(vout)
  if abs(vout_op - 1.2) > 0.05
    echo loop: operating point failed or off the regulating branch at load $load, vout $&vout_op
    quit 1
  end
  destroy all
  let lowest = 1000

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
    * cph unwraps the phase from the lowest frequency, so a loop past the critical point reads negative.
    let product = {$voltage_plot}.i_voltage*v_current - {$voltage_plot}.v_voltage*i_current
    let gain = -1/(1 - 1/(2*product - {$voltage_plot}.v_voltage - i_current))
    let gain_db = db(gain)
    let phase = 180/pi*cph(gain)

    * write the loop gain at 0.1 and 5 mA for the datasheet plot
    * strcmp sets its flag to 0 when the strings are equal, so this writes the FB break only.
    strcmp other_break $break "fb"
    if ($other_break = 0) & (($load eq 0.1m) | ($load eq 5m))
      wrdata loop_gain_{$load}.txt gain_db phase
    end

    * find the lowest margin over every unity crossing
    * The gate break leaves VOUT-Cm1-Y-X-Cm2 closed, so the loop opened there can have right-half-plane
    * poles, whose phase rises from DC by a full turn or more. Each margin is taken on the principal
    * branch, -180 to 180 deg, and the step below judges whether such a loop is stable.
    let count = length(gain_db)
    let index = 0
    let crossings = 0
    let margin = 1000
    let crossover = 0
    while index < count - 1
      if (gain_db[index] ge 0) & (gain_db[index + 1] lt 0)
        let fraction = gain_db[index]/(gain_db[index] - gain_db[index + 1])
        let candidate = 180 + phase[index] + fraction*(phase[index + 1] - phase[index])
        let candidate = candidate - 360*floor((candidate + 180)/360)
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
    echo "{$break}_margin{$suffix} = $&margin"
    if margin < lowest
      let lowest = margin
    end
    destroy all
  end

  * run a small reference step
  tran 5n 15u 0 2n
  let last = length(time) - 1
  if time[last] < 14.9u
    echo loop: step transient stopped early at load $load
    quit 1
  end

  * take the slope of FB after the edge
  * The loop holds FB to VREF, so the divider's slow R1*Cbp settling, half of the step at VOUT, is small
  * at FB and smaller still in its slope. The edge reaches FB through the input pair's capacitance, and FB
  * falls back over the next few tens of nanoseconds, so reading starts 50 ns after the edge.
  linearize v(fb)
  let slope = deriv(v(fb))
  let count = length(slope)
  let index = 0
  while time[index] < 1.06u
    let index = index + 1
  end

  * check that FB answers the step
  * A step that settles inside the window reaches at least its mean slope, 10 mV over 14 us.
  let largest = vecmax(abs(slope[index, count - 1]))
  let responds = largest gt 10m/14u
  if responds = 0
    echo loop: no step response at FB at load $load
    quit 1
  end

  * find the ring's peaks in the slope
  * A peak counts when it lies 1% of the largest slope away from zero and the slope then turns back by as
  * much. The R1*Cbp settling and the solver's noise stay near 0.1% there, so a ring below this floor, even
  * one that never decays, reads as no ring, and a peak under it starts the count again.
  let floor = 0.01*largest

  * check for a step with no overshoot
  * A slope that stays within the floor of one sign from its largest peak on and has died out by the end
  * belongs to a step with no overshoot. A slower mode beside the main one can still leave a bump of the
  * same sign in it, which is no ring, so such a step reads as critically damped. The window starts at
  * the largest peak because the edge's feedthrough can still pull the slope the other way before it.
  let peak_index = index
  while abs(slope[peak_index]) < largest
    let peak_index = peak_index + 1
  end
  let after_peak = slope[peak_index, count - 1]
  let monotonic = (vecmin(after_peak) gt -floor) | (vecmax(after_peak) lt floor)
  let settled = vecmax(abs(slope[count - 200, count - 1])) lt floor
  let monotonic = monotonic & settled
  let direction = 2*(slope[index + 1] gt slope[index]) - 1
  let extreme = slope[index]
  let peaks = 0
  let counted = 0
  let first = 0
  let second = 0
  let third = 0
  let zeta = 1
  while index < count
    let value = slope[index]
    if direction*(value - extreme) > 0
      let extreme = value
    else
      if direction*(extreme - value) > floor
        if abs(extreme) lt floor
          let peaks = 0
        else
          let first = second
          let second = third
          let third = extreme
          let peaks = peaks + 1
          let counted = counted + 1

          * read the damping of the last full period
          * The last period belongs to the slowest mode, and its two peaks on the same side of zero shift
          * alike with the slow settling. With only two peaks, a half period is read instead.
          if (peaks ge 2) & (monotonic = 0)
            if second*third ge 0
              echo loop: ring peaks at load $load do not alternate about zero
              quit 1
            end
          end
          if (peaks = 2) & (monotonic = 0)
            let decrement = ln(-second/third)
            let zeta = decrement/sqrt(pi^2 + decrement^2)
          end
          if (peaks ge 3) & (monotonic = 0)
            let decrement = ln(first/third)
            let zeta = decrement/sqrt(4*pi^2 + decrement^2)
          end
        end
        let direction = -direction
        let extreme = value
      end
    end
    let index = index + 1
  end

  * check that the ring has died out over the last microsecond or left enough peaks
  if (settled = 0) & (peaks < 3)
    echo loop: only $&peaks ring peaks at load $load before the step ends
    quit 1
  end

  * turn the damping into an equivalent margin
  * This is the phase margin of a second-order loop with the same closed-loop damping. A slope with a
  * single peak and no ring reads as critically damped, and a growing ring as a negative damping.
  let step_margin = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
  echo loop: load $load step peaks $&counted zeta $&zeta
  echo "step_margin{$suffix} = $&step_margin"
  if step_margin < lowest
    let lowest = step_margin
  end

  * take the lowest of the three measures
  echo "pm{$suffix} = $&lowest"
  if ($load ne 0) & (lowest < pm_lowest)
    let pm_lowest = lowest
  end
  destroy all
end

* figures
if pm_lowest < 1000
  echo loop: lowest margin $&pm_lowest
end
.endc
.end
