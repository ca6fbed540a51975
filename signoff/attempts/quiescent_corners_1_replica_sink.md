# No-load current at fs, 1.98 V, 110 C: attempt 1, a replica sink

Row: `quiescent_corners` of `signoff/mosilo_crossings.toml`, 120 uA or less with no load.

What was tried: a sink of nine copies of an eighth-size replica of the pass unit with its gate at VIN, 1.1 times the pass array's leakage at VSG 0, as the plan proposed.

Run: `signoff run signoff/mosilo_crossings.toml`, extracted amplifier, before the gate's pull-up.

Result: 206.5 uA at fs_hot_high_rlow and 199.2 uA at fs_hot_high_rhigh. With no load G stood 39.4 mV below VIN and the pass device carried 155.6 uA (iq bench on the schematic), so the sink, not the loop, set the output: line regulation 1.9 to 3.0 mV/V, and start-up and dropout peaks of 1.45 and 1.338 V at fs_hot_high_rhigh.

Why it misses: every microamp the sink takes must come through the pass device, so a sink sized above the leakage raises the input current by its own size.
