# Reference branches above the 18 uW target

## Failure

The channel drew 19.71 uW (10.95 uA) at tt on the schematic (power bench, tt, schematic), against a target of 18 uW with the noise kept at 0.5 pA/rtHz. The bias core, the VBP diode and the VBN leg took 2.0 uA to deliver 0.5 uA of IBIAS, and the early hold put 0.35 uA into OUT in the dark. Behind their 20 kHz filters the noise of these branches reached OUT only weakly, while the filter resistors carried most of their share.

## Fix

The bias core runs at half its current, with RB at 280 kOhm in eight equal segments, and sinks 0.25 uA of IBIAS. XMNC is 3.8 um wide so that ICLAMP stays at 0.085 uA. The VBP diode and the VBN leg are one 2 um finger of the PMOS unit, so M4 mirrors VBP at 16:1 and every bias node keeps its voltage. Each filter is 2.14 MOhm (res_high_po 0.35 by 2150 um) with 3.72 pF (MIM 43 by 43 um), which puts the corner at 20.0 kHz and the resistor's body (at a pitch of 0.85 um) and the MIM at about 1840 um2 each. The early hold has 24 output units instead of 28. The branch currents below were read from the power bench at tt, averaged from 30 to 40 us.

| Branch                          | Before (uA) | After (uA) |
|---------------------------------|------------:|-----------:|
| M4 into Y                       | 4.10        | 4.07       |
| MSS, source of S                | 3.07        | 3.05       |
| MF                              | 0.97        | 0.97       |
| Bias core                       | 0.99        | 0.49       |
| VBP diode                       | 0.52        | 0.26       |
| VBN leg                         | 0.52        | 0.26       |
| Clamp                           | 0.76        | 0.70       |
| Early hold into OUT (in clamp)  | 0.35        | 0.29       |
| Channel                         | 10.95       | 9.81       |

The power bench then gives 17.65 uW at tt. At ff_hot and 70 C the noise is 0.493 pA/rtHz, with 2.95 % of the output noise power on the VBP line and 1.83 % on the VBN line (noise bench, schematic). RBP and RBN now carry 1.21 and 1.06 % (1.80 and 2.06 % before), because a filter resistor's noise above the corner falls as 1/(R C^2). With 20 early-hold units instead of 24, overload_monotonic fell to 1.04 mV at ff_cold (overload bench, schematic), so the trim stops at 24 units, where it reads 2.44 mV.

## VBN diode at half current

The VBN diode was first one sink unit at half width (w 2 um, 150 kOhm). Its narrow channel ran below the density of the 4 um sink units, so the two sink units carried 3 to 7 % more than twice the diode current at tt, ss_cold and ff_hot (power bench, schematic). M3, which takes what ML and MD leave of M4, lost up to a third of its current. The diode is now two whole sink units in series. With 150 kOhm under the stack the sink still ran 2 to 4.5 % high, so the resistor is 139 kOhm, and the sink then carries 0.99 to 1.02 times twice the diode current over the same corners. The series node is VBNM, which the noise shares name to keep the lower unit in the VBN line, so the drawing must label it.
