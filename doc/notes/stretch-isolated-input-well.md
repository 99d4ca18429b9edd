# Stretch rows, attempt 1: input follower body at its source

## 1 Failure

At 1.62 V the compression and swing stretch rows (1 % and 600 mV at 3 uA) are missed by a wide margin. The model bench on the schematic at ss_cold gave 45.1 % compression and 361.5 mV of swing, with the dark level of OUT at 1199.7 mV and 2.46 uA of source current in S.

## 2 Cause

Two limits bind at once. S can source only 2.46 uA at ss_cold and 1.62 V, less than the 3 uA input, and OUT sits at two NMOS gate-source voltages above VSS, so 600 mV above it lies above the supply.

## 3 Attempt

MF was given its body at its source (A), as it would have in an isolated p-well. The body effect then no longer raises V(IN), and MSS gains the same headroom.

| Figure (model bench, ss_cold, 1.62 V, schematic) | Landed | Body at A |
|-------------------------------------------------|-------:|----------:|
| compression_pct                                 | 45.1   | 27.9      |
| swing_mv                                        | 361.5  | 476.2     |
| compression_transistor_pct                      | 43.5   | 25.5      |
| out_dark_mv                                     | 1199.7 | 1080.6    |
| source_ua                                       | 2.46   | 3.07      |
| in_model_pa                                     | 0.390  | 0.369     |

The figures come from `signoff sim signoff/sustz.toml model --corner ss_cold --schematic` on the landed netlist with only the body of MF moved. Only ss_cold, the worst corner of both rows, was run.

## 4 Result

Not taken. The rows stay unmet, and the change would lower B by the same 120 mV that it gains at OUT, below the 0.25 V that the gain stage needs at the crossings. An isolated p-well also needs a deep n-well around MF, which adds capacitance at A.
