# mosilo datasheet

mosilo is a capacitor-less, low-noise LDO regulator on SKY130 for the LC oscillator of a clock PLL. It makes 1.2 V from a 1.62 to 1.98 V input for loads of 0.1 to 5 mA beside 22 pF of on-chip MIM capacitance, and needs no capacitor at its output beyond that. A PMOS pass device is driven by a three-stage error amplifier with nested Miller compensation. The current source of the amplifier's second stage (M8) takes its bias through a resistor (RF) and the first stage's signal through a capacitor (CF). The bias line's noise is therefore low-pass filtered at the RC corner, about 130 kHz from the model's RF, CF and gate capacitance at tt, and above that corner the second stage pushes and pulls, which doubles its transconductance where the loop crosses unity.

The amplifier's currents follow the load through a sense copy of the pass device, so the regulator draws 48.6 uA with no load at tt (sign-off run) and still keeps its margin at 5 mA. A res_high_po minimum load of 19 to 27 uA (operating points of netlists equal to the schematics, at every corner and crossing) keeps the pass device conducting with no load. At hot, fast corners a slow pull-up takes the pass gate to VIN once the second stage's output is at its top, and a sink held at the gate's edge takes the rest of the pass device's leakage. A current limit and a release clamp protect the output against a short.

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

Every transistor figure below comes from one run of `.ci/run` on this tree: `signoff run signoff/mosilo.toml`, which ended in SIGNOFF PASS, and `signoff run signoff/mosilo_crossings.toml`, which ended in SIGNOFF OPEN on the no-load current at fs, 1.98 V, 110 C alone. In both the amplifier `mosilo_ea` is the C-only extraction of its drawn layout and the other three blocks are schematics, so the source column reads "extracted amplifier". Model figures come from the `model` bench of the first, which builds the model from block simulations at tt, ss_cold and ff_hot.

Minimum and maximum are over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -10 C, resistors and capacitors high) and ff_hot (1.98 V, 110 C, low), over the eleven crossings of the README (1.62 and 1.98 V, -10 and 110 C, ss, sf, ff, fs and tt with low or high passives), and over the loads named in the conditions. Typical is tt. A row that names three corners holds at those only.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output voltage | after start-up, 0.1 and 5 mA | 1.1996 | 1.1998 | 1.2001 | V | extracted amplifier |
| Output under mismatch | 30 samples, 0.1 and 5 mA, untrimmed, three corners | 1.192 | 1.192 to 1.207 | 1.207 | V | extracted amplifier |
| Line regulation | VIN 1.62 to 1.98 V, 0.1 and 5 mA | 0.067 | 0.122 to 0.150 | 0.372 | mV/V | extracted amplifier |
| Load regulation | 0.1 to 5 mA | 0.0004 | 0.001 | 0.066 | mV/mA | extracted amplifier |
| Trim step | every step of the 16 codes | 6.42 | 6.51 to 9.47 | 9.50 | mV | extracted amplifier |
| Quiescent current | no load, bias and divider included | 40.8 | 48.6 | 130.0 | uA | extracted amplifier |
| Output noise density | 1 MHz, 5 mA | 22.95 | 27.04 | 39.23 | nV/rtHz | extracted amplifier |
| Output noise density | 1 MHz, 5 mA, VIN 1.62 and 1.98 V, -10 and 110 C at each of the three corners | 22.95 | 24.05 to 32.72 | 35.36 | nV/rtHz | extracted amplifier |
| Output noise density | 1 MHz, 5 mA, three corners | 26.83 | 26.83 | 29.82 | nV/rtHz | model |
| Model against transistors | noise at 1 MHz, 5 mA, three corners | 0.07 | 0.07 | 0.11 | dB | model and extracted amplifier |
| Integrated output noise | 1 kHz to 10 MHz, 5 mA, three corners | 96.0 | 111.6 | 143.5 | uVrms | model |
| Noise drop from the RC network | 1 MHz, 5 mA, against RF shorted, tt and the crossings | 2.46 | 3.65 | 5.73 | dB | extracted amplifier |
| Phase margin | loads 0.1, 0.3, 1, 3 and 5 mA | 46.1 | 50.1 to 55.2 | 72.1 | deg | extracted amplifier |
| Phase margin | no load | 41.9 | 49.1 | 53.9 | deg | extracted amplifier |
| Phase margin | 0.1 mA, three corners | 67.2 | 68.0 | 69.0 | deg | model |
| Phase margin | 5 mA, three corners | 53.2 | 54.0 | 54.4 | deg | model |
| Unity-gain frequency | 0.1 mA, three corners | 0.68 | 0.83 | 0.83 | MHz | model |
| Unity-gain frequency | 5 mA, three corners | 1.90 | 2.36 | 2.77 | MHz | model |
| PSRR | 100 kHz, 5 mA | 29.6 | 31.5 | 33.3 | dB | extracted amplifier |
| PSRR | 100 kHz, 5 mA, three corners | 29.9 | 31.5 | 32.9 | dB | model |
| Start-up settling to 1% | 10 us input ramp, 0.1 and 5 mA | 16.3 | 19.0 to 19.9 | 26.1 | us | extracted amplifier |
| Start-up peak | 10 us input ramp, 0.1 and 5 mA | | 1.200 | 1.200 | V | extracted amplifier |
| Bias start-up time | 10 us input ramp | 8.1 | 10.0 | 11.25 | us | extracted amplifier |
| Bias master current | after 10 us and 1 ms ramps | 0.77 | 1.00 | 1.44 | uA | extracted amplifier |
| Current into a short | VOUT to ground through 0.2 ohm, settled | 9.7 | 12.0 | 17.9 | mA | extracted amplifier |
| Output after a short releases | from a 20 us short | | 1.200 | 1.200 | V | extracted amplifier |
| Output after an input dip | VIN to 1.0 or 0.8 V for 28 us, 0.1 mA | 1.200 | 1.200 to 1.255 | 1.291 | V | extracted amplifier |
| First stage's tail MTAIL, Vsd less Vdsat | 5 mA | 65 | 333 | 706 | mV | extracted amplifier |
| Second stage's source M8, Vds less Vdsat | 5 mA | -11.5 | 546 | 1187 | mV | extracted amplifier |
| Amplifier DC gain | INN to G, pass device as load, 0.1 and 5 mA, tt | 72.2 | 72.2 to 75.9 | 75.9 | dB | extracted amplifier alone, `signoff run signoff/mosilo_ea.toml` |

Two figures lie outside the project's own limits at one crossing each. With no load at fs, 1.98 V, 110 C the quiescent current is 130.0 uA with low passives and 122.3 uA with high passives, against 120 uA, because the pass array alone leaks 85 uA there. At sf, 1.62 V, -10 C and 5 mA M8 sits 11.5 mV short of saturation; the rows there still hold (line regulation 0.350 mV/V, phase margin 49.4 deg). The specification's own limits hold at every corner and crossing.

The RC network's noise drop is 3 dB or more at tt, where the specification judges it, and at eight of the eleven crossings. It is below 3 dB at three: 2.46 dB at sf_hot_high (sf, 1.98 V, 110 C, low passives), 2.57 at tt_passives_low and 2.68 at ff_cold_high (ff, 1.98 V, -10 C, low), where low resistors and capacitors move the RC corner up.

The stretch goals of the specification, 25 nV/rtHz at 1 MHz and 30 dB of PSRR at 100 kHz, are not met: 27.04 to 30.09 nV/rtHz at the three corners, and 29.9 dB at ss_cold. The same transistor .noise integrated from 1 kHz to 10 MHz gives 100.6 to 153.7 uVrms at the three corners (118.1 at tt), 5 to 7% above the model, whose peak near 3.5 MHz is 0.8 dB lower.

## Noise

![Output noise at 5 mA and tt](noise.png)

The plot shows the output noise density at 5 mA and tt from transistor .noise with the extracted amplifier, from the model, and with RF shorted. Below about 50 kHz the divider's thermal noise dominates: R1 and R2 in parallel give 70 nV/rtHz at FB, which the closed-loop gain of 2 makes 141 nV/rtHz at VOUT; with the first stage's flicker noise next, the model reads 184 nV/rtHz at 1 kHz. Above the corner of R1 and Cbp, near 55 kHz, Cbp bypasses the divider. Between 300 kHz and 1 MHz the RC network keeps the bias line's noise off M8, and with RF shorted the noise at 1 MHz rises by 3.6 dB. Near 3.5 MHz the loop's peaking lifts every source.

The model gives each source's share at 1 MHz and 5 mA:

| Source | tt | ss_cold | ff_hot |
|---|---|---|---|
| Input pair and mirror | 21.27 | 20.76 | 24.16 |
| M6 and the mirror diode Z | 10.90 | 13.13 | 10.32 |
| Divider | 7.85 | 6.42 | 10.31 |
| M7 and M8 | 7.30 | 8.58 | 6.86 |
| Reference resistor, 1 kohm | 4.37 | 4.13 | 4.94 |
| RF | 3.49 | 3.66 | 3.65 |
| Bias block, through VBP | 1.22 | 1.31 | 0.94 |
| Bias line VBNA, through RF and the tail | 0.64 | 0.64 | 0.72 |
| Follower and its current source | 0.66 | 0.85 | 2.55 |
| Pass device and its diode | 0.42 | 0.63 | 0.20 |
| Minimum load and leakage sink | 0.00 | 0.00 | 0.00 |
| Sum of powers | 26.83 | 27.42 | 29.82 |

All figures are in nV/rtHz, from the model bench of the sign-off run. If you need less noise, the first stage is where it must come from. The model runs at the three corners only; at the crossings the transistor .noise reads up to 39.23 nV/rtHz at fs, 1.62 V, 110 C with high passives.

## Stability

![Loop gain broken at FB](loop.png)

The loop bench breaks the loop at FB with a Tian probe at five loads and with none, and reads three margins at each: the break at FB, the break at the pass gate, and the damping of the ring after a small VREF step. Its phase margin is the lowest of the three. The plot compares its FB break at 0.1 and 5 mA with the model at tt. The model's margin lies 1.0 deg (0.1 mA) and 2.1 deg (5 mA) above the FB break's, its unity-gain frequency within 1.1%, and its gain within 3.7 dB at 0.1 mA and 0.4 dB at 5 mA from 10 Hz to 10 MHz. Above 10 MHz the two part, because the model's capacitances are taken at 1 MHz.

The model's closed-loop poles at tt and 5 mA lie at 54, 57 and 196 kHz, with a complex pair at 1.83 MHz +- 3.07 MHz (damping 0.51) and one more at 10.6 MHz. At 0.1 mA the pair moves to 1.45 MHz +- 1.19 MHz.

The lowest margins over the corners and crossings are 46.1 deg at sf, 1.98 V, 110 C with low passives under load and 41.9 deg at ff, 1.62 V, 110 C with high passives and no load (loop bench of the crossings).

## Supply rejection

![Supply rejection at 5 mA](psrr.png)

The rejection at 100 kHz is set by the loop gain there, 26.3 dB at 5 mA and tt in the model, and the psrr bench's sweep falls to 0 dB near 3 MHz. The model splits the supply's paths to VOUT at 100 kHz and tt:

| Path | Gain to VOUT (dB) |
|---|---|
| Feedback node FB, through the input pair's n-well | -31.7 |
| Second stage's mirror (M5, M7) | -32.5 |
| Pass device | -50.2 |
| Bias lines VBP, VBNA | -56.3 |
| Follower's current source | -57.2 |
| First stage's tail | -78.1 |

Two paths lead. The input pair's n-well is on VIN, so a ripple couples into FB through the pair's gate-to-well capacitance: the amplifier's block simulation at tt and 5 mA gives 91 nA/V into FB at 100 kHz, about 0.15 pF, against 0.05 nA/V from the divider. M5 and M7 have their sources at VIN, so a ripple also changes M7's current into X, and X drives the pass gate through the follower. The sum of all paths is -31.5 dB, about what each of the two gives alone, so they do not add in phase.

## Start-up

![Start-up from a 10 us input ramp](startup.png)

VIN and VREF ramp together in 10 us. In the sign-off runs the bias starts in 8.1 to 11.25 us, and VOUT settles within 1% in 16.3 to 26.1 us at every corner and crossing, and peaks at 1.2001 V or less.

## Trim

![Output against trim code](trim.png)

The trim pins take a static two's complement code, with 0000 as the untrimmed output and about +8 mV a step:

| Code | 1000 | 1100 | 1111 | 0000 | 0001 | 0100 | 0111 |
|---|---|---|---|---|---|---|---|
| Step from 0000 | -8 | -4 | -1 | 0 | +1 | +4 | +7 |
| VOUT at tt (V) | 1.142 | 1.169 | 1.192 | 1.200 | 1.208 | 1.233 | 1.261 |

The steps lie between 6.4 and 9.5 mV at every corner and crossing (sign-off runs). They are unequal because the trim sits in the divider's lower leg.

## Model

The model in `model/` is the regulator's small-signal network written node by node: the divider, the two sides of the first stage, the second stage with its diode Z, CF, RF and M8, the local bias line VBNA, the follower, the pass device with the load, and the bias line VBP. Its parameters come from block simulations at the corner being judged, never from the whole regulator's response. Each block (`mosilo_ea`, extracted, `mosilo_pass` with the load, `mosilo_divider` and `mosilo_bias`) is simulated alone with its nodes held at the regulator's bias point. Driving one held node at a time gives the block's admittances, and .noise on each holding source's current gives the block's noise current into that node. The model takes each admittance's conductance at 10 Hz and its capacitance at 1 MHz, builds the nodal equations, and gives the loop gain with the loop opened at FB, the poles, the phase margin, the output noise as each source's power times its transfer to VOUT, and the supply rejection. A sweep of the whole regulator's transistor .noise and .ac at the same corner is the comparison.

Run it through the sign-off at one corner with:

    signoff sim signoff/mosilo.toml model --corner tt

It prints the figures of the table above and writes `noise.csv`, `supply.csv`, `loop.csv`, `contributions.csv` and `parameters.csv` into its run folder. Some of its parameters at tt:

| Parameter | 0.1 mA | 5 mA | Unit |
|---|---|---|---|
| Input pair, current steered per volt (gm_pair) | 21.8 | 67.3 | uS |
| M6 | 27.7 | 50.8 | uS |
| M8 | 31.3 | 71.8 | uS |
| Follower M9 | 0.29 | 0.61 | mS |
| Pass device | 2.2 | 41.0 | mS |
| Output conductance at VOUT | 0.11 | 1.58 | mS |
| RF | 568 | 568 | kohm |
| CF | 1.90 | 1.90 | pF |
| Cm1, Cm2 | 7.54, 4.44 | 7.54, 4.44 | pF |
| Capacitance at G | 3.8 | 7.1 | pF |

The model's limits, which you should know before you use it away from the sign-off's conditions:
- It is linear about one bias point at each load. It says nothing about start-up, slewing, the current limit or dropout.
- Noise sources are summed as powers. RF's noise enters at GATE8 and, with the opposite sign, at VBNA, and the two are taken as uncorrelated, which costs about 4% of RF's share.
- Capacitances are taken at 1 MHz, so the loop gain holds from 10 Hz to about 10 MHz.

## Layout

![Layout of mosilo_ea](layout.png)

The amplifier is drawn by a Magic Tcl script, `layout/mosilo_ea.tcl`, on 48,474 um2, the gate's pull-up and the edge-held leakage sink included. The input pair is a common-centroid ABBA array in both directions with dummies and a guard ring, the first stage's mirror is interdigitated, RF is straight segments of res_high_po, and the Miller capacitors, CF, the pull-up's CTOP and the sink's CSINK are MIM. It is clean in DRC and matches its schematic in LVS (`signoff run signoff/mosilo_ea.toml`).

## Special cases

- With no load at fs, 1.98 V and 110 C the regulator draws 122.3 to 130.0 uA, above the project's own 120 uA, because the pass array alone leaks 85 uA with its gate at VIN there. The loop keeps control: the gate's pull-up takes G to within about 11 mV of VIN, the edge-held sink takes the rest of the leakage from VOUT, line regulation reads 0.34 to 0.37 mV/V and the no-load margin 42.6 deg or more (sign-off run of the crossings).
- At sf, 1.62 V, -10 C and 5 mA, X sits at 0.141 V and M8 11.5 mV short of saturation. sf is the slowest corner of the lvt PMOS devices, so the pass device and the follower need the most gate drive there. Line regulation reads 0.350 mV/V and the margin 49.4 deg there (sign-off run of the crossings).
- Below about 1.3 V of input the bias cannot run, so after a dip VOUT follows VIN until the loop wakes. The dropout peak at ss_cold, 1.291 V, is that wake-up voltage. A recovery ramp of 1 us instead of 10 us overshot to 1.43 to 1.57 V on the circuit before the crossings' fixes (scratch runs on netlists equal to the schematics of that time, not repeated since).
- A short from a 5 mA constant-current load drew 50 to 123 mA for up to 3.5 us before the limit settled at 10 to 16 mA (scratch runs on the circuit before the crossings' fixes, not repeated since).

## Plots

`make plots` redraws every plot here from the last sign-off run with `scripts/plot_datasheet.py` (matplotlib) and the layout with `scripts/plot_layout.py`. All are at tt and name their netlist in the title.
