# mosilo design notes

Each note is a design failure met while building the first circuit, with its cause and its fix. Figures are from `signoff sim` or `signoff run` on the schematic netlists unless a note names a prototype run (a flat ngspice deck with bench bias sources, not committed).

## Amplifier

**The lvt input pair is far from weak inversion.** A 25/2 um pfet_01v8_lvt at 4 uA reached a gm/Id of only 13, about the same gm as the 4/4 um NMOS mirror. The mirror then gave half of the output noise power (54 nV/rtHz at 1 MHz in the first prototype). A high-overdrive mirror (W/L 1/7) needed 1.07 V of gate voltage, which left no room for M1 below the tail at 0.6 V common mode. The operating point then latched with VOUT at 0 V. The fix is a wider mirror (8/4 um) with res_high_po source degeneration, and a 50/2 um pair.

**M6 must sit near the mirror's drain voltage.** When M6 was sized freely, Y settled away from the diode node and the output moved by 10 to 21 mV. With degeneration, the short 100/1 um pair added -9 mV through channel-length modulation. The fix is a 2 um pair length and M6 at 6/4 um, which leaves -1.2 mV at tt.

**Too much degeneration reverses stage 1 at ff_hot.** With 34 kohm, the diode node rose to 0.84 V against a tail of 0.91 V at 110 C. M1 went into triode, stage 1 reversed, the pass gate stuck at VIN, and VOUT sat at 1.11 V at 5 mA. The fix is 11 kohm (L = 10 um), which costs about 3 nV/rtHz at tt (39.8 against 36.2).

**An NMOS minimum load carries the bias line's noise to the output.** A current sink on VBN puts VBN's noise straight onto VOUT, past the RC network. The minimum load is a res_high_po resistor instead.

**RF was a fifth of its intended value.** res_high_po is about 320 ohm a square (about 1.1 kohm per um at 0.35 um), not 2 kohm. The first RF of L = 100 um was about 90 kohm. RF is now 550 um, about 500 kohm.

## Open faults

**Pass device leakage at ff_hot (open).** The plan expected about 2 uA of leakage. With its gate at VIN, the 3 mm / 0.35 um lvt pass device leaks 580 uA at ff and 110 C, more than the 0.1 mA load. At 0.1 mA the output then follows VIN, so start-up, line, load, accuracy and the loop's operating point all fail at ff_hot. Attempts, with figures from `signoff sim` and single-device operating points:

1. L = 0.5 um. Leakage falls to 64 uA at VSG = 0, and 5 mA needs 0.73 V of gate drive at ss_cold. The follower cannot lift G close enough to VIN, though, and the output still sat at 1.25 to 1.38 V at 0.1 mA.
2. The same device costs 43% more gate capacitance. The gate-break margin at tt fell from 46.3 to 37 deg, and a follower of 32 uA or a larger Cm2 did not bring it back.
3. Back at L = 0.35 um, a minimum load that covers 580 uA would break the quiescent limit by ten times.

The next step is a minimum load that tracks the pass device's leakage, such as a mirrored replica held off, or a bias that follows the load.

**No-load limit cycle (open).** With no load the output swings by about 0.3 V. When the pass device turns off, the inner loop through Cm2 keeps running and pumps about 15 uA into VOUT, so the output climbs to 1.3 V before the loop recovers. The small-signal margin at no load is only 38 deg at the gate break at tt. Attempts in `signoff sim iq` and `loop` at tt:

1. A minimum load of 30 uA: the no-load margin fell to 12 to 29 deg, and the cycle remained.
2. Cm2 of 60 um or Cm1 of 40 um, and with the 0.5 um pass device Cm2 of 56 um, Cm1 of 48 um or a follower of 32 uA: none settled.
3. A minimum load of about 60 uA settles, but the regulator then draws 92 uA against the 60 uA limit.

**RC network benefit of 1.74 dB (open).** Shorting RF raises the noise at 1 MHz and tt from 39.8 to 48.6 nV/rtHz, short of the 3 dB the specification asks. VBN's noise from the bias block is not the largest term. Attempts:

1. RF from about 90 kohm to 500 kohm: the prototype's gain rose from 0.9 to 1.2 dB.
2. CF from 1.8 to 4 pF: 0.9 dB in the prototype.
3. Cm2 of 56 um, tried with the 0.5 um pass device: 2.2 dB at tt, with the noise at 42.5 nV/rtHz and the margin at 37 deg.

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

**The accuracy check counted the start of the run.** Three of 90 samples failed a 1 mV settling check over the whole 20 us, because the output moves by about 1 mV as Cbp settles from the operating point. The check now covers the 5 us measurement window, with a bound of 0.1 mV.
