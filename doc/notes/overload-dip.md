# Output dipped on a slow overload ramp

## 1 Failure

On the 0.5 uA/us ramp of the overload bench, OUT fell by 63 to 184 mV below its peak just above the source current of S. It regained that level about 2 uA further on, where the output hold of sustz_clamp took over. The 20 uA pulse rows were met.

## 2 Cause

Once S cuts off, the output stage feeds Rf with a fixed current, and the rest of the photocurrent discharges IN. OUT follows IN at I(S) Rf above it. The output hold mirrors two of the three clamp units, so it grows only once the clamp conducts, 185 to 266 mV below the dark level of IN. OUT rises again only where the hold current grows faster than the fall of IN divided by Rf. At tt that happens once the clamp carries about 0.1 uA, 7.2 us into the ramp.

Moving the clamp closer to the dark level trades directly against its leakage. The overload bench gave the following figures with the replica of the clamp run at a quarter and a third of the core density instead of an eighth.

| Replica density | Corner  | Offset (mV) | clamp_leak_na | ramp_dip_mv |
|-----------------|---------|-------------|---------------|-------------|
| core / 4        | tt      | 144         | 0.74          | -92.1       |
| core / 4        | ff_cold | 128         | 1.08          | -110.2      |
| core / 4        | ff_hot  | 136         | 2.77          | -79.2       |
| core / 3        | tt      | 115         | 1.90          | -59.6       |
| core / 3        | ff_cold | 102         | 2.85          | -71.9       |
| core / 3        | ff_hot  | 104         | 7.11          | -41.1       |

Both exceed the 1 nA limit at ff_hot and still leave a dip of 41 to 110 mV. Adding 16 units to the 8:1 hold made the dip deeper (-176 mV at tt, -198 mV at ff_cold), so a larger mirror on the clamp current was not pursued.

## 3 Fix

The clamp now contains an early hold that senses IN at a gate, so it adds no current at IN and stays outside the clamp leakage. A second replica of the input stack at a sixth of the core density sets REF 164 to 206 mV below the dark level of IN. An NMOS pair compares IN with REF, with a 0.36 MOhm resistor between its sources and 0.17 uA in each tail. As IN falls, the tail steers into a PMOS diode that is mirrored 9:1 into OUT. The resistor spreads the steering over about 200 mV, down to where the clamp takes over. In the dark the hold puts 30 to 270 nA into OUT, which S sinks, so the linear range grows slightly. The new devices add 0.84 uW at tt.

The overload bench figures below are from `signoff sim signoff/sustz.toml overload --corner C` at each corner, with the core extracted and the clamp as a schematic, before and after the change. The fall below peak is the largest drop of OUT below its running maximum between the 1 % point and the end of the ramp, taken from overload.txt. Iph at IN - 100 mV is the photocurrent on the ramp at which IN is 100 mV below its dark level.

| Corner  | Fall below peak (mV) | ramp_dip_mv     | linear_range_ua | clamp_leak_na  | monotonic_mv   | recovery_mv    | Iph at IN - 100 mV (uA) |
|---------|----------------------|-----------------|-----------------|----------------|----------------|----------------|-------------------------|
| tt      | 161.0 to 12.8        | -161.0 to -51.8 | 2.463 to 2.521  | 0.090 to 0.091 | 107.3 to 94.3  | 0.418 to 0.398 | 3.14 to 3.28            |
| ss_cold | 140.3 to 10.7        | -140.3 to -61.3 | 1.327 to 1.333  | 0.001 to 0.001 | 43.7 to 42.8   | 0.420 to 0.395 | 2.08 to 2.10            |
| ss_hot  | 62.6 to 6.0          | -66.7 to -67.7  | 1.774 to 1.791  | 0.076 to 0.076 | 59.8 to 55.8   | 0.410 to 0.395 | 2.53 to 2.57            |
| ff_cold | 183.6 to 15.7        | -183.6 to -19.1 | 3.135 to 3.284  | 0.132 to 0.134 | 231.2 to 207.8 | 0.322 to 0.335 | 3.60 to 3.92            |
| ff_hot  | 157.7 to 6.3         | -157.7 to -36.7 | 3.805 to 4.044  | 0.337 to 0.345 | 228.9 to 169.9 | 0.383 to 0.411 | 4.28 to 4.79            |

Note that ramp_dip_mv takes the least OUT after the 1 % point against the highest OUT before IN falls 100 mV. When OUT keeps rising, it reads the rise of OUT between those two points, which the soft cut-off of S sets. That rise was already 49, 61, 67, 16 and 18 mV before the change (tt, ss_cold, ss_hot, ff_cold, ff_hot), so ss_hot shows no improvement in that figure (-66.7 to -67.7 mV) although its fall below peak went from 62.6 to 6.0 mV.

The OUT waveform of the ramp stays within 1.4 mV of its 0.3 us running mean at every corner, and the 20 uA pulse settles as before, so the early hold does not ring. The other benches were run at single corners with `signoff sim` before and after the change. The iphsweep bench was run with --schematic.

| Bench    | Figure            | Corner  | Before | After  |
|----------|-------------------|---------|--------|--------|
| loop     | pm_deg            | ff_hot  | 61.64  | 61.89  |
| loop     | pm_deg            | ff_cold | 62.43  | 62.59  |
| ac       | peaking_db        | ff_hot  | 0.404  | 0.401  |
| ac       | peaking_db        | ff_cold | 0.300  | 0.301  |
| ac       | bw_mhz            | ff_hot  | 5.60   | 5.58   |
| ac       | bw_mhz            | ff_cold | 6.29   | 6.28   |
| noise    | in_100k_pa        | ff_hot  | 0.5510 | 0.5507 |
| power    | supply_uw         | tt      | 23.21  | 24.05  |
| iphsweep | linear_range (uA) | tt      | 2.811  | 2.893  |
| iphsweep | linear_range (uA) | ss_cold | 1.649  | 1.658  |
| iphsweep | linear_range (uA) | ss_hot  | 2.118  | 2.143  |

At ff_cold and ff_hot the sweep stays within 1 % up to 3.1 uA before and after.

## 4 Limits

At ff_hot IN reaches 100 mV below dark at 4.79 uA, 0.21 uA before the end of the 5 uA ramp. A 12:1 mirror moved that point past the ramp, where the bench takes its top level from the whole ramp. The mirror ratio and the density of the reference replica trade the fall below peak at ff_cold against this point at ff_hot, as the trials below show.

| Mirror | Replica density | Resistor (MOhm) | Worst fall below peak (mV) | Iph at IN - 100 mV, ff_hot (uA) |
|--------|-----------------|-----------------|----------------------------|---------------------------------|
| 8:1    | core / 5        | 0.36            | 4.7 (ss_cold)              | not reached                     |
| 8:1    | core / 6        | 0.36            | 22.7 (ff_cold)             | 4.72                            |
| 8:1    | core / 7        | 0.36            | 50.1 (ff_cold)             | 4.51                            |
| 8:1    | core / 6        | 0.20            | 35.4 (ff_cold)             | 4.56                            |
| 9:1    | core / 6        | 0.36            | 15.7 (ff_cold)             | 4.79                            |
| 10:1   | core / 6        | 0.36            | 9.9 (tt, ss_cold, ff_cold) | 4.87                            |
| 12:1   | core / 6        | 0.36            | 9.2 (ss_cold)              | not reached                     |

Three supply crossings outside the five corners were run with `--at vdd=`. At ss_cold with 1.98 V the fall below peak is 48.6 mV, against 206 mV without the early hold, because the hold carries only about 60 nA in the dark there. At ff_hot and ff_cold with 1.62 V it is 1.6 and 3.7 mV. Only the benches named here were run for the trials. The overload bench now prints the fall below peak itself as ramp_fall_mv, in place of ramp_dip_mv, and the own row overload_ramp_fall holds it to 25 mV at the five corners. The ss, 0 C, 1.98 V case misses that row and is listed in the open items. The whole configuration was then run with the change in `signoff run signoff/sustz.toml`.
