# No-load current at fs, 1.98 V, 110 C: attempt 4, a sink servo with no ratio

Row: `quiescent_corners` of `signoff/mosilo_crossings.toml`, 120 uA or less with no load.

What was tried: a slow sink that the gate pull-up's detector drives, with no ratio target, so that it integrates up to the surplus of the pass leakage over the minimum load and divider. Four forms were run:

1. The detector's TOPERR into the sink's gate through 500 um of res_high_po and 1.8 pF. The sink needed TOPERR near its clamp, the pull-up then sat at its limit and held G within a few millivolts of VIN, and no fast path was left: with a stronger pull-up the no-load output cycled by 44 mV, and a pull-up on X as well made it cycle by 0.43 V.
2. The sink integrating the pull-up's drive against a threshold, so that the detector stays in its linear range. This settles (no-load margin 51 and 48 deg at the two crossings), but the detector then holds M7 at the edge of saturation, X sits 0.12 to 0.14 V below VIN and the follower carries 30 to 40 uA: 137 to 181 uA. With the detector's balance moved deep into M7's triode region the current fell to 130 uA, but the loop lost its gain at the top with 0.1 mA: load regulation 0.33 to 0.50 mV/mA and line regulation 3.0 to 5.0 mV/V at fs, 110 C.
3. The sink integrating M5's excess over M8 with X deep at its top: 115 to 118 uA and the output held, but with the pull-up at its limit nothing fast is left, and the no-load reference step rang with a damping of 0.11 and 0.21 (12.6 and 23.7 deg against 30).
4. The servo as the whole reference of the edge-held sink: relaxation cycles of 0.3 to 0.4 V, because the sink's target depends exponentially on the servo's gate.

Runs: copies of the iq, loop, line, load and release benches on the schematic netlists in the sign-off's ngspice mode, at fs_hot_high_rlow, fs_hot_high_rhigh and fs_hot_low, outside the sign-off.

Result: kept is the edge-held sink at 7/6 of the leakage with a nanoamp servo beside it (MSERVOPULL, MSERVOSENSE, MSERVOREF, CSERVO, MSERVOLEAK) that raises the sink's reference only while the pull-up is on and X stays deep at its top. The servo holds the output in every sample whose ratio falls short, and the pull-up's detector no longer fires on a release. With no load the regulator draws 125.6 uA at fs_hot_high_rlow and 119.8 uA at fs_hot_high_rhigh (`signoff sim`, schematic), and 125.5 and 119.8 uA with the extracted amplifier (`signoff run signoff/mosilo_crossings.toml`, with the iq bench run for 200 us).

Why it misses: at the top the pass gate is within millivolts of VIN, so the pull-up's own conductance holds G and the loop keeps its speed there only through the sink that watches G. A sink with no ratio either leaves the loop with no fast path or sets X where the follower costs 30 to 40 uA. The 7/6 ratio still sets the current in most samples, so its mismatch spreads the no-load current upward (about 25% sigma in the target).
