# Long MOS rows of the core broke the latch-up rules

The first layout of sustz_core tapped each MOS row only at its two ends. Magic's full rules in `signoff run signoff/sustz_core.toml --only drc,lvs` then reported 29 LU.3 errors (P-diff farther than 15 um from an N-tap) in the source row of the VBP mirror and 8 LU.2 errors (N-diff farther than 15 um from a P-tap) in the sink row. Both rows were about 100 um long, because their units were pairs of 2 um fingers (the sink at L = 8 um). LVS already matched.

A row is now tapped at its channel end, also at its far end where its farthest diffusion would otherwise lie more than 14 um from the tap, and also along its whole length, 0.4 um below the diffusion, where it still would. Each end tap is as tall as the island beside it. The source row (about 100 um) and the sink row (about 45 um, with 10 um fingers) carry the strip. The load and shift rows are short enough for one tap at the channel end, which keeps the n-wells at Y and OUT small.

`signoff run signoff/sustz_core.toml` then ends SIGNOFF PASS with zero DRC errors in Magic and KLayout, LVS matched, and core_transimpedance from 174.1 kOhm at ff_cold to 233.4 kOhm at ss_hot.
