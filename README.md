# mosilo

mosilo is a capacitor-less, low-noise LDO regulator on SKY130 that supplies the LC oscillator of a clock PLL. It makes 1.2 V from a 1.62 to 1.98 V input for loads of 0.1 to 5 mA beside 22 pF of on-chip MIM capacitance. A PMOS pass device is driven by a three-stage error amplifier with nested Miller compensation. The current source of the amplifier's second stage (M8) takes its bias through a resistor (RF) and the first stage's signal through a capacitor (CF), so the bias line's noise is low-pass filtered and the second stage pushes and pulls above the RC corner.

The amplifier's tail and second-stage currents follow the load. A sense copy of the pass device adds the load current to the local bias lines VBNA and VBPA, so with no load the amplifier runs at a small fraction of its currents at 5 mA, and the pass device's gm stays ahead of the first two stages, as nested Miller compensation needs. A res_high_po minimum load of about 25 uA fixes the pass current with no load, and a sink that tracks the pass device's leakage takes over at hot, fast corners. A current limit compares a 2400th of the pass current with a current from the bias and lifts the second stage's output once the pass current passes 9 to 18 mA, depending on the corner. When a short releases, that current charges the 22 pF load in nanoseconds, faster than any loop, so a release clamp at VOUT, kicked on through a small capacitor by the fast rise, takes it until the loop has turned the pass device down.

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

Every figure below comes from one run of `.ci/run` on a clean clone, which runs `signoff run signoff/mosilo.toml` and `signoff run signoff/mosilo_ea.toml`. In every bench the amplifier `mosilo_ea` is the C-only extraction of its drawn layout and the other three blocks are schematics, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -10 C, resistors and capacitors high) and ff_hot (1.98 V, 110 C, low). The rows marked "model" come from the Python model, whose parameters the `model` bench takes from block simulations at the same corner. Rows marked * are the project's own; the others are the specification's. Both sign-offs end in SIGNOFF PASS. The drawn amplifier has zero DRC errors and an LVS match on 34,855 um2, and the three planted faults are caught. The misses at one crossing of the specification's ranges, outside both configurations, stay listed in `signoff/pending`.

The datasheet, `doc/datasheet.md`, gives the same figures as minimum, typical and maximum, with the plots, the model's noise sources and supply paths, and how to use the trim.

| Figure | Limit | tt | ss_cold | ff_hot | Netlist, run |
|---|---|---|---|---|---|
| Output after start-up, 0.1 and 5 mA (V) | 1.176 to 1.224 | 1.1998 | 1.1998 | 1.1997 to 1.2000 | extracted amplifier, sign-off run |
| Start-up settling to 1% (us) | 50 or less | 18.8 to 19.7 | 22.4 to 23.3 | 16.1 to 16.8 | extracted amplifier, sign-off run |
| Start-up peak (V) | 1.3 or less | 1.200 | 1.200 | 1.200 | extracted amplifier, sign-off run |
| Output noise at 1 MHz, 5 mA (nV/rtHz) | 40 or less | 29.0 | 29.0 | 32.3 | extracted amplifier, sign-off run |
| Noise at both supply and temperature ends (nV/rtHz)* | 40 or less | 26.1 to 34.8 | 28.0 to 37.7 | 25.0 to 32.8 | extracted amplifier, sign-off run |
| Noise drop from the RC network (dB) | 3 or more | 4.0 |  |  | extracted amplifier, sign-off run |
| Phase margin, 0.1 to 5 mA (deg) | 45 or more | 52.4 to 67.7 | 52.4 to 66.5 | 50.8 to 64.7 | extracted amplifier, sign-off run |
| Phase margin with no load (deg)* | 30 or more | 51.8 | 72.8 | 49.0 | extracted amplifier, sign-off run |
| PSRR at 100 kHz, 5 mA (dB) | 20 or more | 31.5 | 29.8 | 32.2 | extracted amplifier, sign-off run |
| Line regulation (mV/V) | 1 or less | 0.097 to 0.131 | 0.019 to 0.103 | 0.050 to 0.350 | extracted amplifier, sign-off run |
| Load regulation (mV/mA) | 0.3 or less | 0.005 | 0.010 | 0.051 | extracted amplifier, sign-off run |
| Output under mismatch, 30 samples (V) | 1.176 to 1.224 | 1.193 to 1.208 | 1.193 to 1.208 | 1.194 to 1.209 | extracted amplifier, sign-off run |
| Quiescent current (uA) | 60 or less | 48.1 |  |  | extracted amplifier, sign-off run |
| Quiescent current at every corner (uA)* | 120 or less | 48.1 | 41.7 | 108.4 | extracted amplifier, sign-off run |
| Trim step (mV) | 4 to 12 | 6.5 to 9.5 | 6.5 to 9.5 | 6.5 to 9.4 | extracted amplifier, sign-off run |
| Bias start-up time (us) | 20 or less | 8.9 | 9.8 | 8.1 | extracted amplifier, sign-off run |
| Bias master current (uA) | 0.1 or more | 1.00 | 0.79 | 1.42 | extracted amplifier, sign-off run |
| Current into a 0.2 ohm short (mA)* | 25 or less | 12.0 | 10.4 | 16.0 | extracted amplifier, sign-off run |
| Output after a short releases (V)* | 1.3 or less | 1.200 | 1.200 | 1.200 | extracted amplifier, sign-off run |
| Output after a dip to 1.0 or 0.8 V (V)* | 1.3 or less | 1.200 to 1.262 | 1.200 to 1.295 | 1.205 to 1.233 | extracted amplifier, sign-off run |
| Amplifier DC gain, INN to G, 0.1 and 5 mA (dB)* | 70 or more | 75.8 to 77.6 | | | extracted amplifier alone, its sign-off run |
| Model against transistor .noise at 1 MHz, 5 mA (dB) | 2 or less | 0.14 | 0.17 | 0.22 | model and extracted amplifier, sign-off run |
| Integrated noise, 1 kHz to 10 MHz, 5 mA (uVrms) | none | 109.4 | 94.2 | 133.2 | model, sign-off run |
| Output noise at 1 MHz, 5 mA (nV/rtHz) | | 28.5 | 28.4 | 31.5 | model, sign-off run |
| Phase margin at 0.1 and 5 mA (deg) | | 68.6, 56.1 | 67.4, 55.4 | 66.3, 55.8 | model, sign-off run |
| PSRR at 100 kHz, 5 mA (dB) | | 31.2 | 29.7 | 31.8 | model, sign-off run |

The sign-off's row lines say "met on the schematic" for every row, because the regulator's configuration is of kind `models`. Its notes name only `mosilo_bias`, `mosilo_pass` and `mosilo_divider` as schematics, and each run's netlist holds Magic's extraction of `mosilo_ea`.

Outside CI, `signoff sim signoff/mosilo.toml accuracy --corner tt --samples 200` gave 1.1879 to 1.2112 V with a sample sigma of 3.9 mV (extracted amplifier). The stretch goals of 25 nV/rtHz and 30 dB of PSRR are not met: 29.0 to 32.3 nV/rtHz, and 29.8 dB at ss_cold.

![Output noise at 5 mA and tt, transistors, model and RF shorted](doc/noise.png)

The plot shows the output noise density at 5 mA and tt from the same run: transistor .noise with the extracted amplifier, the model, and the noise bench's deck swept again with RF shorted. `make plots` redraws it with the other plots of the datasheet; see Plots below.

Special cases that no row of the configuration judges at its corners:

- At fs, 1.98 V and 110 C (`make crossings`, schematics), the pass device leaks about 66 uA with its gate at VIN, and the gate stops 30 to 40 mV short of VIN. The regulator then draws 196.9 uA with no load and sits at 1.22 V, load regulation reads 0.53 mV/mA, line regulation 1.9 to 2.9 mV/V (scratch runs of the line bench on netlists equal to the schematics, since the crossings run has no line bench), and start-up at 0.1 mA peaks at 1.36 V. These stand in `signoff/pending`.
- Below about 1.3 V of input the bias cannot run, so after a dip VOUT follows VIN until the loop wakes. The dropout peak at ss_cold, 1.295 V, is that wake-up voltage, 5 mV inside its limit. A recovery ramp of 1 us instead of 10 us overshoots to 1.43 to 1.57 V at tt, ss_cold, ff_hot and ff, 1.98 V, -10 C (scratch runs of a dip deck on netlists equal to the schematics, outside the sign-off).
- A short from a 5 mA constant-current load draws 50 to 123 mA for up to 3.5 us before the limit settles at 10 to 16 mA, because the limit acts through the second stage's output (scratch runs on netlists equal to the schematics at tt, ss_cold, ff_hot and at ff and fs, 1.98 V, 110 C with high resistors, outside the sign-off).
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

`make layout` draws `mosilo_ea` with `layout/mosilo_ea.tcl`, a Magic script that places the kit's device generators, into `build/layout/mosilo_ea.gds`. `signoff/mosilo_ea.toml` holds the drawn amplifier to DRC and LVS and to one row of its own, its DC gain from INN to G with the pass device as its load. In `signoff/mosilo.toml` every bench simulates the amplifier's C-only extraction; the other three leaves stay schematic.

![Layout of mosilo_ea](doc/layout.png)

To simulate one bench at one corner while you work, use:

    signoff sim signoff/mosilo.toml loop --corner tt

`make crossings` runs the benches on the schematics at the crossings of the specification's ranges (slow and hot at low supply, fast and cold at high supply, the skewed corners hot, passives against transistors), outside CI. `doc/design_notes.md` records its figures.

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
| iq | iq_ua | input current over the last 20 us of a transient with no load |
| trim | step_mv | all 16 codes in one transient, 20 us a code |
| overload | i_short_ma, peak_v | VOUT shorted through 0.2 ohm for 20 us from 0.1 mA, then released; VOUT must be back within 1% 50 us later |
| dropout | peak_v | VIN falls in 1 or 2 us to 1.0 or 0.8 V, stays 28 us and ramps back in 10 us, with VREF held at 0.6 V |
| amplifier_gain | gain_db | `mosilo_ea` alone with the pass device as its load, at 0.1 and 5 mA |

Transient benches load VOUT with a resistor, which carries no current at 0 V. Small-signal benches use a sink of 5 mA times tanh(VOUT/50 mV), a plain DC sink at 1.2 V that cannot pull VOUT below ground, as no real load can, so the operating point cannot settle there.

The loop bench reads three margins at each load. Each break's margin is read from the loop gain's phase unwrapped from 10 Hz, so a loop past the critical point reads negative. The step margin is the damping of the ring that follows the VREF step, read from the slope of FB and turned into the margin of a second-order loop. The gate break leaves the loop VOUT, Cm1, Y, X, Cm2 closed, so its phase can rise from DC and read above 180 deg; the step judges that loop. `pm_deg` and `pm_noload_deg` are the lowest of the three.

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
| CF drawn 3 x 3 um in schematic and layout, so the RC corner moves above 1 MHz | `network_capacitor_too_small.patch` | rc_network, -2.07 dB against 3 |
| Trim bit 0's switch driven from the first inverter instead of the second | `trim_switch_wrong_inverter.patch` | trim_step, steps of -9.4 to 27.6 mV |
| RF drawn a tenth of its length in the layout alone | `network_resistor_too_short.patch` | LVS of `signoff/mosilo_ea.toml`, which compares the merged resistor's length |

The last column quotes `signoff run CONFIG --only faults -v`. The CF fault moves the model too: the `model` bench on a patched copy at tt read 60.2 nV/rtHz at 1 MHz against 28.5 on the clean tree, and its phase margin at 5 mA fell from 56.1 to 47.6 deg, with the model still within 0.06 dB of transistor .noise.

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
- `doc/design_review.rst`: the reviews of the plan, of the first circuit and of the mended circuit, with the run that covers each finding.
- `doc/design_notes.md`: the design failures met while building, with their causes and fixes, and the runs at the crossings.
