# No-load current at fs, 1.98 V, 110 C: attempt 3, a sink held at the gate's edge

Row: `quiescent_corners` of `signoff/mosilo_crossings.toml`, 120 uA or less with no load.

What was tried: a slow pull-up that takes G to VIN once X is at its top, and a sink held at the pass gate's edge (MGATECOPY on the pass gate against MREPLICA at VIN), which sinks from VOUT until the pass device carries a set multiple of its own leakage.

Run: `signoff run signoff/mosilo_crossings.toml`, extracted amplifier.

Result: at 7/6 of the leakage, kept, 130.0 uA at fs_hot_high_rlow and 122.3 uA at fs_hot_high_rhigh, with line regulation 0.34 to 0.37 mV/V and a start-up peak of 1.200 V there. At 9/10 of the leakage, 120.7 uA, but the no-load step at fs_hot_low did not settle within the loop bench's window.

Why it misses: with ideal switches holding G and X at VIN and an ideal sink, a scratch copy of the iq bench still draws 109 uA there: 85 uA in the pass array at VSG 0, about 17 uA in the rest of the regulator and 5 to 6 uA in the follower. About 11 uA remain for any real control.
