# No-load current at fs, 1.98 V, 110 C: attempt 2, a sink driven by the loop

Row: `quiescent_corners` of `signoff/mosilo_crossings.toml`, 120 uA or less with no load.

What was tried: a fast sink at VOUT driven from a detector on Z, so that the loop turns it on only when G is at its ceiling (a push-pull output); then the same detector driving a fast pull-up on X.

Runs: the loop and iq benches at fs_hot_high_rlow, extracted amplifier.

Result: VOUT became a low-impedance node, and the gate break found no unity crossing with no load. With more mirror gain the loop oscillated at 3 to 4 MHz. The pull-up on X made the 0.1 mA loop oscillate.

Why it misses: a sink inside the loop adds a second output stage whose pole sits near the unity-gain frequency with no load.
