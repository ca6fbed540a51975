Design review of mosilo
=======================

The plan was reviewed before design work by hand calculation, and a second review of the plan added one case.
Each finding below gives the failing case, its severity, the fix or the reason for none, and the run that covers it.
Every run named here is a bench of ``signoff/mosilo.toml`` on the schematic netlists.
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
     - startup, line and load at ss_cold, 0.1 and 5 mA: met (1.1990 V, 0.033 mV/V, 0.007 mV/mA).
   * - R2
     - Returning Cm1 through the first stage's mirror puts a pole near the unity-gain frequency, and the closed loop has right-half-plane poles at 0.1 and 5 mA.
     - blocker
     - Stage 2 does not invert: M6 drives the PMOS mirror M5/M7 into X, M8 sinks at X, and Cm1 runs from VOUT to Y. FB drives the pair device on the mirror's diode side.
     - loop at 0.1, 0.3, 1, 3 and 5 mA at every corner: tt 46.3 deg and ss_cold 48.1 deg lowest; ff_hot open (pass leakage, see the design notes).
   * - R3
     - With only the divider's 1 uA the pass device's gm is below gm1 + gm2, so the regulator cannot settle with no load.
     - blocker
     - A res_high_po minimum load of about 15 uA sits inside mosilo_ea. It is not enough: the no-load transient runs a limit cycle of about 0.3 V. Open.
     - iq at tt (fails, no settled value); loop at no load, printed and not judged (tt 38 deg at the gate break, and the no-load step does not decay).
   * - R4
     - A Tian probe opens only the outer loop, so a regulator whose inner loops have right-half-plane poles can still read a large margin.
     - major
     - The loop bench breaks both FB and the pass gate G, through which every loop passes, takes the lowest margin, and fails the run unless a 10 mV VREF step decays at each load.
     - loop at every corner and load; the bench's margin and step checks are tested on stand-in loops in ``tests/``.
   * - R5
     - lvt pair mismatch with 20 um^2 devices gives an output sigma of about 7 mV, so one of 30 samples often leaves 1.2 V +- 24 mV.
     - major
     - The pair is 50/2 um (100 um^2 each).
     - accuracy, 30 samples at every corner: tt and ss_cold 1.191 to 1.206 V (sigma about 3.3 mV at tt); ff_hot open (pass leakage at 0.1 mA).
   * - R6
     - A 10 pF bypass capacitor makes R1 Cbp 7.5 us at ss_cold, which pushes start-up settling past 50 us.
     - major
     - Cbp is 49 x 49 um (4.8 pF), so R1 Cbp is 3.5 us at ss_cold.
     - startup at tt and ss_cold, 0.1 and 5 mA, trim 0000: 18.8 and 22.3 us.
   * - R7
     - A 10 MHz follower pole against an 8 pF pass gate needs more gm than 16 uA gives.
     - major
     - The follower pole is carried in the margin. The follower takes 24 uA, which the gate-break margin at 1 mA needed.
     - loop at 5 mA at every corner; the gate break at tt crosses at 67 MHz with 50 deg.
   * - R8
     - An ideal current sink drives VOUT below ground during start-up, and an NMOS sink changes its current with the corner.
     - minor
     - Transient benches load with a bench resistor of 1.2 V over the load current.
     - startup prints load_ma at each corner.
   * - R9
     - Thermal noise rises by 2 to 2.7 dB at 110 C, which leaves little room under 40 nV/rtHz at ff_hot.
     - minor
     - None yet; ff_hot is the corner to watch. Open.
     - noise at ff_hot: 42.9 nV/rtHz on the schematic.
   * - R10
     - Steps of 8 kohm in the lower leg give 6.6 to 9.6 mV and a range of about -58 to +62 mV.
     - minor
     - None needed, because the 4 to 12 mV row holds.
     - trim at every corner: 6.4 to 9.5 mV.
   * - S1
     - At ff_hot and 5 mA the loop through Cm2 crosses near 40 MHz with little margin, while the FB probe still reads over 45 deg, so the regulator could ring at tens of MHz and pass.
     - major
     - ``mosilo_core`` brings the pass gate out as G_AMP and G_PASS, the loop bench breaks it as a second probe, and pm_deg is the lowest margin at FB or G over all loads.
     - loop at every corner: at tt the gate break sets the lowest margin (46.3 deg at 1 mA, 40 MHz crossover); ff_hot open.
