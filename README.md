# mosilo

mosilo is a capacitor-less, low-noise LDO regulator on SKY130 that supplies the LC oscillator of a clock PLL. It makes 1.2 V from a 1.62 to 1.98 V input for loads of 0.1 to 5 mA beside 22 pF of on-chip MIM capacitance. A PMOS pass device is driven by a three-stage error amplifier with nested Miller compensation. The current source of the amplifier's second stage (M8) takes its bias through a resistor (RF) and the first stage's signal through a capacitor (CF), so the bias line's noise is low-pass filtered and the second stage pushes and pulls above the RC corner.

The amplifier's tail and second-stage currents follow the load. A sense copy of the pass device adds the load current to the local bias lines VBNA and VBPA, so with no load the amplifier runs at a small fraction of its currents at 5 mA, and the pass device's gm stays ahead of the first two stages, as nested Miller compensation needs. A res_high_po minimum load of about 25 uA fixes the pass current with no load, and a sink that tracks the pass device's leakage takes over at hot, fast corners. A current limit compares a 2400th of the pass current with a current from the bias and lifts the second stage's output above 10 to 19 mA. When a short releases, that current charges the 22 pF load in nanoseconds, faster than any loop, so a release clamp at VOUT, kicked on through a small capacitor by the fast rise, takes it until the loop has turned the pass device down.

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

Every figure below comes from `signoff run signoff/mosilo.toml` on the schematic netlists (no block is drawn yet), at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -10 C, resistors and capacitors high) and ff_hot (1.98 V, 110 C, low). None is from the model, which is not built yet, and none from an extracted layout. The limits are the specification's. Every transistor row is met on the schematic; the sign-off stays open for the model, the layout and the planted faults, listed in `signoff/pending`.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output after start-up, 0.1 and 5 mA (V) | 1.176 to 1.224 | 1.1999 | 1.1999 | 1.1999 to 1.2010 |
| Start-up settling to 1% (us) | 50 or less | 18.8 | 22.3 | 14.8 |
| Start-up peak (V) | 1.3 or less | 1.200 | 1.200 | 1.201 |
| Output noise at 1 MHz, 5 mA (nV/rtHz) | 40 or less | 31.3 | 31.5 | 37.0 |
| Noise drop from the RC network (dB) | 3 or more | 5.1 | | |
| Phase margin, 0.1 to 5 mA (deg) | 45 or more | 54.5 | 54.5 | 57.0 |
| PSRR at 100 kHz, 5 mA (dB) | 20 or more | 31.5 | 29.9 | 26.6 |
| Line regulation (mV/V) | 1 or less | 0.089 | 0.061 | 0.853 |
| Load regulation (mV/mA) | 0.3 or less | 0.013 | 0.011 | 0.222 |
| Output under mismatch, 30 samples (V) | 1.176 to 1.224 | 1.189 to 1.209 | 1.190 to 1.208 | 1.189 to 1.212 |
| Quiescent current (uA) | 60 or less | 58.4 | | |
| Trim step (mV) | 4 to 12 | 6.5 to 9.5 | 6.5 to 9.5 | 6.5 to 9.4 |
| Bias start-up time (us) | 20 or less | 8.7 | 9.2 | 7.8 |
| Bias master current (uA) | 0.1 or more | 1.00 | 0.79 | 1.42 |

![Output noise at 5 mA and tt, with the RC network and with RF shorted](doc/noise.png)

The plot shows the output noise density of the schematic at 5 mA and tt, from the noise bench's tt run of `signoff run`, with RF in place and shorted. `make plots` redraws it with `scripts/plot_noise.py`.

The phase margin is the lowest over both probe breaks (the feedback divider and the pass gate) and over the five loads. The stretch goals of 25 nV/rtHz and 30 dB of PSRR are not met.

Special cases that no row judges:

- At ff_hot the 3 mm lvt pass device leaks more than the lightest load, so a sink that tracks its leakage loads VOUT. In a DC operating point of the schematic netlists with no load, run by hand outside the sign-off, it takes 18 uA at tt and 5.6 mA at ff_hot, and the regulator draws about 5.8 mA at ff_hot.
- With no load at ss_cold the loop bench reads 0.5 deg at the gate break, and its reference step decays only slowly. At tt the no-load margins are 60 deg at FB and 33 deg at G.

`doc/design_notes.md` gives the cause of each and what was tried.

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

`make test` needs pytest and numpy for `/usr/bin/python3`. `.ci/run` installs Debian's `python3-pytest` and `python3-numpy` when they are missing.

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

## Documents

- `doc/design_review.rst`: the review of the plan, with the run that covers each finding.
- `doc/design_notes.md`: the design failures met while building, with their causes and fixes, and the runs at the crossings.
