# Stretch rows, attempt 2: more source current in S

## 1 Failure

With MF's body at its source (attempt 1), the model bench at ss_cold and 1.62 V still gave 27.9 % compression and 476.2 mV of swing at 3 uA, and S sourced only 3.07 uA.

## 2 Attempt

Four MSS units were added to the body change of attempt 1 (ten units, 5 uA at tt), so that S carries the 3 uA input with 1.5 uA to spare at ss_cold.

| Figure (model bench, ss_cold, 1.62 V, schematic) | Attempt 1 | Ten MSS units |
|-------------------------------------------------|----------:|--------------:|
| compression_pct                                 | 27.9      | 23.6          |
| swing_mv                                        | 476.2     | 504.8         |
| compression_transistor_pct                      | 25.5      | 23.0          |
| out_dark_mv                                     | 1080.6    | 1080.8        |
| source_ua                                       | 3.07      | 4.64          |

The figures come from `signoff sim signoff/sustz.toml model --corner ss_cold --schematic`. Only ss_cold was run.

## 3 Result

Not taken. Once S has current to spare, OUT stops at 1.59 V, about 35 mV below the supply, where MSS leaves saturation, so the swing is bounded by the dark level and not by the current. The four units would cost 2 uA (3.6 uW at tt) for a stretch row that still fails.
