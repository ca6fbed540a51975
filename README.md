# mosilo

mosilo is a capacitor-less, low-noise LDO regulator on SKY130 that supplies the LC oscillator of a clock PLL. It makes 1.2 V from a 1.62 to 1.98 V input for loads of 0.1 to 5 mA beside 22 pF of on-chip MIM capacitance. A PMOS pass device is driven by a three-stage error amplifier with nested Miller compensation. The current source of the amplifier's second stage (M8) takes its bias through a resistor (RF) and the first stage's signal through a capacitor (CF), so the bias line's noise is low-pass filtered and the second stage pushes and pulls above the RC corner.

The amplifier's tail and second-stage currents follow the load. A sense copy of the pass device adds the load current to the local bias lines VBNA and VBPA, so with no load the amplifier runs at a small fraction of its currents at 5 mA, and the pass device's gm stays ahead of the first two stages, as nested Miller compensation needs. A res_high_po minimum load of about 25 uA fixes the pass current with no load. At hot, fast corners, where the pass device leaks more than that with its gate near VIN, a slow pull-up takes the gate to VIN once the second stage's output X is at its top, and a sink held at the gate's edge takes the rest of the leakage from VOUT. The pull-up's detector acts only while X is within about 0.18 V of VIN, so the surge of a load release does not fire it, and a slow servo beside the sink raises the sink's target where mismatch leaves it short. A current limit compares a 2400th of the pass current with a current from the bias and lifts the second stage's output once the pass current passes 9 to 18 mA, depending on the corner. When a short releases, that current charges the 22 pF load in nanoseconds, faster than any loop, so a release clamp at VOUT, kicked on through a small capacitor by the fast rise, takes it until the loop has turned the pass device down.

```
 VREF (0.6 V, 1 kohm)                                          VIN
      |   +--------------- mosilo_ea ------------------------+    |
      +-->| INP  stage 1         stage 2            stage 3  |  +-------------+
          |      lvt PMOS pair   M6 -> PMOS mirror  lvt PMOS | G| mosilo_pass |
  FB ---->| INN  lvt NMOS mirror (Z) -> X           follower |->| lvt PMOS    |--+--> VOUT
          |      (Y)             M8 at X: RF from VBNA,      |  +-------------+  |
          |                      CF from Z                   |                   |
          |      Cm1: VOUT -> Y     Cm2: VOUT -> X           |<-- PASS_GATE      |
          |      VBNA, VBPA: bias that follows the load      |<------------------+
          |      current limit: sense, LIMIT, clamp into X   |                   |
          +--------------------------------------------------+                   |
               ^ VBP                                  +--------------------------+
      +--------------+                                | mosilo_divider           |
      | mosilo_bias  |          FB <------------------| R1 || Cbp, R2 with trim  |<-- TRIM[3:0]
      +--------------+                                +--------------------------+
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of this tree with an empty HOME, which runs `signoff run` on each configuration in `signoff/`. In every bench the amplifier `mosilo_ea` is the C-only extraction of its drawn layout and the other three blocks are schematics.

| Configuration | Judges | Verdict | Time of its checks |
|---|---|---|---|
| `signoff/mosilo.toml` | the specification's rows, the model and three planted faults at tt (1.8 V, 27 C), ss_cold (1.62 V, -10 C, resistors and capacitors high) and ff_hot (1.98 V, 110 C, low) | SIGNOFF PASS | 156 s |
| `signoff/mosilo_ea.toml` | the drawn amplifier: DRC, LVS, its DC gain and one planted fault | SIGNOFF PASS | 35 s |
| `signoff/mosilo_crossings.toml` | the specification's transistor rows and the project's own at eleven crossings of its ranges (table below), with mismatch where it binds | SIGNOFF OPEN | 298 s |

The times are the sum of each configuration's check times in the CI run on 8 cores; the whole of `.ci/run`, with the tests and the plots, took 524 s. The crossings configuration is open on one row only: with no load at fs, 1.98 V, 110 C and low passives the regulator draws 125.5 uA, against the project's own 120 uA (119.8 uA with high passives). The pass array alone leaks 85 uA there. The row stands in `signoff/pending` with four recorded attempts in `signoff/attempts/`.

The rows marked "model" come from the Python model, whose parameters the `model` bench takes from block simulations at the same corner. Rows marked * are the project's own; the others are the specification's. The drawn amplifier has zero DRC errors and an LVS match on 71,635 um2, and the four planted faults are caught.

The datasheet, `doc/datasheet.md`, gives the same figures as minimum, typical and maximum, with the plots, the model's noise sources and supply paths, and how to use the trim.

| Figure | Limit | tt | ss_cold | ff_hot | Crossings, worst |
|---|---|---|---|---|---|
| Output after start-up, 0.1 and 5 mA (V) | 1.176 to 1.224 | 1.1997 | 1.1997 | 1.1997 to 1.1998 | 1.1994 to 1.2005 |
| Start-up settling to 1% (us) | 50 or less | 19.0 to 20.3 | 22.8 to 24.1 | 16.5 to 18.4 | 27.0, fs_hot_high_rhigh |
| Start-up peak (V) | 1.3 or less | 1.200 | 1.200 | 1.200 | 1.201, fs_hot_high_rhigh |
| Output noise at 1 MHz, 5 mA (nV/rtHz) | 40 or less | 24.3 | 25.8 | 26.3 | 35.3, fs_hot_low |
| Output noise at 1 MHz, 5 mA, 16 mismatch samples (nV/rtHz)* | 40 or less | | | | 34.2 to 36.9, fs_hot_low |
| Noise at both supply and temperature ends (nV/rtHz)* | 40 or less | 21.8 to 29.0 | 24.2 to 32.1 | 20.3 to 27.2 | |
| Noise drop from the RC network (dB) | 3 or more | 4.1 | | | 2.8 to 6.1, not a row |
| Phase margin, 0.1 to 5 mA (deg) | 45 or more | 51.1 to 55.8 | 53.7 to 59.1 | 46.0 to 72.5 | 45.9, sf_hot_high |
| Phase margin with no load (deg)* | 30 or more | 50.6 | 52.6 | 41.8 | 39.9, ff_cold_high |
| PSRR at 100 kHz, 5 mA (dB) | 20 or more | 32.2 | 30.0 | 34.0 | 29.6, sf_cold_low |
| Line regulation (mV/V) | 1 or less | 0.211 to 0.247 | 0.103 to 0.256 | 0.058 to 0.200 | 0.897, fs_hot_low and fs_hot_high_rhigh |
| Load regulation, without mismatch (mV/mA) | 0.3 or less | 0.001 | 0.013 | 0.028 | 0.176, fs_hot_high_rhigh |
| Output under mismatch, 30 samples (V) | 1.176 to 1.224 | 1.190 to 1.206 | 1.190 to 1.206 | 1.190 to 1.206 | |
| Output with no load, 16 mismatch samples (V)* | 1.176 to 1.224 | | | | 1.192 to 1.211, fs_hot_high_rlow and rhigh |
| Quiescent current (uA) | 60 or less | 48.4 | | | |
| Quiescent current at every corner (uA)* | 120 or less | 48.4 | 42.0 | 98.1 | 125.5, fs_hot_high_rlow: unmet |
| Input current after a load release, less its settled value (uA)* | 5 or less | 0.20 | 0.26 | 0.13 | 3.46, fs_hot_low |
| Trim step (mV) | 4 to 12 | 6.5 to 9.5 | 6.5 to 9.5 | 6.5 to 9.4 | 6.4 to 9.5 |
| Bias start-up time (us) | 20 or less | 10.1 | 11.25 | 8.3 | 11.33, sf_cold_low |
| Bias master current (uA) | 0.1 or more | 1.00 | 0.80 | 1.40 | 0.77, sf_cold_low |
| Current into a 0.2 ohm short (mA)* | 25 or less | 12.0 | 10.5 | 15.7 | 17.9, sf_hot_high |
| Output after a short releases (V)* | 1.3 or less | 1.200 | 1.200 | 1.200 | 1.201 |
| Output after a dip to 1.0 or 0.8 V (V)* | 1.3 or less | 1.200 to 1.257 | 1.200 to 1.296 | 1.200 to 1.222 | 1.291, ff_cold_high |
| MTAIL's Vsd less Vdsat at 5 mA (mV)* | 0 or more | 397 | 160 | 677 | 120, sf_cold_low |
| M8's Vds less Vdsat at 5 mA (mV)*, a goal | 0 or more | 546 | 90 | 1066 | -11.5, sf_cold_low: unmet |
| Amplifier DC gain, INN to G, 0.1 and 5 mA (dB)* | 70 or more | 70.4 to 71.5 | | | |
| Model against transistor .noise at 1 MHz, 5 mA (dB), model | 2 or less | 0.06 | 0.09 | 0.07 | |
| Integrated noise, 1 kHz to 10 MHz, 5 mA (uVrms), model | none | 108.5 | 93.0 | 143.6 | |
| Output noise at 1 MHz, 5 mA (nV/rtHz), model | | 24.1 | 25.5 | 26.1 | |
| Phase margin at 0.1 and 5 mA (deg), model | | 72.2, 54.9 | 71.8, 56.3 | 73.2, 52.6 | |
| PSRR at 100 kHz, 5 mA (dB), model | | 32.2 | 30.1 | 34.1 | |

The amplifier's DC gain comes from `signoff/mosilo_ea.toml`, with the amplifier alone and the pass device as its load. The mismatch rows of the crossings run 16 seeded samples where mismatch binds: the output with no load at both fs, 1.98 V, 110 C crossings, where the leakage sink acts, and the noise at fs_hot_low, the crossing with the least noise margin. The samples with no load draw 116.4 to 182.6 uA, because the sink's 7/6 ratio target spreads with mismatch (design notes). The crossings:
| Crossing | Process | VIN (V) | Temperature (C) | Resistors and capacitors | Chosen for |
|---|---|---|---|---|---|
| ss_hot_low | ss | 1.62 | 110 | high | noise, headroom |
| sf_hot_low | sf | 1.62 | 110 | high | noise |
| ff_hot_low | ff | 1.62 | 110 | high | noise |
| fs_hot_low | fs | 1.62 | 110 | high | noise |
| fs_hot_high_rlow | fs | 1.98 | 110 | low | pass leakage with no load |
| fs_hot_high_rhigh | fs | 1.98 | 110 | high | pass leakage, line regulation |
| sf_hot_high | sf | 1.98 | 110 | low | phase margin |
| sf_cold_low | sf | 1.62 | -10 | high | headroom at X (sf is the slowest corner of the lvt PMOS) |
| ff_cold_high | ff | 1.98 | -10 | low | dropout peak, leakage when cold |
| tt_passives_low, tt_passives_high | tt | 1.8 | 27 | low, high | the RC corner and the divider |

The sign-off's row lines say "met on the schematic" for every row, because the regulator's configurations are of kind `models`. Their notes name only `mosilo_bias`, `mosilo_pass` and `mosilo_divider` as schematics, and each run's netlist holds Magic's extraction of `mosilo_ea`.

Outside CI, `signoff sim signoff/mosilo.toml accuracy --corner tt --samples 200` gave 1.1895 to 1.2110 V over 400 values with a sample sigma of 3.6 mV (extracted amplifier).

The stretch goal of 30 dB of PSRR at 100 kHz is met at the three corners (30.0 dB at ss_cold), and the stretch goal of 25 nV/rtHz at tt only (24.3 at tt, 25.8 at ss_cold, 26.3 at ff_hot). The RC network's noise drop is a row at tt only; at the crossings it reads 2.79 dB at sf_hot_high and 2.94 at tt_passives_low, below 3 dB, and 3.08 to 6.13 dB at the others (noise bench of the crossings).

![Output noise at 5 mA and tt, transistors, model and RF shorted](doc/noise.png)

The plot shows the output noise density at 5 mA and tt from the same run: transistor .noise with the extracted amplifier, the model, and the noise bench's deck swept again with RF shorted. `make plots` redraws it with the other plots of the datasheet; see Plots below.

Special cases:

- With no load at fs, 1.98 V and 110 C the regulator draws 125.5 uA with low passives, above the project's own 120 uA, and 119.8 uA with high passives; the pass array alone leaks 85 uA there. Under mismatch the samples draw 116.4 to 182.6 uA and hold VOUT within 1.192 to 1.211 V.
- At the same crossings with no load, the output rises to 1.70 and 1.88 V during the 10 us input ramp, and to 1.28 to 1.93 V in the 32 samples, before the leakage sink takes the pass array's leakage; it is back at 1.2 V within about 60 us (scratch copies of the iq bench's runs with a peak print, extracted amplifier, outside the sign-off). The circuit before these changes rose to 1.63 and 1.84 V at nominal in the same way. No row judges a start-up with no load, because the start-up bench loads VOUT with 0.1 or 5 mA, which takes the leakage.
- Line regulation reads 0.897 mV/V at fs, 110 C with high passives and 0.1 mA, where the gate's pull-up holds G at 1.98 V, the figure closest to its limit.
- At sf, 1.62 V, -10 C and 5 mA, X sits at 0.141 V and M8 11.5 mV short of saturation; the rows there still hold, with line regulation 0.656 mV/V and a margin of 51.8 deg.
- A load step from 0.1 to 5 mA in 1 us, after about 70 us at 0.1 mA, droops VOUT by 76 to 133 mV at the corners and at eight crossings, and by 225 to 463 mV at the three fs, 110 C crossings, where the gate's pull-up holds G near VIN at 0.1 mA and VOUT then peaks at 1.287 to 1.317 V (release bench, printed figures that no row judges). mosilo has no fast load-step path yet.
- Below about 1.3 V of input the bias cannot run, so after a dip VOUT follows VIN until the loop wakes. The dropout peak at ss_cold, 1.296 V, is that wake-up voltage, 4 mV inside its limit. A recovery ramp of 1 us instead of 10 us overshot to 1.43 to 1.57 V on the circuit before the crossings' fixes (scratch runs of a dip deck on netlists equal to the schematics, outside the sign-off, not repeated since).
- A short from a 5 mA constant-current load drew 50 to 123 mA for up to 3.5 us before the limit settled at 10 to 16 mA, because the limit acts through the second stage's output (scratch runs on the circuit before the crossings' fixes, outside the sign-off, not repeated since).
- The current limit does not fold back, so a constant-current load of up to the limit starts and recovers from a short.

`doc/design_notes.md` gives the cause of each and what was tried, and `doc/design_review.rst` the review findings with the run that covers each.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VIN | supply | input, 1.62 to 1.98 V |
| VSS | supply | ground |
| VREF | input | 0.6 V reference; the benches drive it through 1 kohm |
| VOUT | output | 1.2 V, 0.1 to 5 mA, with 22 pF of MIM capacitance at the load |
| TRIM0 to TRIM3 | input | static trim code at VIN or VSS levels, two's complement, 0000 untrimmed |

The trim moves the output by about +8 mV a step, from about -58 mV (1000) to +61 mV (0111).

## Using it

You need the SKY130 kit in `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice, Magic, Netgen, KLayout, GNU make and the sign-off command `signoff`, which the project does not ship. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

Run the main job, which netlists the leaves, draws the amplifier and runs the sign-off of each configuration:

    make signoff

Run the tests, which check the benches' own measurements and then run the whole sign-off:

    make test

`make test` needs pytest and numpy for `/usr/bin/python3`, and `make plots` needs matplotlib. `.ci/run` installs Debian's `python3-pytest`, `python3-numpy` and `python3-matplotlib` when they are missing, and after the tests draws the plots into `build/plots`.

The leaf cells are the xschem schematics in `xschem/` (`mosilo_bias`, `mosilo_ea`, `mosilo_pass`, `mosilo_divider`). `make` writes their netlists to `build/xschem/`. The two levels above them are hand-written in `spice/mosilo.spice`. `mosilo_core` brings out the feedback net (FB_DIV, FB_AMP) and the pass gate (G_AMP, G_PASS) as pairs of ports, so that the loop bench can break both. `mosilo` joins each pair. The amplifier's PASS_GATE port, the gate of its sense devices, joins G_PASS, so the gate break opens the load-following and current-limit loops too.

`make layout` draws `mosilo_ea` with `layout/mosilo_ea.tcl`, a Magic script that places the kit's device generators, into `build/layout/mosilo_ea.gds`. `signoff/mosilo_ea.toml` holds the drawn amplifier to DRC and LVS and to one row of its own, its DC gain from INN to G with the pass device as its load. In `signoff/mosilo.toml` and `signoff/mosilo_crossings.toml` every bench simulates the amplifier's C-only extraction; the other three leaves stay schematic.

![Layout of mosilo_ea](doc/layout.png)

To simulate one bench at one corner while you work, use:

    signoff sim signoff/mosilo.toml loop --corner tt

To run one bench at one crossing, name the crossings configuration and the crossing:

    signoff sim signoff/mosilo_crossings.toml noise --corner fs_hot_low

## Benches

Each bench in `benches/` is a plain ngspice deck that feeds VIN from `{vdd}` and prints its figures as `name = number`. A measure that finds no event stops the run with an error.

| Bench | Figures | What it runs |
|---|---|---|
| startup | vout_v, settle_us, peak_v | 10 us ramp of VIN and VREF, 80 us, loads of 12 kohm and 240 ohm |
| bias_start | start_us, i_master_ua | `mosilo_bias` inside the whole regulator, ramps of 10 us and 1 ms |
| noise | vn_1m_nv, rc_gain_db | .noise at 5 mA, then again with RF shorted by a bench resistor |
| loop | pm_deg, pm_noload_deg | Tian probes at FB and at G, and a 10 mV VREF step, at loads of 0.1 to 5 mA and none |
| psrr | psrr_100k_db | .ac from VIN at 5 mA |
| line | line_mv_per_v | settled transients at 1.62 and 1.98 V, 0.1 and 5 mA |
| load | load_mv_per_ma | settled transients at 0.1 and 5 mA |
| accuracy | vout_v | 30 mismatch samples, 20 us from the operating point at 0.1 and 5 mA |
| iq | iq_ua, vout_noload_v | input current and output over the last 20 us of a 200 us transient with no load; VOUT must hold within 1 mV there |
| trim | step_mv | all 16 codes in one transient, 20 us a code |
| overload | i_short_ma, peak_v | VOUT shorted through 0.2 ohm for 20 us from 0.1 mA, then released; VOUT must be back within 1% 50 us later |
| dropout | peak_v | VIN falls in 1 or 2 us to 1.0 or 0.8 V, stays 28 us and ramps back in 10 us, with VREF held at 0.6 V |
| release | excess_ua, return_droop_mv, return_peak_v | load 0.1 to 5 mA at 50 us, back to 0.1 mA at 80 us and to 5 mA at 150 us, 1 us edges; the input current over 91 to 93 us less its settled value over 40 to 50 us, with its sign, and the output on the load's return |
| headroom | m8_headroom_mv, tail_headroom_mv | operating point at 5 mA; copies of M8 and MTAIL held at the amplifier's nets give Vds less Vdsat |
| amplifier_gain | gain_db | `mosilo_ea` alone with the pass device as its load, at 0.1 and 5 mA |

Transient benches load VOUT with a resistor, which carries no current at 0 V, or, in the release bench, with a stepped sink times tanh(VOUT/50 mV). Small-signal benches use a sink of 5 mA times tanh(VOUT/50 mV), a plain DC sink at 1.2 V that cannot pull VOUT below ground, as no real load can, so the operating point cannot settle there.

The loop bench reads three margins at each load. Each break's margin is read from the loop gain's phase at unity gain on the principal branch, -180 to 180 deg, so a loop past the critical point reads negative. The gate break leaves the loop VOUT, Cm1, Y, X, Cm2 closed, whose right-half-plane poles can lift the unwrapped phase by a full turn; the principal branch takes that turn off. The step margin is the damping of the ring that follows the VREF step, read from the slope of FB from its largest peak on and turned into the margin of a second-order loop. A slope that keeps one sign and dies out reads as critically damped. `pm_deg` and `pm_noload_deg` are the lowest of the three. The bench rebuilds the circuit at each load, so every analysis solves its own operating point, and its parameter `loop_order` runs the no-load case last (0, the default), first (1) or alone (2), which give the same figures.

The startup, loop and psrr benches also leave their curves in their run folders for the plots, written by ngspice's `wrdata` with a header of vector names.

## Model

`model/` holds the regulator's small-signal model in plain Python with numpy, and `signoff/mosilo.toml` runs it as the command bench `model` at every corner. The bench holds each block's nodes at the regulator's bias point and simulates the blocks alone through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (decks in `model/decks/`): an operating point of the whole regulator for the bias point, then .ac with one held node driven at a time and .noise on each holding source's current. `model/parameters.py` turns those admittances into named conductances, transconductances and capacitances, `model/network.py` writes the nodal equations with them, and `model/loop.py`, `model/noise.py` and `model/supply.py` give the loop gain, poles and phase margin at 0.1 and 5 mA, the output noise as a sum of each source's power, and the supply rejection. The bench also sweeps the whole regulator's transistor .noise and .ac at 5 mA and prints:

| Figure | Meaning |
|---|---|
| noise_1m_error_db | the model's noise at 1 MHz and 5 mA against transistor .noise, in dB, absolute |
| vn_int_1k_10m_uv | the model's noise integrated from 1 kHz to 10 MHz at 5 mA |
| vn_1m_model_nv, vn_1m_transistor_nv | the two densities at 1 MHz |
| pm_model_100u_deg, pm_model_5m_deg | the model's phase margin with the loop opened at FB |
| unity_model_100u_mhz, unity_model_5m_mhz | the model's unity-gain frequency |
| psrr_100k_model_db, psrr_100k_transistor_db | supply rejection at 100 kHz and 5 mA |

It exits non-zero when a simulation fails or its output is missing or garbled. `tests/test_model.py` checks the model's arithmetic on a two-pole loop with a known margin, a noise sum and an integral with known answers, and missing and garbled simulation output.

## Planted faults

Each fault is a patch in `tests/faults/` that the sign-off applies to a copy of the project, rebuilds and runs against the check that must catch it. Nothing in the product switches one on.

| Fault | Patch | Caught by |
|---|---|---|
| CF drawn 3 x 3 um in schematic and layout, so the RC corner moves above 1 MHz | `network_capacitor_too_small.patch` | rc_network, -2.36 dB against 3 |
| Trim bit 0's switch driven from the first inverter instead of the second | `trim_switch_wrong_inverter.patch` | trim_step, steps of -9.4 to 27.6 mV |
| MXTOP's source, which gates the gate pull-up's detector on X's distance from VIN, wired to VIN in schematic and layout | `pullup_gate_source_on_supply.patch` | release, 43.1 uA at ff_hot against 5 |
| RF drawn a tenth of its length in the layout alone | `network_resistor_too_short.patch` | LVS of `signoff/mosilo_ea.toml`, which compares the merged resistor's length |

The last column quotes `signoff run CONFIG -v`. The CF fault moves the model too: on the circuit before the input pair became 80/1.25 um, the `model` bench on a patched copy at tt read 55.5 nV/rtHz at 1 MHz against 26.8 on the clean tree, and its phase margin at 5 mA fell from 54.0 to 45.8 deg, with the model still within 0.10 dB of transistor .noise.

## Plots

`make plots` runs `scripts/plot_datasheet.py`, which reads the last sign-off run in `build/signoff/mosilo/` and writes six PNG files of 640 x 400 px to `doc/` (the layout 1000 px wide). Every plot is at tt, and its title names the corner and the netlist that its runs simulated. Give `--run` for another run folder, `--output` for another folder of plots and `--corner` for another corner.

| Plot | Shows | Read from, in `build/signoff/mosilo/spec/` |
|---|---|---|
| `doc/noise.png` | output noise at 5 mA from 1 kHz to 10 MHz, transistors, model and RF shorted, with the 40 nV/rtHz limit | `model/tt/noise.csv`; `noise/tt/run.sp`, swept again with RF shorted |
| `doc/psrr.png` | supply rejection at 5 mA, transistors and model, with the 20 dB limit at 100 kHz | `psrr/tt/psrr.txt`, `model/tt/supply.csv` |
| `doc/loop.png` | loop gain and phase broken at FB, at 0.1 and 5 mA, transistors and model | `loop/tt/loop_gain_0.1m.txt`, `loop/tt/loop_gain_5m.txt`, `model/tt/loop.csv` |
| `doc/startup.png` | VOUT during the 10 us input ramp at 0.1 and 5 mA | `startup/tt/startup_12k.txt`, `startup/tt/startup_240.txt` |
| `doc/trim.png` | VOUT against trim code | the lines `code N vout_v V` of `trim/tt/run.log` |
| `doc/layout.png` | the drawn amplifier | `build/layout/mosilo_ea.gds`, through `scripts/plot_layout.py` with `$PYTHON_EXE` |

From the model bench's run folder the script reads these comma-separated files, each with one header line:

| File | Columns | Span |
|---|---|---|
| `noise.csv` | frequency_hz, transistor_nv_per_rthz, model_nv_per_rthz | 1 kHz to 10 MHz |
| `supply.csv` | frequency_hz, transistor_psrr_db, model_psrr_db | 1 kHz to 10 MHz |
| `loop.csv` | frequency_hz, gain_db_100u, phase_deg_100u, gain_db_5m, phase_deg_5m | 10 Hz to 1 GHz |

The loop's phase is unwrapped and read as in the loop bench: the phase margin is 180 deg plus the phase at unity gain.

The script reads and checks every file before it draws. A missing file, a header other than the expected columns, a field that is not a finite number, or a sweep that does not cover its span stops it with a message and a non-zero exit, and no plot is written.

## Documents

- `doc/datasheet.md`: the user's datasheet, with the electrical characteristics over the corners, the plots and the model.
- `doc/design_review.rst`: the reviews of the plan, of the first circuit, of the mended circuit and of the crossings under mismatch and load release, with the run that covers each finding.
- `doc/design_notes.md`: the design failures met while building, with their causes and fixes, and the runs at the crossings.
