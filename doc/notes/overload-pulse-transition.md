# Overload pulses through the transition

## 1 Failure

The overload bench judged monotonic_mv on one 20 uA pulse, which lies deep in the clamp, and started its window 0.5 us after the edge. Pulses between the top of the linear range and the clamp were not looked at, and neither was the edge itself.

The bench now drives pulses of 2, 3, 5 and 20 uA after the ramp, and the previous clamp missed overload_monotonic on them. The figures below are monotonic_mv of each pulse from `signoff sim` of the new overload bench with the previous clamp, at the five corners and both supply ends, on the extracted core.

| Corner  | Supply (V) | 2 uA (mV) | 3 uA (mV) | 5 uA (mV) | 20 uA (mV) |
|---------|-----------:|----------:|----------:|----------:|-----------:|
| tt      | 1.62       | 9.68      | -0.69     | 29.2      | 51.4       |
| tt      | 1.98       | 6.01      | 1.62      | 108       | 198        |
| ss_cold | 1.62       | -7.13     | -2.51     | 24.3      | 42.8       |
| ss_cold | 1.98       | 5.95      | -23.2     | 145       | 195        |
| ss_hot  | 1.62       | 14.3      | -0.22     | 37.4      | 55.8       |
| ss_hot  | 1.98       | 8.71      | 9.67      | 111       | 175        |
| ff_cold | 1.62       | 3.74      | -3.53     | 16.7      | 45.2       |
| ff_cold | 1.98       | 3.86      | -13.8     | 67.5      | 208        |
| ff_hot  | 1.62       | 4.63      | 3.55      | 22.5      | 56.3       |
| ff_hot  | 1.98       | 4.04      | 4.17      | 8.2       | 170        |

## 2 Cause

A pulse just above the source current of S lands where the early hold was too weak to keep OUT rising (design note "Overload ramp fell at high supply"). OUT then sinks below the level that the ramp reached at a lower current before the hold catches up. At ss_cold and 1.98 V the 3 uA pulse fell 23 mV below that level about 1 us after the edge and regained it about 2 us after the edge.

## 3 Fix

The early hold was re-centred as that note describes, and the bench changed as follows.

- The ramp runs to 8 uA, so that it passes the source current of S at every corner and supply, and the pulses follow it from dark, 3 us apart.
- Each pulse is held to the highest OUT that the ramp reached at or below its own current, up to the top level of the linear range (the highest OUT before IN falls 100 mV). The 20 uA pulse is therefore held to the top level as before. A pulse inside the linear range is held to the ramp at the same current, which lags the settled level by a few mV, because no level above its own can be asked of it.
- monotonic_mv is the least of the four, and each pulse prints its own figure (monotonic_2ua_mv and so on).
- edge_min_mv is the least OUT within 0.5 us of each rising edge against the dark level just before that pulse, the worst of the four. It gates nothing, because no limit follows from the design.
- clamp_dark_na prints the clamp's current into IN in the dark beside clamp_leak_na at the top of the linear range.

With the new clamp every pulse holds at the five corners and at both supply ends (1.65 mV at worst, ff_cold, 1.62 V, 3 uA, from `signoff sim signoff/sustz.toml overload --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`). The edge minimum comes from the 20 uA pulse at every corner, as listed below from the same run.

| Corner  | Supply (V) | edge_min_mv |
|---------|-----------:|------------:|
| tt      | 1.80       | -21.6       |
| tt      | 1.62       | -23.9       |
| tt      | 1.98       | -19.6       |
| ss_cold | 1.62       | -51.6       |
| ss_cold | 1.98       | -29.9       |
| ss_hot  | 1.62       | -29.8       |
| ss_hot  | 1.98       | -25.4       |
| ff_cold | 1.62       | -16.9       |
| ff_cold | 1.98       | -13.2       |
| ff_hot  | 1.62       | -14.8       |
| ff_hot  | 1.98       | -12.2       |

The dip is the 20 uA step discharging IN before the loop and the clamp respond, and OUT stays below dark for 15 to 41 ns (30 ns at tt). The smaller pulses dip 0.8 to 6.0 mV.

## 4 Bench fault found on the way

The old bench clipped the ramp current with `(iph_a > 0) * (time < 10.5u)` in a `let`. The control language of ngspice reads `>` and `<` there as redirections, so the line wrote a file named `0)` into the run folder and left the ramp current unclipped. It did no harm, because the 1 % measure stops at the end of the ramp, but the bench now uses `gt` and `lt`.
