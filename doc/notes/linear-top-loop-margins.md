# Loop margins near the top of the linear range

## Failure

MS carries I(S) less the photocurrent, so the OUT pole falls as DC photocurrent rises. On the extracted core before the READY port was added, the loop kept its margins at the slow corners only by losing its gain: at ss_cold the DC loop gain fell from 40.7 dB in the dark to 22.1 dB at 1.5 uA, and the closed-loop bandwidth to 1.46 MHz, with 77 deg of phase margin. At the fast corners the margins ended first. The phase margin crossed 50 deg near 2.36 uA at ff_cold and 2.92 uA at ff_hot, and the peaking crossed 1 dB near 2.44 and 2.81 uA.

The sweep below comes from `signoff sim signoff/sustz.toml loop --corner C --at iphdc=...` and the same for ac, on the extracted core. The 1 % compression point is from the iphsweep bench on the schematic.

| Corner  | 1 % compression (uA) | Phase margin at 1.0 / 1.5 / 2.0 / 2.5 uA (deg) | Peaking at 1.0 / 1.5 / 2.0 / 2.5 uA (dB) | Margins end (uA)      |
|---------|---------------------:|-----------------------------------------------|------------------------------------------|-----------------------|
| tt      | 2.89                 | 60.7 / 57.6 / 54.4 / 57.2                     | 0.24 / 0.31 / 0.48 / 0.63                | above 2.5             |
| ss_cold | 1.66                 | 63.2 / 77.4 / none / none                     | 0.11 / 0.00 / 19.3 / 2.92                | loop gain gone at 1.5 |
| ss_hot  | 2.14                 | 63.9 / 62.4 / 80.1 / none                     | 0.14 / 0.16 / 0.00 / 8.71                | loop gain gone at 2.0 |
| ff_cold | above 3.1            | 58.8 / 56.1 / 52.8 / 48.9                     | 0.38 / 0.46 / 0.63 / 1.06                | 2.36 (phase margin)   |
| ff_hot  | above 3.1            | 59.3 / 57.5 / 55.4 / 52.7                     | 0.47 / 0.53 / 0.63 / 0.80                | 2.81 (peaking)        |

"none" marks a loop that no longer crosses unity gain. Above the compression point the peaking figure is that of a channel in overload, not of a working loop.

## Cause

The stated linear range is the lesser of 1 % compression and the end of the loop's margins over the corners, which is 1.66 uA at ss_cold. At that corner the small-signal transimpedance at 10 kHz is already 0.9 % low at 1.2 uA, 1.6 % at 1.3 uA and 8 % at 1.5 uA, because MS runs out of current before the large-signal transfer bends.

## Fix

The stated top of the linear range is 1.2 uA at every corner, below both limits. There every corner keeps at least 57.8 deg and at most 0.49 dB (extracted core), with the bandwidth at 3.5 MHz or more. The own rows phase_margin_linear_top and peaking_linear_top hold it at the five corners, and both take the value from one `at` entry each. On the schematic after the READY port was added they give 63.0 to 67.8 deg and 0.14 to 0.41 dB (`signoff sim signoff/sustz.toml ac loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`). A cut of the current of S moves the slow corners first, so the value must be measured again whenever I(S) changes.
