# mosilo datasheet

mosilo is a capacitor-less, low-noise LDO regulator on SKY130 for the LC oscillator of a clock PLL. It makes 1.2 V from a 1.62 to 1.98 V input for loads of 0.1 to 5 mA beside 22 pF of on-chip MIM capacitance, and needs no capacitor at its output beyond that. A PMOS pass device is driven by a three-stage error amplifier with nested Miller compensation. The current source of the amplifier's second stage (M8) takes its bias through a resistor (RF) and the first stage's signal through a capacitor (CF). The bias line's noise is therefore low-pass filtered at the RC corner, about 130 kHz from the model's RF, CF and gate capacitance at tt, and above that corner the second stage pushes and pulls, which doubles its transconductance where the loop crosses unity.

The amplifier's currents follow the load through a sense copy of the pass device, so the regulator draws 48.4 uA with no load at tt (sign-off run, extracted amplifier) and still keeps its margin at 5 mA. A res_high_po minimum load of 19 to 27 uA keeps the pass device conducting with no load (operating points of scratch netlists equal to the schematics of an earlier tree, outside the sign-off; the resistor RLOAD has not changed since). At hot, fast corners a slow pull-up takes the pass gate to VIN once the second stage's output X is at its top, and a sink held at the gate's edge takes the rest of the pass device's leakage.

The pull-up's detector is gated on X's distance from VIN. It passes a copy of the second stage's mirror current to the pull-up only while X is within about 0.18 V of VIN at 110 C (0.13 V at 27 C), so a load release, which leaves X further down, does not trip it, and a reset returns the pull-up's gate to VIN within a microsecond once the drive stops. Beside the sink a slow nanoamp servo charges a 7.2 pF capacitor while the pull-up conducts and X stays at its top, and raises the sink's target, so that a part whose sink ratio comes out low under mismatch still holds its output. The servo moves the target by a few percent a microsecond. A current limit and a release clamp protect the output against a short.

## Block diagram

```
 VREF (0.6 V)                                                  VIN
      |   +--------------- mosilo_ea ------------------------+    |
      +-->| INP  stage 1         stage 2            stage 3  |  +-------------+
          |      lvt PMOS pair   M6 -> PMOS mirror  lvt PMOS | G| mosilo_pass |
  FB ---->| INN  lvt NMOS mirror (Z) -> X           follower |->| lvt PMOS    |--+--> VOUT
          |      (Y)             M8 at X: RF from VBNA,      |  +-------------+  |
          |                      CF from Z                   |                   |
          |      Cm1: VOUT -> Y     Cm2: VOUT -> X           |                   |
          +--------------------------------------------------+                   |
               ^ VBP                                  +--------------------------+
      +--------------+                                | mosilo_divider           |
      | mosilo_bias  |          FB <------------------| R1 || Cbp, R2 with trim  |<-- TRIM[3:0]
      +--------------+                                +--------------------------+
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VIN | supply | input, 1.62 to 1.98 V |
| VSS | supply | ground |
| VREF | input | 0.6 V reference; every figure below has it behind 1 kohm, whose noise counts |
| VOUT | output | 1.2 V, 0.1 to 5 mA, with 22 pF of MIM capacitance at the load |
| TRIM0 to TRIM3 | input | static trim code at VIN or VSS levels, two's complement, 0000 untrimmed |

## Operating conditions

| Quantity | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Input voltage VIN | 1.62 | 1.8 | 1.98 | V |
| Reference VREF | | 0.6 | | V |
| Load current | 0.1 | | 5 | mA |
| Load capacitance, MIM at VOUT | | 22 | | pF |
| Temperature | -10 | 27 | 110 | C |

## Electrical characteristics

Every transistor figure below comes from the sign-off runs of this tree: `signoff run signoff/mosilo.toml`, which ended in SIGNOFF PASS, and `signoff run signoff/mosilo_crossings.toml`, which ended in SIGNOFF OPEN on the no-load current at fs, 1.98 V, 110 C with low passives alone. In both the amplifier `mosilo_ea` is the C-only extraction of its drawn layout and the other three blocks are schematics, so the source column reads "extracted amplifier". Model figures come from the `model` bench of the first, which builds the model from block simulations at tt, ss_cold and ff_hot.

Minimum and maximum are over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -10 C, resistors and capacitors high) and ff_hot (1.98 V, 110 C, low), over the eleven crossings of the README (1.62 and 1.98 V, -10 and 110 C, ss, sf, ff, fs and tt with low or high passives), and over the loads named in the conditions. Typical is tt. A row that names three corners holds at those only. A mismatch row names its crossings and gives its seeded samples' range, with no typical.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output voltage | after start-up, 0.1 and 5 mA | 1.1994 | 1.1997 | 1.2005 | V | extracted amplifier |
| Output under mismatch | 30 samples, 0.1 and 5 mA, untrimmed, three corners | 1.1896 | 1.1899 to 1.2060 | 1.2062 | V | extracted amplifier |
| Output with no load under mismatch | 16 samples at each of fs_hot_high_rlow and fs_hot_high_rhigh (fs, 1.98 V, 110 C), untrimmed | 1.1923 | | 1.2106 | V | extracted amplifier |
| Input current with no load under mismatch | the same 32 samples | 116.4 | | 182.6 | uA | extracted amplifier |
| Line regulation | VIN 1.62 to 1.98 V, 0.1 and 5 mA | 0.058 | 0.211 to 0.247 | 0.897 | mV/V | extracted amplifier |
| Load regulation | 0.1 to 5 mA, without mismatch | 0.0008 | 0.0008 | 0.176 | mV/mA | extracted amplifier |
| Trim step | every step of the 16 codes | 6.42 | 6.51 to 9.47 | 9.49 | mV | extracted amplifier |
| Quiescent current | no load, bias and divider included | 40.7 | 48.4 | 125.5 | uA | extracted amplifier |
| Input current after a load release | 10 us after the load falls from 5 to 0.1 mA in 1 us, less its settled value at 0.1 mA | 0.07 | 0.20 | 3.46 | uA | extracted amplifier |
| Output droop on a load step | load 0.1 to 5 mA in 1 us, no row judges it | 76 | 89 | 463 | mV | extracted amplifier |
| Output peak after that load step | the same step, no row judges it | 1.220 | 1.224 | 1.317 | V | extracted amplifier |
| Output noise density | 1 MHz, 5 mA | 20.30 | 24.30 | 35.30 | nV/rtHz | extracted amplifier |
| Output noise density | 1 MHz, 5 mA, VIN 1.62 and 1.98 V, -10 and 110 C at each of the three corners | 20.30 | 21.82 to 28.99 | 32.10 | nV/rtHz | extracted amplifier |
| Output noise density under mismatch | 1 MHz, 5 mA, 16 samples at fs_hot_low (fs, 1.62 V, 110 C, high passives) | 34.23 | | 36.90 | nV/rtHz | extracted amplifier |
| Output noise density | 1 MHz, 5 mA, three corners | 24.12 | 24.12 | 26.08 | nV/rtHz | model |
| Model against transistors | noise at 1 MHz, 5 mA, three corners | 0.06 | 0.06 | 0.09 | dB | model and extracted amplifier |
| Integrated output noise | 1 kHz to 10 MHz, 5 mA, three corners | 93.0 | 108.5 | 143.6 | uVrms | model |
| Noise drop from the RC network | 1 MHz, 5 mA, against RF shorted | 2.79 | 4.12 | 6.13 | dB | extracted amplifier |
| Phase margin | loads 0.1, 0.3, 1, 3 and 5 mA | 45.9 | 51.1 to 55.8 | 76.3 | deg | extracted amplifier |
| Phase margin | no load | 39.9 | 50.6 | 76.3 | deg | extracted amplifier |
| Phase margin | 0.1 mA, three corners | 71.8 | 72.2 | 73.2 | deg | model |
| Phase margin | 5 mA, three corners | 52.6 | 54.9 | 56.3 | deg | model |
| Unity-gain frequency | 0.1 mA, three corners | 0.59 | 0.71 | 0.71 | MHz | model |
| Unity-gain frequency | 5 mA, three corners | 1.80 | 2.30 | 2.80 | MHz | model |
| PSRR | 100 kHz, 5 mA | 29.6 | 32.2 | 34.4 | dB | extracted amplifier |
| PSRR | 100 kHz, 5 mA, three corners | 30.1 | 32.2 | 34.1 | dB | model |
| Start-up settling to 1% | 10 us input ramp, 0.1 and 5 mA | 16.2 | 19.0 to 20.3 | 27.0 | us | extracted amplifier |
| Start-up peak | 10 us input ramp, 0.1 and 5 mA | | 1.1997 | 1.2005 | V | extracted amplifier |
| Bias start-up time | 10 us input ramp | 8.19 | 10.09 | 11.33 | us | extracted amplifier |
| Bias master current | after 10 us and 1 ms ramps | 0.77 | 1.00 | 1.44 | uA | extracted amplifier |
| Current into a short | VOUT to ground through 0.2 ohm, settled | 9.7 | 12.0 | 17.9 | mA | extracted amplifier |
| Output after a short releases | from a 20 us short | | 1.1997 | 1.2005 | V | extracted amplifier |
| Output after an input dip | VIN to 1.0 or 0.8 V for 28 us, 0.1 mA | 1.1997 | 1.1997 to 1.2572 | 1.2961 | V | extracted amplifier |
| First stage's tail MTAIL, Vsd less Vdsat | 5 mA | 120 | 397 | 778 | mV | extracted amplifier |
| Second stage's source M8, Vds less Vdsat | 5 mA | -11.5 | 546 | 1187 | mV | extracted amplifier |
| Amplifier DC gain | INN to G, pass device as load, 0.1 and 5 mA, tt | 70.4 | 70.4 to 71.5 | 71.5 | dB | extracted amplifier alone, `signoff run signoff/mosilo_ea.toml` |

Two figures lie outside the project's own limits at one crossing each. With no load at fs, 1.98 V, 110 C and low passives the quiescent current is 125.5 uA against 120 uA, because the pass array alone leaks 85 uA there (iq bench with the schematic amplifier, design notes); with high passives it is 119.8 uA. At sf, 1.62 V, -10 C and 5 mA M8 sits 11.5 mV short of saturation, and the rows there still hold (line regulation 0.656 mV/V, phase margin 51.8 deg). The specification's own limits hold at every corner and crossing, and under mismatch at the crossings where the mismatch rows run.

The figures nearest their limits are the phase margin, 45.9 deg at sf_hot_high against 45, the output after an input dip, 1.296 V at ss_cold against 1.3 V, and line regulation, 0.897 mV/V at 0.1 mA at fs_hot_low and fs_hot_high_rhigh against 1 mV/V.

Under device mismatch a part's output moves more with load, because the amplifier's offset follows its load-following bias, so its load regulation exceeds 0.3 mV/mA on some parts, and no row judges load regulation under mismatch.

The RC network's noise drop is 3 dB or more at tt, where the specification judges it, at every corner and at nine of the eleven crossings. It is below 3 dB at two crossings, 2.79 dB at sf_hot_high (sf, 1.98 V, 110 C, low passives) and 2.94 dB at tt_passives_low, where low resistors and capacitors move the RC corner up (rc_gain_db of the noise bench at each crossing).

The stretch goal of 30 dB of PSRR at 100 kHz is met at the three corners, with 30.0 dB at ss_cold the least. At the crossings the rejection reads 29.6 to 34.4 dB, below 30 dB at sf_cold_low, ff_hot_low and sf_hot_low. The stretch goal of 25 nV/rtHz at 1 MHz is met at tt only (24.30 nV/rtHz, with 25.76 at ss_cold and 26.28 at ff_hot). The same transistor .noise integrated from 1 kHz to 10 MHz gives 97.1 to 153.2 uVrms at the three corners (114.6 at tt), 4 to 7% above the model, whose peak near 3.5 MHz is 0.7 dB lower at tt (model bench).

## Noise

![Output noise at 5 mA and tt](noise.png)

The plot shows the output noise density at 5 mA and tt from transistor .noise with the extracted amplifier, from the model, and with RF shorted. Below about 50 kHz the divider's thermal noise dominates: R1 and R2 in parallel give 70 nV/rtHz at FB, which the closed-loop gain of 2 makes 141 nV/rtHz at VOUT; with the first stage's flicker noise next, the model reads 183 nV/rtHz at 1 kHz. Above the corner of R1 and Cbp, near 55 kHz, Cbp bypasses the divider. Between 300 kHz and 1 MHz the RC network keeps the bias line's noise off M8, and with RF shorted the noise at 1 MHz rises by 4.1 dB. Near 3.5 MHz the loop's peaking lifts every source.

The model gives each source's share at 1 MHz and 5 mA:

| Source | tt | ss_cold | ff_hot |
|---|---|---|---|
| Input pair and mirror | 17.49 | 17.33 | 19.58 |
| M6 and the mirror diode Z | 11.18 | 13.89 | 10.23 |
| Divider | 7.83 | 6.36 | 10.31 |
| M7 and M8 | 7.49 | 9.07 | 6.81 |
| Reference resistor, 1 kohm | 4.33 | 4.08 | 4.90 |
| RF | 3.58 | 3.88 | 3.63 |
| Bias block, through VBP | 1.01 | 1.15 | 0.67 |
| Follower and its current source | 0.68 | 0.90 | 1.33 |
| Pass device and its diode | 0.43 | 0.67 | 0.20 |
| Bias line VBNA, through RF and the tail | 0.32 | 0.35 | 0.33 |
| Minimum load and the sinks | 0.00 | 0.00 | 0.00 |
| Sum of powers | 24.12 | 25.50 | 26.08 |

All figures are in nV/rtHz, from the model bench of the sign-off run (`contributions.csv` and the bench's printout at each corner, extracted amplifier). If you need less noise, the first stage is where it must come from. The model runs at the three corners only. At the crossings the transistor .noise reads up to 35.30 nV/rtHz at fs, 1.62 V, 110 C with high passives, and 34.23 to 36.90 nV/rtHz in 16 mismatch samples there (noise bench of the crossings).

## Stability

![Loop gain broken at FB](loop.png)

The loop bench breaks the loop at FB with a Tian probe at five loads and with none, and reads three margins at each: the break at FB, the break at the pass gate, and the damping of the ring after a small VREF step. Its phase margin is the lowest of the three. The plot compares its FB break at 0.1 and 5 mA with the model at tt. At tt the model's margin lies 0.7 deg (0.1 mA) and 1.8 deg (5 mA) above the FB break's, its unity-gain frequency within 1.1%, and its gain within 3.9 dB at 0.1 mA and 0.4 dB at 5 mA from 10 Hz to 10 MHz (model and loop benches of the sign-off run). Above 10 MHz the two part, because the model's capacitances are taken at 1 MHz.

The model's closed-loop poles at tt and 5 mA lie at 54, 57 and 187 kHz, with a complex pair at 1.87 MHz +- 3.05 MHz (damping 0.52) and one more at 9.1 MHz. At 0.1 mA the pair moves to 1.84 MHz +- 0.78 MHz.

The lowest margins over the corners and crossings are 45.9 deg at sf, 1.98 V, 110 C with low passives under load and 39.9 deg at ff, 1.98 V, -10 C with low passives and no load (loop bench of the crossings). The highest the bench reports is 76.3 deg, the step margin of a step that is critically damped, which it takes when both breaks read more.

## Supply rejection

![Supply rejection at 5 mA](psrr.png)

The rejection at 100 kHz is set by the loop gain there, 25.9 dB at 5 mA and tt in the model, and the psrr bench's sweep falls to 0 dB near 3 MHz. The model splits the supply's paths to VOUT at 100 kHz and tt:

| Path | Gain to VOUT (dB) |
|---|---|
| Feedback node FB, through the input pair's n-well | -31.6 |
| Second stage's mirror (M5, M7) | -31.8 |
| Pass device | -50.2 |
| Follower's current source | -56.5 |
| Bias lines VBP, VBNA | -59.2 |
| First stage's tail | -74.4 |

Two paths lead. The input pair's n-well is on VIN, so a ripple couples into FB through the pair's gate-to-well capacitance: the amplifier's block simulation at tt and 5 mA gives 93 nA/V into FB at 100 kHz, about 0.15 pF, against 0.05 nA/V from the divider (model bench). M5 and M7 have their sources at VIN, so a ripple also changes M7's current into X, and X drives the pass gate through the follower. The sum of all paths is -32.2 dB, less than either of the two alone, so they partly cancel.

## Start-up

![Start-up from a 10 us input ramp](startup.png)

VIN and VREF ramp together in 10 us. In the sign-off runs the bias starts in 8.2 to 11.3 us, and VOUT settles within 1% in 16.2 to 27.0 us at every corner and crossing, and peaks at 1.2005 V or less. These runs load VOUT with 0.1 or 5 mA; a start-up with no load at fs, 1.98 V, 110 C is a special case below.

## Trim

![Output against trim code](trim.png)

The trim pins take a static two's complement code, with 0000 as the untrimmed output and about +8 mV a step:

| Code | 1000 | 1100 | 1111 | 0000 | 0001 | 0100 | 0111 |
|---|---|---|---|---|---|---|---|
| Step from 0000 | -8 | -4 | -1 | 0 | +1 | +4 | +7 |
| VOUT at tt (V) | 1.142 | 1.169 | 1.192 | 1.200 | 1.208 | 1.233 | 1.261 |

The steps lie between 6.42 and 9.49 mV at every corner and crossing (sign-off runs, extracted amplifier), and the table's outputs are the trim bench's at tt. They are unequal because the trim sits in the divider's lower leg.

## Model

The model in `model/` is the regulator's small-signal network written node by node: the divider, the two sides of the first stage, the second stage with its diode Z, CF, RF and M8, the local bias line VBNA, the follower, the pass device with the load, and the bias line VBP. Its parameters come from block simulations at the corner being judged, never from the whole regulator's response. Each block (`mosilo_ea`, extracted, `mosilo_pass` with the load, `mosilo_divider` and `mosilo_bias`) is simulated alone with its nodes held at the regulator's bias point. Driving one held node at a time gives the block's admittances, and .noise on each holding source's current gives the block's noise current into that node. The model takes each admittance's conductance at 10 Hz and its capacitance at 1 MHz, builds the nodal equations, and gives the loop gain with the loop opened at FB, the poles, the phase margin, the output noise as each source's power times its transfer to VOUT, and the supply rejection. A sweep of the whole regulator's transistor .noise and .ac at the same corner is the comparison.

Run it through the sign-off at one corner with:

    signoff sim signoff/mosilo.toml model --corner tt

It prints the figures of the table above and writes `noise.csv`, `supply.csv`, `loop.csv`, `contributions.csv` and `parameters.csv` into its run folder. Some of its parameters at tt, from `parameters.csv` of the sign-off run's model bench:

| Parameter | 0.1 mA | 5 mA | Unit |
|---|---|---|---|
| Input pair, current steered per volt (gm_pair) | 23.3 | 81.5 | uS |
| M6 | 27.7 | 50.8 | uS |
| M8 | 31.3 | 71.8 | uS |
| Follower M9 | 0.29 | 0.61 | mS |
| Pass device | 2.2 | 41.0 | mS |
| Output conductance at VOUT | 0.11 | 1.58 | mS |
| RF | 568 | 568 | kohm |
| CF | 1.90 | 1.90 | pF |
| Cm1, Cm2 | 9.40, 4.44 | 9.40, 4.44 | pF |
| Capacitance at G | 3.8 | 7.1 | pF |

The model's limits, which you should know before you use it away from the sign-off's conditions:
- It is linear about one bias point at each load. It says nothing about start-up, slewing, the current limit or dropout.
- Noise sources are summed as powers. RF's noise enters at GATE8 and, with the opposite sign, at VBNA, and the two are taken as uncorrelated, which costs about 4% of RF's share.
- Capacitances are taken at 1 MHz, so the loop gain holds from 10 Hz to about 10 MHz.

## Layout

![Layout of mosilo_ea](layout.png)

The amplifier is drawn by a Magic Tcl script, `layout/mosilo_ea.tcl`, on 71,635 um2 (253.71 x 282.35 um), with the gate's pull-up and its X-top gate, the edge-held leakage sink and its servo included. The input pair is a common-centroid ABBA array of 80/1.25 um a side in both directions with dummies and a guard ring, the first stage's mirror is interdigitated, RF is straight segments of res_high_po, and the Miller capacitors, CF, the pull-up's CTOP, the sink's CSINK, the servo's CSERVO and the release clamp's CRELEASE are MIM. It is clean in DRC and matches its schematic in LVS (`signoff run signoff/mosilo_ea.toml`, SIGNOFF PASS).

## Special cases

- With no load at fs, 1.98 V and 110 C the regulator draws 125.5 uA with low passives, above the project's own 120 uA, and 119.8 uA with high passives, because the pass array alone leaks 85 uA with its gate at VIN there. The loop keeps control: the gate's pull-up takes G to VIN, the edge-held sink takes the rest of the leakage from VOUT, line regulation reads at most 0.439 mV/V with low passives and 0.897 mV/V with high passives, and the no-load step is critically damped (sign-off run of the crossings). Under mismatch the 32 samples at these two crossings hold VOUT within 1.1923 to 1.2106 V and draw 116.4 to 182.6 uA, because a sample whose sink ratio comes out high keeps its higher current.
- At the same crossings a start-up with no load overshoots. During the 10 us input ramp the pass array leaks more than the minimum load and divider take, so VOUT rises to 1.70 and 1.88 V at the two crossings without mismatch and to 1.28 to 1.93 V in the 32 samples, until the sink takes the leakage. The servo moves the sink's target slowly, so VOUT comes back to 1.2 V within about 60 us after the ramp in the slowest sample (scratch copies of the iq bench's runs with a peak print, extracted amplifier, outside the sign-off). No row judges a start-up with no load, because the start-up bench loads VOUT with 0.1 or 5 mA, which takes the leakage. If your load can be off while VIN rises at these conditions, allow for this peak.
- A load step from 0.1 to 5 mA in 1 us, after about 70 us at 0.1 mA, droops VOUT by 76 to 133 mV at the corners and at eight crossings, and by 225 to 463 mV at the three fs, 110 C crossings, where VOUT then peaks at 1.287 to 1.317 V (release bench, printed figures that no row judges). mosilo has no fast load-step path yet.
- At sf, 1.62 V, -10 C and 5 mA, X sits at 0.141 V and M8 11.5 mV short of saturation. sf is the slowest corner of the lvt PMOS devices, so the pass device and the follower need the most gate drive there. Line regulation reads 0.656 mV/V and the margin 51.8 deg there (sign-off run of the crossings).
- Below about 1.3 V of input the bias cannot run, so after a dip VOUT follows VIN until the loop wakes. The dropout peak at ss_cold, 1.296 V, is that wake-up voltage. A recovery ramp of 1 us instead of 10 us overshot to 1.43 to 1.57 V on the circuit before the crossings' fixes (scratch runs on netlists equal to the schematics of that time, not repeated since).
- A short from a 5 mA constant-current load drew 50 to 123 mA for up to 3.5 us before the limit settled at 10 to 16 mA (scratch runs on the circuit before the crossings' fixes, not repeated since).

## Plots

`make plots` redraws every plot here from the last sign-off run with `scripts/plot_datasheet.py` (matplotlib) and the layout with `scripts/plot_layout.py`. All are at tt and name their netlist in the title.
