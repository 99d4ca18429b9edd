# Stretch rows, attempt 3: a DC offset current at IN

## 1 Failure

With MF's body at its source and ten MSS units (attempt 2), OUT at 3 uA stopped about 35 mV below the 1.62 V supply, and the swing reached only 504.8 mV at ss_cold.

## 2 Attempt

Two PMOS units on VBP (4/2 um each, about 1 uA at ss_cold) were added from VDD into FB, on top of attempt 2. The current returns through Rf, so OUT sits Ioff Rf below IN in the dark and the whole window moves down, while MS carries Ioff more at every photocurrent.

| Figure (ss_cold, 1.62 V, schematic)              | Attempt 2 | Offset current |
|-------------------------------------------------|----------:|---------------:|
| compression_pct (model)                         | 23.6      | 2.6            |
| swing_mv (model)                                | 504.8     | 641.9          |
| compression_transistor_pct (model bench)        | 23.0      | 1.25           |
| out_dark_mv                                     | 1080.8    | 906.5          |
| in_model_pa                                     | 0.369     | 0.447          |
| v_b_d, B in the dark (levels bench, mV)         |           | 77             |
| mg_mv_d, Vds - Vdsat of MG in the dark (mV)     |           | 31             |
| sink_mv_d, Vds - Vdsat of the sink (mV)         |           | -1.3           |

The figures come from `signoff sim signoff/sustz.toml model --corner ss_cold --schematic` and `signoff sim signoff/sustz.toml levels --corner ss_cold --schematic`. Only ss_cold was run.

## 3 Result

Not taken. The swing row is met on the model and compression comes within 1.6 % of its limit, but only by moving B to 77 mV in the dark. MG keeps 31 mV of Vds - Vdsat and the sink leaves saturation, against 0.25 V for B and 50 mV for both in the headroom budget, so the binding rows at the crossings would fail. The offset source also adds its own noise (0.447 against 0.369 pA/rtHz at ss_cold on the model, with the source not sized for noise) and 1 uA of supply current. The stretch rows therefore stay unmet. Meeting them would need an input stage whose dark level does not sit two gate-source voltages above VSS, with the gain stage's headroom kept.
