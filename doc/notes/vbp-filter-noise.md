# Bias-line and load noise at ff_hot after the power cuts

## Failure

The VBP filter (0.5 MOhm and 0.8 pF, corner 0.4 MHz) passed the noise of the bias core and the VBP diode at 100 kHz, and the input-referred noise at ff_hot and 70 C was 0.536 pA/rtHz on the schematic (noise bench, ff_hot, schematic). With the load mirror at N = 2.5, so that MD and the sink carry 1 uA, and with the VBP filter moved to 19.5 kHz, the figure was still 0.524 pA/rtHz (same bench and corner), against a target of 0.5. The two sink units then carried 12.4 % of the output noise power and MD 6.6 %.

## Cause

ML multiplies the current noise of MD and of the sink into B by N, so the load's share grows with N at a given current in ML. The sink's share fell with its length (12.4 % at L 8 um, 10.0 % at 16 um, 9.2 % at 20 um) about as its gm/ID did, so its noise at 100 kHz is mostly thermal and area alone does not remove it.

## Fix

The VBP filter is 5.6 MOhm (res_high_po 0.35 by 6000 um) with 1.46 pF, corner 19.5 kHz, and the power-up bypass shorts it as it shorts RBN. 2.5 pF with 3.7 MOhm was tried first, but CBP is charged by the bias current alone at power-up, and startup_settle rose to 22.2 us at ss_cold.

The sink units and the VBN diode units run at L 20 um, the longest bin of nfet_01v8 (L 30 um has no model), each with 0.15 MOhm of res_high_po in its source. 0.3 MOhm gave 0.481 pA/rtHz but left the sink at the edge of triode at ff_hot, where sink_share rose to 0.658 and one mismatch sample of the gain-node conductance went negative (gainnode bench, ff_hot, schematic). With the sink degenerated, the VBN filter resistor carried only 0.4 % of the noise power, so CBN was halved to 2.05 pF (corner 21 kHz), which lets CBN settle within the bypass.

The noise bench then gives 0.449 pA/rtHz at tt, 0.422 at ss_hot and 0.489 at ff_hot, all at 70 C (schematic). At ff_hot Rf carries about 45 % of the output noise power, MF 20 %, MG 16 %, MD 8 %, ML 3.5 %, the sink with its resistors under 4 % and the VBP filter resistor under 2 %.
