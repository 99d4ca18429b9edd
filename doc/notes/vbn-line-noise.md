# Bias-line noise of the sink exceeded the noise limit

With a 1 MOhm and 1.8 pF filter on VBN, the input-referred noise at ff_hot and 70 C was 0.76 pA/rtHz. The filter resistor and the VBN diode were the largest contributors after Rf, because the filter corner (86 kHz) sat below 100 kHz only by a little and the sink multiplies its gate noise into B.

The filter is now 4 MOhm and 4.2 pF (10 kHz), and MF and MG were widened to 80 um2. The noise is 0.51 pA/rtHz at ff_hot. The planted fault vbn_filter_short restores a short filter resistor and fails the noise row.
