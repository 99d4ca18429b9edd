# Overload ramp fell at high supply

## 1 Failure

On the 0.5 uA/us ramp of the overload bench, OUT fell below its running peak by more than the 25 mV of overload_ramp_fall once VDD was 1.98 V. The row was held only at the corner supplies, where the slow corners run at 1.62 V. The figures below are ramp_fall_mv from `signoff sim signoff/sustz.toml overload --corner C --at vdd=1.62,1.98`, on the extracted core with the clamp as a schematic, with the bench whose ramp stopped at 5 uA.

| Corner  | 1.62 V (mV) | 1.98 V (mV) |
|---------|------------:|------------:|
| tt      | 5.4         | 25.9        |
| ss_cold | 10.7        | 48.6        |
| ss_hot  | 6.0         | 29.6        |
| ff_cold | 3.7         | 15.7        |
| ff_hot  | 1.6         | 6.3         |

## 2 Cause

Once S cuts off, about 25 mV below the dark level of IN, OUT follows IN down and rises again only where the early hold's slope times Rf exceeds one. At tt and 1.98 V the hold grew by 188 nA while IN fell from 24 to 76 mV below dark, a slope of 3.7 uS against 1/Rf of 5 uS, so OUT fell. A pair in weak inversion has a slope of at most I/(n UT), so the slope at onset is set by the dark current of the hold, which was 33 nA at ss_cold and 273 nA at ff_hot (9:1 of 3.6 to 30 nA in the pair). At 1.62 V the linear range ends at the supply before S cuts off, which hid the shortfall.

The mirror units (2/1 um PMOS, 10 of them on HOLD) also made HOLD slow at a few nA, so the hold lagged the pair on the ramp. That lag, not the ratio alone, limited the first trials.

## 3 Attempts

Each trial below reran the deck that signoff wrote for each corner and supply in ngspice, with only the clamp replaced, on the bench whose ramp stopped at 5 uA. The figure is the worst ramp_fall_mv at 1.98 V over the five corners, and it was at ss_cold in every case.

| Hold mirror                         | Tail, resistor              | Worst fall at 1.98 V (mV) |
|-------------------------------------|-----------------------------|--------------------------:|
| 9:1, 2/1 um units (previous)        | 0.17 uA, 0.36 MOhm          | 48.6                      |
| 12:1, 2/1 um units                  | 0.17 uA, 0.36 MOhm          | 41.0                      |
| 16:1, 2/1 um units                  | 0.17 uA, 0.36 MOhm          | 36.7                      |
| 12:1, 1/0.5 um units                | 0.17 uA, 0.36 MOhm          | 17.8                      |
| 16:1, 1/0.5 um units                | 0.17 uA, 0.36 MOhm          | 11.3                      |
| 16:1, 0.5/0.5 um units              | 0.17 uA, 0.36 MOhm          | 8.2                       |
| 20:1, 0.5/0.5 um units              | 0.17 uA, 0.36 MOhm          | 4.3                       |
| 16:1, 1/0.5 um units, XMHB 3 times wider | 0.083 uA, 0.72 MOhm    | 26.7                      |

Small mirror units gave most of the gain. Halving the tail and doubling the resistor with the pair skewed to keep the dark current gave up most of it again, because the stronger degeneration lowers the slope once the pair leaves weak inversion.

The bench then gained pulses of 2, 3, 5 and 20 uA and a ramp to 8 uA (design note "Overload pulses through the transition"), and the remaining trials were judged on it at both supply ends. The replicas were also moved to 50 nA each (XMPS and XMPQ one unit against two in the diode), which saves 0.1 uA and raised REF by a few mV. The figures are the worst over the five corners at 1.62 and 1.98 V.

| Hold mirror, 0.5/0.5 um units | Tail, resistor      | Worst fall (mV) | Worst monotonic_mv (mV)       | Channel current, tt, 1.62 V (uA) |
|-------------------------------|---------------------|----------------:|-------------------------------|---------------------------------:|
| 9:1, 2/1 um units (previous)  | 0.17 uA, 0.36 MOhm  | 48.6            | -23.2 (ss_cold, 1.98 V, 3 uA) | 12.77                            |
| 16:1                          | 0.17 uA, 0.36 MOhm  | 0.3             | 0.01 (ff_cold, 1.62 V, 3 uA)  | 12.86                            |
| 20:1                          | 0.17 uA, 0.36 MOhm  | 0               | 0.79 (ff_cold, 1.62 V, 3 uA)  | 12.92                            |
| 28:1                          | 0.17 uA, 0.36 MOhm  | 0               | 1.76 (ff_cold, 1.62 V, 3 uA)  | 13.02                            |
| 16:1                          | 0.125 uA, 0.48 MOhm | 6.7             | -2.30 (ff_hot, 1.98 V, 5 uA)  | 12.72                            |
| 24:1                          | 0.125 uA, 0.48 MOhm | 0.6             | 1.05 (ff_cold, 1.62 V, 3 uA)  | 12.80                            |
| 28:1                          | 0.125 uA, 0.48 MOhm | 0.2             | 1.65 (ff_cold, 1.62 V, 3 uA)  | 12.84                            |

## 4 Fix

The early hold now mirrors its pair 28:1 into OUT with PMOS units of 0.5/0.5 um, the pair's tails are 0.125 uA each with 0.48 MOhm between their sources, and the replicas run at 50 nA. In the dark the hold puts 0.13 to 0.81 uA into OUT, which S sinks. The figures below come from `signoff sim signoff/sustz.toml overload --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, which runs each corner at its own supply and at 1.62 and 1.98 V, on the extracted core with the clamp as a schematic.

| Corner  | Supply (V) | ramp_fall_mv | monotonic_mv | recovery_mv | clamp_dark_na | clamp_leak_na |
|---------|-----------:|-------------:|-------------:|------------:|--------------:|--------------:|
| tt      | 1.80       | 0            | 5.38         | 0.385       | 0.070         | 0.103         |
| tt      | 1.62       | 0            | 7.14         | 0.384       | 0.042         | 0.057         |
| tt      | 1.98       | 0            | 2.60         | 0.395       | 0.086         | 0.133         |
| ss_cold | 1.62       | 0.15         | 5.25         | 0.400       | 0.001         | 0.001         |
| ss_cold | 1.98       | 0            | 8.65         | 0.401       | 0.034         | 0.053         |
| ss_hot  | 1.62       | 0            | 9.75         | 0.396       | 0.063         | 0.087         |
| ss_hot  | 1.98       | 0            | 8.57         | 0.418       | 0.092         | 0.144         |
| ff_cold | 1.62       | 0            | 1.65         | 0.328       | 0.017         | 0.022         |
| ff_cold | 1.98       | 0            | 3.80         | 0.337       | 0.099         | 0.153         |
| ff_hot  | 1.62       | 0            | 4.53         | 0.364       | 0.174         | 0.234         |
| ff_hot  | 1.98       | 0            | 3.99         | 0.410       | 0.247         | 0.387         |

The hold loop does not ring. On the ramp after the top of the linear range OUT stays within 0.95 mV of its 0.3 us running mean (ss_cold, 1.98 V), and within 0.15 mV during every pulse from 1 us after its edge, in the same run.

The crossings of the overload bench ran with `make crossings REVIEW_BENCHES=overload`, which reruns the tt deck with the crossing's models, temperature and supply. Every row holds there too.

| Crossing           | ramp_fall_mv | monotonic_mv | recovery_mv | clamp_leak_na |
|--------------------|-------------:|-------------:|------------:|--------------:|
| sf, 0 C, 1.62 V    | 0            | 7.89         | 0.335       | 0.059         |
| sf, 70 C, 1.62 V   | 0            | 3.53         | 0.376       | 0.217         |
| fs, 0 C, 1.62 V    | 0.31         | 2.39         | 0.453       | 0.000         |
| fs, 70 C, 1.62 V   | 0            | 4.97         | 0.442       | 0.086         |
| ff, 70 C, 1.62 V   | 0            | 3.95         | 0.408       | 0.217         |
| ss, low RC, 0 C    | 0.11         | 5.32         | 0.346       | 0.001         |
| ss, low RC, 70 C   | 0            | 1.55         | 0.346       | 0.096         |
| ff, high RC, 0 C   | 0            | 8.99         | 0.380       | 0.135         |
| ff, high RC, 70 C  | 0            | 9.19         | 0.430       | 0.334         |

The ss crossings run at 1.62 V and the ff crossings with high passives at 1.98 V.

The clamp's leakage into IN at 70 C is 0.25 nA in the dark and 0.39 nA at the top of the linear range at worst (ff_hot, 1.98 V), against 1 nA. The monotonic figure is thinnest where OUT sits against the supply at 1.62 V, because there the pulse and the ramp end at the same level.

The hold carries more current in the dark, so the channel draws more. The other benches were run with `signoff sim` at one corner each, before and after the change. The iphsweep bench was run with --schematic, because it reads the current of MS. The clamp's own current was summed over its devices on VDD in a 4 us dark transient at tt and 1.8 V, on the deck that signoff wrote for the overload bench.

| Bench    | Figure            | Corner  | Before  | After   |
|----------|-------------------|---------|--------:|--------:|
| power    | supply_uw         | tt      | 24.053  | 24.240  |
| power    | clamp current (uA)| tt      | 0.636   | 0.742   |
| noise    | in_100k_pa        | ff_hot  | 0.55071 | 0.55073 |
| ac       | zt_10k_kohm       | ff_hot  | 180.45  | 180.47  |
| ac       | bw_mhz            | ff_hot  | 5.581   | 5.550   |
| ac       | peaking_db        | ff_hot  | 0.401   | 0.372   |
| ac       | zt_10k_kohm       | ss_hot  | 233.41  | 233.43  |
| ac       | bw_mhz            | ss_hot  | 3.593   | 3.568   |
| ac       | peaking_db        | ss_hot  | 0.102   | 0.097   |
| iphsweep | z_500n_kohm       | tt      | 198.91  | 198.92  |
| iphsweep | linear_range (uA) | tt      | 2.893   | 3.005   |
| iphsweep | linear_range (uA) | ss_cold | 1.658   | 1.683   |
| iphsweep | linear_range (uA) | ss_hot  | 2.143   | 2.178   |

At ff_cold and ff_hot the sweep stays within 1 % up to 3.1 uA before and after. The hold adds current at OUT only, so the transimpedance in the linear range is unchanged and the linear range grows slightly. The clamp's current could not be cut below its previous value without losing the pulse rows (the 16:1 trial with 0.125 uA tails drew less than before and missed monotonic_mv by 2.3 mV).

With model checking on, an operating point of the channel deck gave 55 warnings at ff_hot and 1.98 V and 4 at ss_cold and 1.62 V, against 56 and 4 with the previous clamp, so the new sizes add none (the warnings do not name their instances). `signoff run signoff/sustz.toml` then ended SIGNOFF PASS with every row met, overload_monotonic at 3.80 mV (ff_cold), overload_ramp_fall at 0.15 mV (ss_cold, 1.62 V) and overload_recovery at 0.41 mV (ff_hot).
