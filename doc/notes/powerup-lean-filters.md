# Settling after power-up and dips with the lean bias branches

## Failure

With the VBP diode at 0.25 uA and 3.7 to 3.9 pF in each filter, CBP alone needs over 10 us to charge from IBIAS. A first version pulled VBP down through an NMOS gated by DEAD and ran two more VBN units on DEAD. It settled in 13.3 us at ss_cold, but startup_dip read 35.3 us there (startup bench, ss_cold, dip=1, schematic).

## Cause

A dip to 0.5 V leaves CBN holding VBND up, so DEAD stays low and neither power-up leg runs. VBP follows VDD down through CBP, and its junctions clamp it below VSS, so it returns about 0.24 V above its level and only IBIAS pulls it back. VBN then charges from the 0.25 uA of its leg.

Two further steps failed. A second kick, on the rising edge of FAST as the re-arm's KICK, brought the dip to 21.2 us at ss_cold, but at tt the two kicks pulled VBP 0.21 V below its level, VBN overshot by 0.14 V, and the half-current VBN diode took so long to absorb it that startup_settle read 39.7 us (startup bench, tt, schematic). Switching the extra VBN units by FAST instead of DEAD absorbed the overshoot, but as FAST fell the switch at the diode drains, whose source sits lower, outlasted the one at the PMOS drains, and VBND fell 55 mV just as RBN opened (startup_settle 35.6 us at ss_cold).

## Fix

While FAST is high, a replica leg of two whole PMOS units into two whole sink units with their own diode node VBNN is joined to VBND by one switch. It charges CBN and absorbs an overshoot at five times the conductance of the VBN diode, and because both ends sit at the same density the join carries almost no current when FAST falls. The DEAD kick is 0.42/16 um, because with 0.42/8 um and the replica leg startup_settle still read 22.3 us at tt (L 20 um has a negative Pclm at ss and stops ngspice's operating point). The kick on the edge of FAST stays for dips. The startup bench then gives the times below on the schematic. The bypass opens earlier than before, because DEAD now falls 0.8 to 2.8 us after the ramp and the timer starts from there.

| Corner  | startup_settle (us) | startup_dip (us) | Bypass opens (us) | Bypass opened before (us) |
|---------|--------------------:|-----------------:|------------------:|--------------------------:|
| tt      | 9.5                 | 10.2             | 10.5              | 17.9                      |
| ss_cold | 11.0                | 12.1             | 14.8              | 25.1                      |
| ss_hot  | 12.1                | 12.9             | 15.5              | 22.8                      |
| ff_cold | 7.0                 | 8.9              | 7.5               | 14.2                      |
| ff_hot  | 7.2                 | 8.3              | 7.1               | 12.2                      |

At ff_hot OUT comes within 1 mV of its dark level 0.1 us after the bypass opens, so a shorter timer would move startup_settle there.
