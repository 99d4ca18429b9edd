# READY follows VDD while the supply is below about 1.5 V

## Failure

READY must sit at VSS whenever VDD is too low for the core to run. In the startup bench with dip = 1 at tt (schematic), READY rose to 0.77 V between 0.83 and 1.05 us of the 2 us ramp, while VDD passed 0.75 to 0.94 V. Through the 10 us dip it sat at VDD (0.5 V), and on the return it followed VDD up to 1.53 V before it fell. It then stayed low until the timer ended, 10.9 us after VDD returned, and rose 15.3 us after the first ramp.

## Cause

READY is the inverse of FAST, and FAST is the inverse of T. During the dip T sits at the dip level, so the first inverter holds FAST at VSS, and the PMOS of the READY inverter leaks READY up to VDD. On the return FAST can rise only once VDD exceeds T by a PMOS threshold, about 1.5 V, and until then READY follows VDD. At the start of the ramp the READY inverter's PMOS turns on slightly before the PMOS of the first inverter. At 0.5 V only held charge or the subthreshold current of a PMOS can hold a node high, so a low-supply detector on the same supply cannot pull READY down there.

## Fix

The supply detector in the core (note READY and the bypass missed dips above about 0.7 V and slow ramps) empties T while the supply is low, so FAST sits at VDD and READY's NMOS holds it at VSS. A second NMOS pulls READY to VSS from the detector's output directly. In the startup bench READY stays below 0.1 mV over the flat part of dips to 0.5, 0.8, 1.0 and 1.2 V from 1 us after VDD reaches its level, at the five corners, and on 200 us and 1 ms ramps it rises for good at 1.33 to 1.57 V (schematic).
