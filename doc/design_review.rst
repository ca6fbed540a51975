Design review of mosilo
=======================

The plan was reviewed before design work by hand calculation, and a second review of the plan added one case (S1).
The first circuit on transistors was then reviewed by running its benches at the corners and at crossings of the
specification's ranges (V1 to V7), and the mended circuit was given to a reviewer who had no part in it (W rows).
The circuit signed off at tt, ss_cold and ff_hot was reviewed again at the crossings and in its model and tests (H rows),
and the plan's next steps (the crossings, the fast load-step path, the drawn regulator, the enable mode) by reading
and hand calculation (F rows). The regulator after the crossings' fixes was run under seeded mismatch and across load
steps at the crossings (K rows), and the plan for mismatch, enable and the drawn regulator was read against it (P rows).
Each finding below gives the failing case, its severity, the fix or the reason for none, and the run that covers it.
A run named here is a bench of ``signoff/mosilo.toml`` or ``signoff/mosilo_crossings.toml``: "the final CI run" simulates the
extracted amplifier with the other blocks as schematics in both, "the crossings" of the W rows were a sweep of the schematics
outside CI that the crossings configuration has since replaced, and a scratch run says so.
The failing cases quote the run that found them, on the circuit of that time.
"Open" means that the run shows the fault today and the row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 1.62 V, -10 C and 5 mA, standard pfet_01v8 devices need so much gate drive that X falls below ground, and a standard pair at 0.6 V common mode puts its tail above VIN.
     - blocker
     - The input pair, the follower (own n-well at its source), the stage-2 mirror M5/M7 and the pass device are pfet_01v8_lvt.
     - startup, line and load at ss_cold, 0.1 and 5 mA, in the final CI run: 1.1997 V, 0.256 and 0.103 mV/V, 0.013 mV/mA; sf_cold_low in the crossings (W1, H2).
   * - R2
     - Returning Cm1 through the first stage's mirror puts a pole near the unity-gain frequency, and the closed loop has right-half-plane poles at 0.1 and 5 mA.
     - blocker
     - Stage 2 does not invert: M6 drives the PMOS mirror M5/M7 into X, M8 sinks at X, and Cm1 runs from VOUT to Y. FB drives the pair device on the mirror's diode side.
     - loop at 0.1, 0.3, 1, 3 and 5 mA at every corner, extracted, in the final CI run: lowest 51.1 deg at tt, 53.7 at ss_cold, 46.0 at ff_hot.
   * - R3
     - With only the divider's 1 uA the pass device's gm is below gm1 + gm2, so the regulator cannot settle with no load.
     - blocker
     - The tail and the stage-2 current follow the load through a sense copy of the pass device, so with no load the unity-gain frequency falls with the pass device's gm. A res_high_po minimum load of about 25 uA keeps the pass device's gm ahead with no load (V1).
     - iq at every corner settles; row ``phase_margin_noload`` since V1: 50.6, 52.6 and 41.8 deg at tt, ss_cold and ff_hot, extracted, in the final CI run.
   * - R4
     - A Tian probe opens only the outer loop, so a regulator whose inner loops have right-half-plane poles can still read a large margin.
     - major
     - The loop bench breaks both FB and the pass gate G, through which every loop passes, takes the lowest margin, and fails the run unless a 10 mV VREF step decays at each load.
     - loop at every corner and load; the bench's margin and step checks are tested on stand-in loops in ``tests/``.
   * - R5
     - lvt pair mismatch with 20 um^2 devices gives an output sigma of about 7 mV, so one of 30 samples often leaves 1.2 V +- 24 mV.
     - major
     - The pair is 50/2 um (100 um^2 each), and since K2 80/1.25 um at the same area.
     - accuracy, 30 samples at every corner, 0.1 and 5 mA, extracted, in the final CI run: 1.1896 to 1.2062 V over the three corners; 200 samples at tt outside CI with the 50/2 um pair: 1.1873 to 1.2120 V.
   * - R6
     - A 10 pF bypass capacitor makes R1 Cbp 7.5 us at ss_cold, which pushes start-up settling past 50 us.
     - major
     - Cbp is 49 x 49 um (4.8 pF), so R1 Cbp is 3.5 us at ss_cold.
     - startup at every corner, 0.1 and 5 mA, trim 0000, in the final CI run: 20.3 us at tt, 24.1 us at ss_cold, 18.4 us at ff_hot.
   * - R7
     - A 10 MHz follower pole against an 8 pF pass gate needs more gm than 16 uA gives.
     - major
     - The follower pole is carried in the margin. The follower takes a fixed 16 uA plus a 120th of the load current from a diode-connected slice of the pass array.
     - loop at every load and corner, extracted, in the final CI run: 46.0 deg or more.
   * - R8
     - An ideal current sink drives VOUT below ground during start-up, and an NMOS sink changes its current with the corner.
     - minor
     - Transient benches load with a bench resistor of 1.2 V over the load current.
     - startup prints load_ma at each corner.
   * - R9
     - Thermal noise rises by 2 to 2.7 dB at 110 C, which leaves little room under 40 nV/rtHz at ff_hot.
     - minor
     - The tail and the stage-2 current rise with the load, which lowers the amplifier's noise where the row judges it.
     - noise at every corner, extracted, in the final CI run: 24.3 nV/rtHz at tt, 25.8 at ss_cold, 26.3 at ff_hot.
   * - R10
     - Steps of 8 kohm in the lower leg give 6.6 to 9.6 mV and a range of about -58 to +62 mV.
     - minor
     - None needed, because the 4 to 12 mV row holds.
     - trim at every corner: 6.5 to 9.5 mV.
   * - S1
     - At ff_hot and 5 mA the loop through Cm2 crosses near 40 MHz with little margin, while the FB probe still reads over 45 deg, so the regulator could ring at tens of MHz and pass.
     - major
     - ``mosilo_core`` brings the pass gate out as G_AMP and G_PASS, the loop bench breaks it as a second probe, and pm_deg is the lowest margin at FB or G over all loads.
     - loop at every corner and load; since V4 ``pm_deg`` is also no higher than the step margin. The README gives the figures.
   * - V1
     - With no load at ss_cold the pass device carried a few microamps, the gate break read 0.5 deg and a 10 mV reference step rang from 14 to 3.5 mV over 10 us.
     - major
     - Nested Miller needs the pass device's gm above about 2 gm2 CL/Cm2. The fixed part of the load-following bias is an eighth of a unit (MCOPYP 1/8 um), so gm1 and gm2 with no load are an eighth of before, and a res_high_po minimum load of about 25 uA sets the pass current at every corner.
     - loop with no load at every corner, row ``phase_margin_noload`` (30 deg or more), on the extracted amplifier; iq at every corner settles within 1 mV. The README gives the figures.
   * - V2
     - The 3 mm / 0.35 um lvt pass device leaked 0.6 mA at ff and 110 C and a sink of seven times that took 5.6 mA at ff_hot and 10 to 15 mA at fs, 1.98 V, 110 C.
     - major
     - The pass device is 2.4 mm at L 0.6 um (24 uA of leakage at VSG 0 and ff_hot). The follower is 600/1 um, so its own leakage holds G only a few tens of millivolts below VIN. The sink is 9 copies of an eighth-size replica, 1.1 times the pass leakage with its gate at VIN.
     - iq at every corner, row ``quiescent_corners`` (120 uA or less); the README gives the figures. The crossing fs, 1.98 V, 110 C with low passives stands in ``signoff/pending``.
   * - V3
     - At ss, 1.62 V and 110 C the noise bench read 40.4 nV/rtHz against 40.
     - major
     - The cap on the sense current rose from 4 to 5 units, so the tail and the second stage carry more current at 5 mA, and the lvt mirror leaves the room for it.
     - noise at both supply and temperature ends of every corner, row ``noise_1m_crossings``, extracted, in the final CI run: 20.3 to 32.1 nV/rtHz.
   * - V4
     - The loop bench read the gate break modulo 360 deg, its step check passed a ring falling four times in 10 us, and MSENSE's gate stayed on the driving side of the gate break.
     - major
     - The margin is read with the phase unwrapped, and a step margin from the damping of the reference step's ring joins the two breaks; ``pm_deg`` is the lowest of the three. MSENSE's gate is the amplifier's new port PASS_GATE on the pass side of the break. The amplifier's unused VBN port is gone, and the bias start-up bench runs the bias block inside the whole regulator.
     - loop at every corner; the stand-in with a -13.5 deg margin and the stand-in whose breaks look healthy while its closed loop grows are tests in ``tests/``.
   * - V5
     - A short of VOUT through 0.2 ohm drew 125 mA at tt and 230 mA at ff_hot, and VOUT rose to 1.91 V at release.
     - major
     - A current limit: a 2400th of the pass device against a VBP current source at LIMIT clamps X through MCLAMP, at 9 to 18 mA with VOUT shorted. When the short releases, the limit current charges 22 pF in nanoseconds, faster than any loop; a release clamp (MRELEASE, kicked on through CRELEASE by the fast rise) takes that current until the loop has turned the pass device down.
     - overload at every corner and crossing, rows ``overload_current`` and ``overload_recovery``; the README gives the figures.
   * - V6
     - At fs, 1.98 V and 110 C the tail sat 0.165 V above the mirror's diode node and line regulation read 5.0 mV/V.
     - major
     - The stage 1 mirror and M6 are nfet_01v8_lvt, which lowers the diode node by about 0.11 V.
     - DC operating points of scratch netlists equal to the final schematics, in the sign-off's ngspice mode: the tail is 0.257 V above the diode node at fs, 1.98 V, 110 C and 5 mA, the lowest of ten corners and crossings; load at the crossings in the design notes.
   * - V7
     - With VIN dipping to 0.8 V for 28 us and ramping back in 10 us, VOUT peaked at 1.395 V at tt and 1.319 V at ss_cold.
     - major
     - The bias start-up no longer keeps a capacitor's memory of the old supply, so the bias restarts at once after a dip, and the current limit caps the pass current while the loop recovers.
     - dropout at every corner with falls of 1 and 2 us, row ``dropout_peak``; the README gives the figures. W5 keeps the rest open.
   * - W1
     - At sf, 1.62 V, -10 C and 5 mA X sat at 21 mV, so M8 left saturation: load regulation 0.49 mV/mA, line 6.45 mV/V, margin 31.8 deg, PSRR 16.3 dB and noise 49.7 nV/rtHz.
     - blocker
     - The pass device is 2.4 mm (0.84 V of gate drive there), the follower 600/1 um, and MDIODE a 120th of the pass array, so the follower carries half the current at 5 mA.
     - the benches at sf_cold_low in the final CI run of the crossings: line 0.656 mV/V, load 0.072 mV/mA, lowest margin 51.8 deg, PSRR 29.6 dB, noise 27.0 nV/rtHz; H2 keeps M8's headroom open.
   * - W2
     - At fs, 1.98 V, 110 C G stopped 37 mV below VIN, the pass device leaked 125 uA there against a sink sized at VSG 0, the no-load output sat at 1.205 to 1.211 V and start-up at 0.1 mA peaked at 1.326 V with high resistors.
     - major
     - The sink is 9 replica copies, 1.1 times the pass leakage at VSG 0, for 107.6 uA at ff_hot with the drawn amplifier; 11 copies broke the 120 uA row there. H1 replaced it.
     - iq at every corner and crossing. H1 replaced this sink; the no-load current at fs, 1.98 V, 110 C stays open in ``signoff/pending`` (H1).
   * - W3
     - The current limit's clamp conducted at 5 mA at the hot crossings with high resistors, closing a local loop around X and G and adding the limit mirror's noise: 44.5 nV/rtHz.
     - major
     - The limit's reference is a VBP current source (MLIMITREF), so LIMIT stays at VIN until the sense current reaches it, in place of a resistor whose drop grew with the load.
     - noise and load at fs_hot_high_rhigh in the final CI run of the crossings: 34.1 nV/rtHz and 0.176 mV/mA. ff, 1.98 V, 110 C with high resistors is no corner of either configuration; scratch runs there gave 39.1 nV/rtHz on the circuit before the crossings' fixes, not repeated since.
   * - W4
     - The foldback took the limit under 5 mA at hot crossings with high resistors, so a constant-current load latched VOUT near 40 mV after a short.
     - major
     - The foldback is gone. The release overshoot it was there for is taken at VOUT by a release clamp (MRELEASE, kicked through CRELEASE by a fast rise of VOUT).
     - overload at every corner and crossing; a short released into a 5 mA constant-current sink, run outside the sign-off, recovers at tt, ss_cold, ff_hot and at ff and fs, 1.98 V, 110 C with high resistors.
   * - W5
     - The loop saturates in dropout: at ff, 1.98 V, -10 C VOUT reached 1.346 V after a dip to 1.0 V, and a 1 us recovery ramp gives 1.5 to 1.6 V. On the circuit before the crossings' fixes the 1 us ramp gave 1.43 to 1.57 V (scratch runs, not repeated since).
     - major
     - Not fixed at the cause. The amplifier wakes only once VIN has reached about 1.3 V, because the bias's standard PMOS need 1.2 V there; an lvt bias line woke it earlier but broke the current limit. The row's 10 us ramp passes at every corner and crossing.
     - dropout at every corner and crossing in the final CI runs: 1.296 V at ss_cold, the highest, and 1.290 V at ff_cold_high. The 1 us ramp is not a row.
   * - W6
     - The release of a short peaked at 1.32 to 1.37 V at the hot skew crossings.
     - minor
     - The release clamp, as in W4.
     - overload at every corner and crossing: 1.2005 V or less.
   * - W7
     - A short from a 5 mA load peaks at 63 to 78 mA and stays above 25 mA for 1.6 to 3.2 us, because the limit acts through the slow X node.
     - minor
     - Not fixed. With the sharp limit the peak is 50 to 123 mA for up to 3.5 us; the settled current is 10 to 16 mA. No row judges the peak.
     - a short from a 5 mA constant-current sink, run outside the sign-off.
   * - H1
     - At fs, 1.98 V, 110 C the pass gate stopped 30 to 40 mV short of VIN: start-up at 0.1 mA peaked at 1.364 V, line regulation read 2.45 mV/V, load regulation 0.570 mV/mA, and the regulator drew 202 uA with no load.
     - major
     - A slow pull-up takes G to VIN once X is at its top (MTOPSENSE against MTOPREF at TOPERR, MTOPDRIVE into the 80:1 mirror MPULLUPDIODE, MPULLUP), and a sink held at the pass gate's edge (MGATECOPY against MREPLICA, MLEAKSINK) replaces the replica sink; MSENSEREP takes MSENSE's leakage out of VBNA. K3 gates the detector on X's distance from VIN, and K1 adds the sink's servo. The no-load current stays above 120 uA with low passives after four recorded attempts, since the pass array alone leaks 85 uA there. Open.
     - iq, loop, line, load and startup at fs_hot_high_rlow and fs_hot_high_rhigh in the final CI run of the crossings: line 0.439 and 0.897 mV/V, load 0.136 and 0.176 mV/mA, start-up peak 1.2004 and 1.2005 V, no-load margin 76.3 deg at both (the step critically damped). Open in ``signoff/pending``: 125.5 uA with no load at fs_hot_high_rlow, and 119.8 uA at fs_hot_high_rhigh.
   * - H2
     - At sf, 1.62 V, -10 C and 5 mA X sat at 0.105 V against M8's saturation voltage of 0.162 V: loop gain at 5 mA fell from 83.7 to 62.9 dB and line regulation read 1.0056 mV/V.
     - major
     - Partly fixed. MDIODE is a 240th of the pass array, which lowers the follower's source-gate voltage by 29.5 mV at 5 mA; X rises from 0.112 to 0.141 V and M8's Vds - Vdsat from -40.7 to -11.5 mV (extracted). Shorter or wider M8 units gave up to 30 mV more but cost the PSRR or the no-load margin at the fast corners (design notes, five attempts). M8 stays 11.5 mV short of saturation there, so its row is a stretch row.
     - headroom at every corner and crossing in both configurations, rows ``tail_headroom`` (judged, 120.2 mV at sf_cold_low the least) and ``stage2_headroom`` (printed, -11.5 mV at sf_cold_low); line 0.656 mV/V, margin 51.8 deg and noise 27.0 nV/rtHz at sf_cold_low in the final CI run of the crossings.
   * - H3
     - At 1.62 V, 110 C, 5 mA with high passives the noise read 40.43 nV/rtHz at ff and 40.86 at fs.
     - major
     - The pair's body is on VIN, the first stage's mirror is 18/3 um with R3 and R4 of 6 um and R6 of 8 um, MTAIL and MLOCALP are 8/4 um units, and the bias core runs in weak inversion, so its current falls as 1/R instead of 1/R^1.6.
     - noise at every crossing in the final CI run of the crossings: 35.3 nV/rtHz at fs_hot_low, 34.3 at ff_hot_low, the highest.
   * - H4
     - The loop bench read the gate break 414 to 419 deg, a full turn above its principal value, so that break dropped out of ``pm_deg``.
     - major
     - Each break's margin is read on the principal branch, -180 to 180 deg. Two stand-ins whose plant has a double right-half-plane pole, one with the gate break lower and one with the feedback break lower, test it.
     - loop at every corner and crossing in the final CI runs; ``tests/test_benches.py`` with ``loop_gate_turn`` and ``loop_feedback_turn`` in ``tests/cases/``.
   * - H5
     - The model's 2 dB check at 1 MHz does not catch a model with gm8 doubled, Cm1 doubled or RF a tenth; only gm6 halved fails it.
     - major
     - Not built yet: the model's rows over 1 kHz to 3 MHz and against the loop bench's margin, the hand pole estimates, a planted slip in its equations and the known-answer tests are the next part of the work.
     - none yet; the model bench at tt, ss_cold and ff_hot still judges only the 2 dB row (0.06 to 0.09 dB in the final CI run).
   * - H6
     - One phase-margin test asserts nothing, one reference-resistor noise test checks a value against itself, the accuracy, bias start, line, load, PSRR and trim benches have no stand-in with a known answer, and the line bench takes an absolute value.
     - minor
     - Not built yet, but for two parts made here: a failed operating point now fails every bench that checks one, and the loop bench has stand-ins in both orders (H4) and for a step with a same-sign bump.
     - ``make test`` for the parts built; the rest none yet.
   * - F1
     - A class-B load-step path with N = 30 and Cs = 1 pF idles near 48 nA a device and needs 0.17 to 0.25 V of source swing to turn on, so a 100 ns step from 0.1 to 5 mA still droops 0.2 to 0.26 V.
     - blocker
     - Not built yet: the fast load-step path is not in the design. Its inverter ahead of each output device and its turn-on budget come with it.
     - none yet; a load-step bench with 100 ns and 1 us edges comes with the path.
   * - F2
     - The follower holds G against the path after 9 to 25 ns, and current pushed into G on release only raises M9's current.
     - blocker
     - Not built yet, as F1. The path is to act on X, with its charge budget Cm2 dX + C_G dG + I_pullup t, and stay off until the regulator is in regulation.
     - none yet; startup, dropout and overload with the path in place come with it.
   * - F3
     - With one side of the path conducting, its own loop through G and VOUT crosses unity at 60 to 195 MHz with -40 to +40 deg of margin.
     - major
     - Not built yet, as F1. A margin row of 45 deg with one side held on comes with the path.
     - none yet; a loop bench variant with one side held on comes with the path.
   * - F4
     - With no load only the divider and the minimum load (20 to 28 uA) take the pass current while the array leaks about 66 uA at VSG 0 at fs, 1.98 V, 110 C, which a criterion at 0.1 mA misses.
     - blocker for the crossings
     - As H1: the crossings judge the no-load case, G reaches VIN, and the edge-held sink takes the leakage. The no-load current stays open, as H1: 125.5 uA with low passives and 119.8 uA with high passives, after four recorded attempts.
     - iq, loop and startup at fs_hot_high_rlow and fs_hot_high_rhigh with no load in the final CI run of the crossings, as H1.
   * - F5
     - The leakage replica and its diode conduct whatever EN does, and the pass device leaks 24 to 66 uA through the discharge switch.
     - minor
     - Not built yet: the enable mode is not in the design, and mosilo has no EN pin.
     - none yet; a shutdown bench at every corner comes with the mode.
   * - K1
     - With no load at fs, 1.98 V, 110 C, 3 of 8 seeded samples of the iq bench lost regulation (1.66 to 1.89 V) and the other 5 drew 146 to 195 uA, because the sink's 7/6 target comes from a replica pair and three small mirrors with about 25% of sigma together.
     - major
     - The 7/6 sink stays, with a nanoamp servo that raises its target while the gate pull-up conducts and X stays deep at its top. Four sinks with no ratio are recorded as the fourth attempt on the no-load current; each lost the loop's speed at the top or cost 30 to 40 uA in the follower.
     - row ``noload_output_mismatch`` in the crossings, 16 samples at each fs, 1.98 V, 110 C crossing: 1.1923 to 1.2106 V, with 116.4 to 182.6 uA, in the sign-off run of the crossings.
   * - K2
     - The noise at 1 MHz at fs, 1.62 V, 110 C with high passives was 39.23 nV/rtHz at nominal and passed 40 in 4 of 24 seeded samples.
     - major
     - The input pair is 80/1.25 um in place of 50/2 um, at the same gate area, and Cm1 grows from 60 to 67 um. The tail plan of P3 moved noise into stage 2 (below).
     - row ``noise_1m_mismatch`` in the crossings, 16 samples at fs_hot_low: 34.23 to 36.90 nV/rtHz, 35.30 at nominal, in the sign-off run of the crossings.
   * - K3
     - A load release from 5 to 0.1 mA in 1 us trips the gate pull-up with X 0.28 to 0.40 V below its top, because the detector's reference follows the load down; the input then draws hundreds of microamps more for tens of microseconds.
     - major
     - The detector passes M5's copy to TOPERR only while X is within about 0.18 V of VIN (MXTOP against a diode at VIN), and MPULLUPRESET returns PULLUP to VIN within a microsecond once the drive stops. The fault ``pullup_gate_source_on_supply.patch`` puts MXTOP's source on VIN.
     - row ``release`` at tt, ss_cold, ff_hot and every crossing: 0.07 to 3.46 uA against 5 (208 uA at tt before the fix), in the sign-off runs of both configurations; the planted fault fails it.
   * - K4
     - The no-load margin at sf_cold_low read 52.78 deg after the five loads and 49.31 deg alone, with nodes that only leakage held.
     - minor
     - Runs of the sign-off's deck alone, first and last gave 52.7846 deg each: the 49.31 deg came from a run without the sign-off's ngspice mode. PULLUP now has a DC path through MPULLUPRESET, and the loop bench takes ``loop_order`` to run the no-load case last, first or alone.
     - loop at sf_cold_low with ``loop_order`` 0, 1 and 2 (``signoff sim``, extracted amplifier), and ``test_loop_order`` in ``tests/test_benches.py``.
   * - P2
     - No fixed ratio meets both the 3-sigma rule and the 120 uA row: a target of 1.05 or less is needed for the row, and 1.35 to 1.67 for 3 sigma.
     - serious
     - As K1. A sink with no ratio was tried in four forms and failed; the kept servo only raises the target, so the ratio's mismatch still spreads the no-load current upward. The no-load current row stays out of reach with four attempts.
     - row ``noload_output_mismatch`` as K1; row ``quiescent_corners`` in the crossings: 125.5 uA at fs_hot_high_rlow and 119.8 at fs_hot_high_rhigh, unmet, in ``signoff/pending``.
   * - P3
     - Spending current on stage 1 for noise costs the margin at sf_hot_high or M8's headroom at sf_cold_low.
     - serious
     - More tail with M6's ratio lowered raised the stage-2 terms (42.7 nV/rtHz on the schematic), and more tail with the mirror scaled cost the no-load and 0.1 mA margins. The pair's W/L rises at the same gate area instead, which adds gm at 5 mA but hardly with no load.
     - phase_margin at sf_hot_high 45.9 deg, tail_headroom at sf_cold_low 120 mV, stage2_headroom -11.5 mV (a goal, as before), no-load margin at ff_hot 41.8 deg, quiescent current at tt 48.4 uA, in the sign-off runs of both configurations.
