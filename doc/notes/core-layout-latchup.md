# Long MOS rows of the core broke the latch-up rules

The first layout of sustz_core tapped each MOS row only at its two ends. Magic's full rules in `signoff run signoff/sustz_core.toml --only drc,lvs` then reported 29 LU.3 errors (P-diff farther than 15 um from an N-tap) in the source row of the VBP mirror and 8 LU.2 errors (N-diff farther than 15 um from a P-tap) in the sink row. Both rows are about 100 um long, because their units are pairs of 2 um fingers (the sink at L = 8 um). LVS already matched.

Each row now carries a body tap strip along its whole length, 0.4 um below the diffusion, joined to the end taps, so no diffusion is more than a finger width from a tap. The same run then gave zero DRC errors in Magic and KLayout with LVS still matched, and the row core_transimpedance held at the five corners (173.6 kOhm at ff_cold to 232.8 kOhm at ss_hot).
