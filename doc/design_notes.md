# mosilo design notes

Each note is a design failure met while building the first circuit, with its cause and its fix. Figures are from `signoff sim` or `signoff run` on the schematic netlists unless a note names a prototype run (a flat ngspice deck with bench bias sources, not committed).

## Amplifier

**The lvt input pair is far from weak inversion.** A 25/2 um pfet_01v8_lvt at 4 uA reached a gm/Id of only 13, about the same gm as the 4/4 um NMOS mirror. The mirror then gave half of the output noise power (54 nV/rtHz at 1 MHz in the first prototype). A high-overdrive mirror (W/L 1/7) needed 1.07 V of gate voltage, which left no room for M1 below the tail at 0.6 V common mode. The operating point then latched with VOUT at 0 V. The fix is a wider mirror (8/4 um) with res_high_po source degeneration, and a 50/2 um pair.

**M6 must sit near the mirror's drain voltage.** When M6 was sized freely, Y settled away from the diode node and the output moved by 10 to 21 mV. With degeneration, the short 100/1 um pair added -9 mV through channel-length modulation. The fix is a 2 um pair length and M6 at 6/4 um, which leaves -1.2 mV at tt. M6 is now a degenerated copy of M3 (see the load-following bias below).

**Too much degeneration reverses stage 1 at ff_hot.** With 34 kohm, the diode node rose to 0.84 V against a tail of 0.91 V at 110 C. M1 went into triode, stage 1 reversed, the pass gate stuck at VIN, and VOUT sat at 1.11 V at 5 mA. The fix was 11 kohm (L = 10 um), which cost about 3 nV/rtHz at tt (39.8 against 36.2); the larger tail of the load-following bias later needed less (below).

**An NMOS minimum load carries the bias line's noise to the output.** A current sink on VBN puts VBN's noise straight onto VOUT, past the RC network. The minimum load is a res_high_po resistor instead.

**RF was a fifth of its intended value.** res_high_po is about 320 ohm a square (about 1.1 kohm per um at 0.35 um), not 2 kohm. The first RF of L = 100 um was about 90 kohm. RF is now 550 um, about 500 kohm.

## Light load, leakage and the bias that follows the load

**Pass device leakage at ff_hot (fixed).** The plan expected about 2 uA of leakage. With its gate at VIN, the 3 mm / 0.35 um lvt pass device leaks 580 uA at ff and 110 C, more than the 0.1 mA load, and the follower cannot lift G to VIN. At 0.1 mA the output then followed the input, so start-up, line, load, accuracy and the loop's operating point all failed at ff_hot. Attempts, with figures from `signoff sim` and single-device operating points:

1. L = 0.5 um. Leakage falls to 64 uA at VSG = 0, and 5 mA needs 0.73 V of gate drive at ss_cold. The follower cannot lift G close enough to VIN, though, and the output still sat at 1.25 to 1.38 V at 0.1 mA.
2. The same device costs 43% more gate capacitance. The gate-break margin at tt fell from 46.3 to 37 deg, and a follower of 32 uA or a larger Cm2 did not bring it back.
3. Back at L = 0.35 um, a fixed minimum load that covers 580 uA would break the quiescent limit by ten times.
4. A load that tracks the leakage: MREPLICA, a tenth of the pass array held off, feeds an NMOS mirror (MLEAKDIODE, MLEAKSINK) that sinks from VOUT. With 12 copies G still stopped 48 mV below VIN at ff_hot and line regulation read 134 mV/V; 36 copies met line; 48 copies met line and load. With the load-following bias below, 72 copies are needed (line 0.85 mV/V, load 0.22 mV/mA at ff_hot).

The cost, from DC operating points of the schematic netlists with no load, run by hand outside the sign-off: the sink takes 18 uA at tt, which counts as part of the minimum load, and 5.6 mA at ff_hot, so the regulator draws about 5.8 mA at ff_hot. No row limits the current at ff_hot.

**No-load limit cycle (fixed at tt).** With no load the output swung by about 0.3 V. When the pass device turns off, the inner loop through Cm2 keeps running and pumps about 15 uA into VOUT, so the output climbs before the loop recovers. With little pass current, gm_pass/CL falls to the stage-2 zero gm2/Cm2, and the loop at the gate break becomes two integrators. Attempts in `signoff sim iq` and `loop` at tt:

1. A minimum load of 30 uA: the no-load margin fell to 12 to 29 deg, and the cycle remained.
2. Cm2 of 60 um or Cm1 of 40 um, and with the 0.5 um pass device Cm2 of 56 um, Cm1 of 48 um or a follower of 32 uA: none settled.
3. A minimum load of about 60 uA settles, but the regulator then draws 92 uA against the 60 uA limit.
4. A diode-connected fiftieth of the pass array (MDIODE in `mosilo_pass`) adds a fiftieth of the load current to the follower, so the follower's fixed current could fall from 24 to 16 uA. A minimum load of 45 uA then settled with 31 deg at the gate break, but the input current was 94 uA. Lowering the stage-2 zero gm2/Cm2 instead (Cm2 of 60 to 70 um, or M8 at 2 uA) raised the no-load gate-break margin to 22 to 50 deg, but the noise at 1 MHz rose to 44 to 56 nV/rtHz through the outer loop's smaller margin. With a 12 uA follower and a 20 uA minimum load the gate-break margin was only 4 deg; the iq bench settled, and a second transient of the same netlist with other saved vectors ran a 0.2 V cycle.
5. A bias that follows the load (below). The tail and the stage-2 current drop to a quarter of their 5 mA values with no load, so the unity-gain frequency falls with gm_pass. The no-load margin at tt is 60 deg at FB and 33 deg at G, the step decays, and the input current is 58.4 uA.

**The load-following bias latched at full load (fixed).** MSENSE, a 750th of the pass device with its gate on G, adds the load current to the local bias lines VBNA (M8 through RF) and VBPA (the tail). The first cut sat at VOUT = 1.78 V: a low G raises the sense current, M8 pulls X down harder, and G falls further. Two changes break the loop. M6 is now a 3/4 copy of M3 with its own degeneration R6, so the stage-2 current it sets follows the tail exactly as M8 follows VBNA. MLIMIT in series with MSENSE caps the sense current near 4 uA, so a pass device in full conduction cannot run the bias away. A DC operating point started from the latched state (VOUT 1.78 V, G 0.88 V, 5 mA) now converges to 1.2 V at all three corners; this was a hand run, not a bench of the configuration.

**A larger tail reversed stage 1 at ff_hot again (fixed).** With about 27 uA in the tail at ff_hot, the 8/4 um mirror and its 11 kohm degeneration lifted the diode node to 0.91 V against a tail of 1.04 V. The output sat above 1.2 V at 5 mA, with 118 nV/rtHz and 3 dB of PSRR. The mirror is now 16/4 um with about 5.5 kohm (M6 12/4 um with about 7.3 kohm), and M5/M7 are 8/2 um so that X can rise close to VIN.

**No-load margin at ss_cold (open).** With no load at ss_cold the leakage sink carries almost nothing and the pass device only about 7 uA. The gate break reads 0.5 deg and the VREF step rings down from 14 to 3.5 mV over 10 us (loop bench at ss_cold, printed and not judged). The quiescent row is judged at tt only, where the run settles.

**RC network benefit (fixed).** The first circuit lowered the noise by 1.74 dB against the 3 dB the specification asks, because VBN from the bias block was not the largest noise term at M8's gate. Attempts:

1. RF from about 90 kohm to 500 kohm: the prototype's gain rose from 0.9 to 1.2 dB.
2. CF from 1.8 to 4 pF: 0.9 dB in the prototype.
3. Cm2 of 56 um, tried with the 0.5 um pass device: 2.2 dB at tt, with the noise at 42.5 nV/rtHz and the margin at 37 deg.
4. RF now runs from VBNA, which carries the sense chain of the load-following bias. Shorting RF at tt raises the noise from 31.3 to 56.2 nV/rtHz, 5.1 dB.

The noise bench must short RF across its own two nets. After RF moved to VBNA the bench still shorted VBN to M8's gate, which fed the bias block's line straight into M8 and read 1.97 dB. The bench now shorts VBNA to GATE8.

## Bias

**xschem keeps only the last `--tcl` option.** Two options wrote `**.subckt` and `**.ends` as comments, and xschem still exited 0. Both settings now go in one option, and the Makefile checks the `.subckt` line.

**Extra resistor heads moved the master current.** Splitting the 66 um degeneration resistor into three res_high_po_0p35 segments added two contact heads and dropped the current to 0.954 uA. Each segment was shortened from 22 to 21.2 um.

**An operating point proves nothing about start-up.** Without its start-up branch the core stays at leakage in both the 10 us and the 1 ms ramp, yet `.op` lands in the running state. The capacitor-held gate of the start-up device covers every ramp speed. Start-up is judged only by the ramp bench.

## Divider and trim

**Trim steps settle with R1 Cbp.** The loop holds FB, so a change of R2 recharges Cbp through R1 (2.9 us at tt, 3.5 us at ss). Powering up at 0000 and jumping to 1000 left the first window 0.6 mV off at ss. The trim bench now powers up at 1000, so every later change is one step.

**The MIM subcircuit ignores MF.** Multiples need `m` beside `MF`; MF alone gave 2.2 pF instead of 22 pF.

## Benches

**ngspice vectors belong to their plot.** The Tian probe's first-run vectors disappeared after the second `ac`, so the loop gain read nothing. The bench names the first plot when it combines the runs.

**An AC source on the reference spoils the Tian probe.** With `ac 1` left on VREF for a noise run, the loop gain read -70 dB. Noise and loop are separate decks.

**The margin was read at a grid point and could not go negative.** The first loop bench took the last point above unity gain, which overstated the margin by up to 3 deg. It also folded a phase past -180 deg into a positive margin. The tests on stand-in loops found both. The bench now interpolates to the crossing. It reports the distance to the critical point modulo 360 deg, because the gate break opens a loop with right-half-plane poles, whose phase rises from DC. Stability is judged by the reference step. The stand-in test that expects a negative margin for a plain three-pole loop stays in as a listed miss, and that case still fails its run on the step check.

**ImageMagick's SVG renderer dropped colours and paths.** The first noise plot, written as SVG and converted by `magick`, came out with black grid lines and no curves. `scripts/plot_noise.py` now draws with ImageMagick's own primitives.

**The accuracy check counted the start of the run.** Three of 90 samples failed a 1 mV settling check over the whole 20 us, because the output moves by about 1 mV as Cbp settles from the operating point. The check now covers the 5 us measurement window, with a bound of 0.1 mV.
