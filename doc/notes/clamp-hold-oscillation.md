# Output hold of the clamp oscillates

## Failure

The first output hold of sustz_clamp used one sense unit with a 25 nA PMOS current source as its load at node D, and two short PMOS devices on D drove OUT. On the 0.5 uA/us ramp of the overload bench at tt, OUT oscillated with a period of about 0.32 us and a swing of 250 mV for photocurrents between 3.5 and 4.3 uA. The 20 uA pulse itself was clean, because there the hold sits fully on.

## Cause

Between the source current of S and full overload the hold is a feedback loop from IN through the sense unit, D and the hold into OUT, and back to IN through Rf and Cf. D was a high-impedance node with a large gain, IN and OUT are both capacitive, so the loop had three slow poles. D was also pulled down by hundreds of nA but pulled up by only 25 nA, which turned the ringing into a relaxation cycle.

## Fix

D is now a diode-connected PMOS unit and the hold is an 8:1 mirror of it, so the loop gain stays near 5 and D is a fast node. The sense current is two of the three clamp units. On the same ramp OUT now falls once after its peak (the dip above the source current of S) and then rises steadily, and OUT moves by less than 1 mV during the 20 uA pulse at tt, ss_cold and ff_hot (overload bench).
