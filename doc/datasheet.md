# mosilo datasheet

mosilo is a capacitor-less, low-noise LDO regulator on SKY130 for the LC oscillator of a clock PLL. It makes 1.2 V from a 1.62 to 1.98 V input for loads of 0.1 to 5 mA beside 22 pF of on-chip MIM capacitance, and needs no capacitor at its output beyond that. A PMOS pass device is driven by a three-stage error amplifier with nested Miller compensation. The current source of the amplifier's second stage (M8) takes its bias through a resistor (RF) and the first stage's signal through a capacitor (CF). The bias line's noise is therefore low-pass filtered at the RC corner, about 130 kHz from the model's RF, CF and gate capacitance at tt, and above that corner the second stage pushes and pulls, which doubles its transconductance where the loop crosses unity.

The amplifier's currents follow the load through a sense copy of the pass device, so the regulator draws 48.1 uA with no load at tt (sign-off run) and still keeps its margin at 5 mA. A res_high_po minimum load of 19 to 27 uA (operating points of netlists equal to the schematics, at every corner and crossing) keeps the pass device conducting with no load, a sink that tracks the pass device's leakage takes over at hot, fast corners, and a current limit and a release clamp protect the output against a short.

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

Every transistor figure below comes from one sign-off run of this tree, `signoff run signoff/mosilo.toml`, which ended in SIGNOFF PASS. In that run the amplifier `mosilo_ea` is the C-only extraction of its drawn layout and the other three blocks are schematics, so the source column reads "extracted amplifier". Model figures come from the same run's `model` bench, which builds the model from block simulations at each corner. Minimum and maximum are over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -10 C, resistors and capacitors high) and ff_hot (1.98 V, 110 C, low) and over the loads named in the conditions, and typical is tt.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output voltage | after start-up, 0.1 and 5 mA | 1.1997 | 1.1998 | 1.2000 | V | extracted amplifier |
| Output under mismatch | 30 samples, 0.1 and 5 mA, untrimmed | 1.193 | 1.193 to 1.208 | 1.209 | V | extracted amplifier |
| Line regulation | VIN 1.62 to 1.98 V, 0.1 and 5 mA | 0.019 | 0.097 to 0.131 | 0.350 | mV/V | extracted amplifier |
| Load regulation | 0.1 to 5 mA | 0.005 | 0.005 | 0.051 | mV/mA | extracted amplifier |
| Trim step | every step of the 16 codes | 6.48 | 6.51 to 9.47 | 9.47 | mV | extracted amplifier |
| Quiescent current | no load, bias and divider included | 41.7 | 48.1 | 108.4 | uA | extracted amplifier |
| Output noise density | 1 MHz, 5 mA | 28.95 | 29.00 | 32.30 | nV/rtHz | extracted amplifier |
| Output noise density | 1 MHz, 5 mA, VIN 1.62 and 1.98 V, -10 and 110 C at each corner | 24.95 | 26.1 to 34.8 | 37.7 | nV/rtHz | extracted amplifier |
| Output noise density | 1 MHz, 5 mA | 28.41 | 28.54 | 31.50 | nV/rtHz | model |
| Model against transistors | noise at 1 MHz, 5 mA | 0.14 | 0.14 | 0.22 | dB | model and extracted amplifier |
| Integrated output noise | 1 kHz to 10 MHz, 5 mA | 94.2 | 109.4 | 133.2 | uVrms | model |
| Noise drop from the RC network | 1 MHz, 5 mA, against RF shorted | | 4.04 | | dB | extracted amplifier |
| Phase margin | loads 0.1, 0.3, 1, 3 and 5 mA | 50.8 | 52.4 to 67.7 | 67.7 | deg | extracted amplifier |
| Phase margin | no load | 49.0 | 51.8 | 72.8 | deg | extracted amplifier |
| Phase margin | 0.1 mA | 66.3 | 68.6 | 68.6 | deg | model |
| Phase margin | 5 mA | 55.4 | 56.1 | 56.1 | deg | model |
| Unity-gain frequency | 0.1 mA | 0.73 | 0.79 | 0.97 | MHz | model |
| Unity-gain frequency | 5 mA | 1.84 | 2.20 | 2.57 | MHz | model |
| PSRR | 100 kHz, 5 mA | 29.8 | 31.5 | 32.2 | dB | extracted amplifier |
| PSRR | 100 kHz, 5 mA | 29.7 | 31.2 | 31.8 | dB | model |
| Start-up settling to 1% | 10 us input ramp, 0.1 and 5 mA | 16.1 | 18.8 to 19.7 | 23.3 | us | extracted amplifier |
| Start-up peak | 10 us input ramp, 0.1 and 5 mA | | 1.200 | 1.200 | V | extracted amplifier |
| Bias start-up time | 10 us input ramp | 8.1 | 8.9 | 9.8 | us | extracted amplifier |
| Bias master current | after 10 us and 1 ms ramps | 0.79 | 1.00 | 1.42 | uA | extracted amplifier |
| Current into a short | VOUT to ground through 0.2 ohm, settled | 10.4 | 12.0 | 16.0 | mA | extracted amplifier |
| Output after a short releases | from a 20 us short | | 1.200 | 1.200 | V | extracted amplifier |
| Output after an input dip | VIN to 1.0 or 0.8 V for 28 us, 0.1 mA | 1.200 | 1.200 to 1.262 | 1.295 | V | extracted amplifier |
| Amplifier DC gain | INN to G, pass device as load, 0.1 and 5 mA, tt | 75.8 | 75.8 to 77.6 | 77.6 | dB | extracted amplifier alone, `signoff run signoff/mosilo_ea.toml` |

The stretch goals of the specification, 25 nV/rtHz at 1 MHz and 30 dB of PSRR at 100 kHz, are not met: 28.95 to 32.30 nV/rtHz, and 29.8 dB at ss_cold. The same transistor .noise integrated from 1 kHz to 10 MHz gives 99.3 to 144.0 uVrms (116.5 at tt), 5 to 8% above the model, whose peak near 3 MHz is 0.8 dB lower.

## Noise

![Output noise at 5 mA and tt](noise.png)

The plot shows the output noise density at 5 mA and tt from transistor .noise with the extracted amplifier, from the model, and with RF shorted. Below about 50 kHz the divider's thermal noise dominates: R1 and R2 in parallel give 70 nV/rtHz at FB, which the closed-loop gain of 2 makes 141 nV/rtHz at VOUT (model, 1 kHz), with the first stage's flicker noise next. Above the corner of R1 and Cbp, near 55 kHz, Cbp bypasses the divider. Between 300 kHz and 1 MHz the RC network keeps the bias line's noise off M8, and with RF shorted the noise at 1 MHz rises by 4.0 dB. Near 3 MHz the loop's peaking lifts every source.

The model gives each source's share at 1 MHz and 5 mA:

| Source | tt | ss_cold | ff_hot |
|---|---|---|---|
| Input pair and mirror | 22.75 | 21.65 | 25.69 |
| M6 and the mirror diode Z | 11.83 | 13.72 | 11.29 |
| Divider | 7.82 | 6.40 | 10.28 |
| M7 and M8 | 7.79 | 8.72 | 7.53 |
| Reference resistor, 1 kohm | 4.31 | 4.07 | 4.89 |
| RF | 3.72 | 3.72 | 4.03 |
| Bias block, through VBP | 1.27 | 1.21 | 1.11 |
| Bias line VBNA, through RF and the tail | 0.80 | 0.76 | 0.58 |
| Follower and its current source | 0.57 | 0.70 | 0.56 |
| Pass device and its diode | 0.44 | 0.59 | 0.36 |
| Minimum load and leakage sink | 0.00 | 0.00 | 0.12 |
| Sum of powers | 28.54 | 28.41 | 31.50 |

All figures are in nV/rtHz, from the model bench of the sign-off run. If you need less noise, the first stage is where it must come from.

## Stability

![Loop gain broken at FB](loop.png)

The loop bench breaks the loop at FB with a Tian probe at five loads and with none, and reads three margins at each: the break at FB, the break at the pass gate, and the damping of the ring after a small VREF step. Its phase margin is the lowest of the three. The plot compares its FB break at 0.1 and 5 mA with the model at tt. The model's margin lies 1.0 deg (0.1 mA) and 2.4 deg (5 mA) above the FB break's, its unity-gain frequency within 1%, and its gain within 1.8 dB from 10 Hz to 10 MHz. Above 10 MHz the two part, because the model's capacitances are taken at 1 MHz.

The model's closed-loop poles at tt and 5 mA lie at 54, 57 and 173 kHz, with a complex pair at 1.84 MHz +- 2.83 MHz (damping 0.55) and one more at 17.6 MHz. At 0.1 mA the pair moves to 1.36 MHz +- 1.09 MHz.

## Supply rejection

![Supply rejection at 5 mA](psrr.png)

The rejection at 100 kHz is set by the loop gain there, 25.7 dB at 5 mA and tt in the model, and the psrr bench's sweep falls to 0 dB near 3 MHz. The model splits the supply's paths to VOUT at 100 kHz and tt:

| Path | Gain to VOUT (dB) |
|---|---|
| Second stage's mirror (M5, M7) | -31.9 |
| Pass device | -48.8 |
| Bias lines VBP, VBNA | -56.3 |
| Follower's current source | -56.4 |
| Divider's trim drivers | -65.9 |
| First stage's tail | -77.9 |

The mirror path dominates. M5 and M7 have their sources at VIN, so a ripple on VIN changes M7's current into X, and X drives the pass gate through the follower.

## Start-up

![Start-up from a 10 us input ramp](startup.png)

VIN and VREF ramp together in 10 us. In the sign-off run the bias starts in 8.1 to 9.8 us, and VOUT settles within 1% in 16.1 to 23.3 us at every corner without passing 1.2 V.

## Trim

![Output against trim code](trim.png)

The trim pins take a static two's complement code, with 0000 as the untrimmed output and about +8 mV a step:

| Code | 1000 | 1100 | 1111 | 0000 | 0001 | 0100 | 0111 |
|---|---|---|---|---|---|---|---|
| Step from 0000 | -8 | -4 | -1 | 0 | +1 | +4 | +7 |
| VOUT at tt (V) | 1.142 | 1.169 | 1.192 | 1.200 | 1.208 | 1.233 | 1.261 |

The steps lie between 6.5 and 9.5 mV at every corner (sign-off run). They are unequal because the trim sits in the divider's lower leg.

## Model

The model in `model/` is the regulator's small-signal network written node by node: the divider, the two sides of the first stage, the second stage with its diode Z, CF, RF and M8, the local bias line VBNA, the follower, the pass device with the load, and the bias line VBP. Its parameters come from block simulations at the corner being judged, never from the whole regulator's response. Each block (`mosilo_ea`, extracted, `mosilo_pass` with the load, `mosilo_divider` and `mosilo_bias`) is simulated alone with its nodes held at the regulator's bias point. Driving one held node at a time gives the block's admittances, and .noise on each holding source's current gives the block's noise current into that node. The model takes each admittance's conductance at 10 Hz and its capacitance at 1 MHz, builds the nodal equations, and gives the loop gain with the loop opened at FB, the poles, the phase margin, the output noise as each source's power times its transfer to VOUT, and the supply rejection. A sweep of the whole regulator's transistor .noise and .ac at the same corner is the comparison.

Run it through the sign-off at one corner with:

    signoff sim signoff/mosilo.toml model --corner tt

It prints the figures of the table above and writes `noise.csv`, `supply.csv`, `loop.csv`, `contributions.csv` and `parameters.csv` into its run folder. Some of its parameters at tt:

| Parameter | 0.1 mA | 5 mA | Unit |
|---|---|---|---|
| Input pair, current steered per volt (gm_pair) | 20.7 | 62.2 | uS |
| M6 | 27.3 | 50.8 | uS |
| M8 | 31.3 | 71.8 | uS |
| Follower M9 | 0.29 | 0.91 | mS |
| Pass device | 2.2 | 41.0 | mS |
| Output conductance at VOUT | 0.11 | 1.58 | mS |
| RF | 568 | 568 | kohm |
| CF | 1.90 | 1.90 | pF |
| Cm1, Cm2 | 7.54, 4.44 | 7.54, 4.44 | pF |
| Capacitance at G | 3.6 | 7.0 | pF |

The model's limits, which you should know before you use it away from the sign-off's conditions:
- It is linear about one bias point at each load. It says nothing about start-up, slewing, the current limit or dropout.
- Noise sources are summed as powers. RF's noise enters at GATE8 and, with the opposite sign, at VBNA, and the two are taken as uncorrelated, which costs about 4% of RF's share.
- Capacitances are taken at 1 MHz, so the loop gain holds from 10 Hz to about 10 MHz.

## Layout

![Layout of mosilo_ea](layout.png)

The amplifier is drawn by a Magic Tcl script, `layout/mosilo_ea.tcl`, on 34,855 um2. The input pair is a common-centroid ABBA array in both directions with dummies and a guard ring, the first stage's mirror is interdigitated, RF is straight segments of res_high_po, and the Miller capacitors and CF are MIM. It is clean in DRC and matches its schematic in LVS (`signoff run signoff/mosilo_ea.toml`).

## Special cases

- At fs, 1.98 V and 110 C (schematics, `make crossings`), the pass device leaks about 66 uA with its gate at VIN, and the gate stops 30 to 40 mV short of VIN. With no load the regulator then draws 196.9 uA and sits at 1.22 V, load regulation reads 0.53 mV/mA, line regulation 1.9 to 2.9 mV/V (scratch runs of the line bench on netlists equal to the schematics, since the crossings run has no line bench), and start-up at 0.1 mA peaks at 1.36 V.
- Below about 1.3 V of input the bias cannot run, so after a dip VOUT follows VIN until the loop wakes. A recovery ramp of 1 us instead of 10 us overshoots to 1.43 to 1.57 V (scratch runs on netlists equal to the schematics).
- A short from a 5 mA constant-current load draws 50 to 123 mA for up to 3.5 us before the limit settles at 10 to 16 mA (scratch runs on netlists equal to the schematics).

## Plots

`make plots` redraws every plot here from the last sign-off run with `scripts/plot_datasheet.py` (matplotlib) and the layout with `scripts/plot_layout.py`. All are at tt and name their netlist in the title.
