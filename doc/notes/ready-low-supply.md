# READY follows VDD while the supply is below about 1.5 V

## Failure

READY must sit at VSS whenever VDD is too low for the core to run. In the startup bench with dip = 1 at tt (schematic), READY rose to 0.77 V between 0.83 and 1.05 us of the 2 us ramp, while VDD passed 0.75 to 0.94 V. Through the 10 us dip it sat at VDD (0.5 V), and on the return it followed VDD up to 1.53 V before it fell. It then stayed low until the timer ended, 10.9 us after VDD returned, and rose 15.3 us after the first ramp.

## Cause

READY is the inverse of FAST, and FAST is the inverse of T. During the dip T sits at the dip level, so the first inverter holds FAST at VSS, and the PMOS of the READY inverter leaks READY up to VDD. On the return FAST can rise only once VDD exceeds T by a PMOS threshold, about 1.5 V, and until then READY follows VDD. At the start of the ramp the READY inverter's PMOS turns on slightly before the PMOS of the first inverter. At 0.5 V only held charge or the subthreshold current of a PMOS can hold a node high, so a low-supply detector on the same supply cannot pull READY down there.

## Status

Not fixed. READY is low from VDD of about 1.5 V on the return until the bypass ends, so a sequencer that samples READY as a level, and clears its count whenever READY is low, sees the whole dip as not ready. A sequencer that latches READY could take the short high while VDD rises. Discharging T during the dip itself, for example from the bias's start-up sense node, would hold FAST at VDD and READY at VSS through the dip, and needs a port on the bias and on the core.
