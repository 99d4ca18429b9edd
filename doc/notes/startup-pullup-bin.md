# Start-up pull-up in a rejected model bin

## Failure

The start-up pull-up chain of sustz_bias was eight pfet_01v8 devices of W 0.42 um and L 20 um. With the model check of ngspice on, the ss section refuses that size (Fatal: Pclm = -0.00102272 is not positive, bin pshort_model.41). The signoff runs and `make bias-check` turn the check off, so the chain ran on a parameter set that BSIM4 itself rejects.

## Cause

Bin 41 covers W 0.42 to 0.55 um and L 8 to 20.2 um. Its Pclm is the sum of four length and width terms that nearly cancel near L 20 um and W 0.42 um, and is about 0.0015 at tt. The ss section narrows the effective width by 45 nm, which drives the sum below zero. The same bin gives a positive Pclm at L of 18 um and below in every section (tt, ss, ff, sf, fs), rising to about 0.6 at L 10 um in ss.

## Fix

The chain is now sixteen devices of W 0.42 um and L 10 um. The total length (160 um), the gate area on VN and the pull-up current stay as they were, so the settling tail does not change. `make bias-check` gives a start-up branch of at most 36.9 nA (ff transistors, high passives, 1.98 V, 70 C) and 12.1 nA at tt, and a settling time of at most 7.8 us after the 2 us ramp (ss transistors, high passives, 1.62 V, 70 C). Through signoff, the startup bench gives 5.43 us of settling at tt and 7.86 us at ss_hot (5.28 us and 7.69 us with the old chain).

The new target `make bias-modcheck` runs the start-up bench at ss_cold and ss_hot conditions with the model check on, and fails when a model is rejected. It passes with the new chain and fails on the old L of 20 um with the message above. The overload deck of the whole channel, rerun by hand with the model check on, passes in the tt, ss, ff, sf and fs sections.
