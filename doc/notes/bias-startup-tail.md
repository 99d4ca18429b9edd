# Bias settling tail from the start-up pull-up

## Failure

With a start-up pull-up of twelve series pfet_01v8 devices (W 0.42 um, L 20 um, gates on VN), the core current of sustz_bias overshot by about 7 % after a 2 us supply ramp and crept back to its end value in steps. It settled within 1 % only 14.4 us after power-up at tt, 1.8 V and 27 C, and 20.4 us at ss transistors with high passives, 1.62 V and 70 C, which misses the 20 us stretch limit of the specification.

## Cause

Once the core runs, SU is pulled to VSS and the chain's internal nodes discharge one after another through the chain's own current of about 8 nA. The chain holds about 100 um2 of gate area on VN, so the discharge is coupled into VN as a displacement current of tens of nA. That shifts VN by a few mV, which moves a weak-inversion current by several percent. The tail lasts as long as the chain takes to discharge, and that time grows with the square of the chain length because the gate charge rises and the current falls with length.

Tying the chain gates to VSS instead removed the tail but made the start-up branch draw 45 nA at tt, far above its 50 nA budget at the fast corners.

## Fix

The chain was cut to eight devices. The start-up branch now draws 12 nA at tt and at most 37 nA (ff transistors, high passives, 1.98 V, 70 C), and the 2 us ramp settles within 1 % by 9.6 us after power-up at the worst case met (ss transistors, high passives, 1.62 V, 70 C). The runs are the bias_startup cases of `make bias-check`.

The chain was later re-sized to sixteen devices of L 10 um with the same total length, because the bin at L 20 um fails the model check at ss (note "Start-up pull-up in a rejected model bin").
