# Start-up bypass did not re-arm after a supply dip

## Failure

With VDD taken from its level to 0.5 V in 1 us, held 10 us and returned in 1 us, OUT came within 1 mV of its dark level only 30.2 us after VDD returned at tt (startup bench with dip = 1, schematic), against the 20 us of the own row startup_dip.

## Cause

The timer node T follows VDD down through the drain junction of its charging device and sits at about 0.52 V through the dip. On the return it is below the inverter threshold, so the bypass closes, but the timer ends after about 3 us instead of 7 us. CBN had discharged into the VBN diode during the dip (VBN from 0.61 to 0.55 V), and 3 us was too short to restore it.

## Attempts

1. A detector of VBND against a weak chain of PMOS with their gates on VBND missed the dip, because CBN holds VBND up and the bypass joins CBN to VBND as soon as VDD returns.
2. A comparator of a VBN diode copy against a small VBP copy (W 0.42 um, L 2 or 4 um) caught the dip at tt and ss_cold but not at ff_hot with the chain beside it (DEAD stuck at 1.2 V, the bypass never ended), and missed it at tt without the chain (dip_settle_us 29.7 and 30.8). CBP couples VBP high on the return, which weakens the VBP copy exactly when it is needed.
3. A 98 fF capacitor from VDD into a node with a diode to VSS, driving an NMOS that empties T, worked at tt and ff_hot (4.1 and 3.5 us) but not at ss_cold (42.0 us). The falling edge of VDD drove that node to -0.5 V, where the junction clamps it, so the 1.12 V rising edge at ss_cold lifted it only to 0.5 V.

## Fix

The same capacitor is driven from FAST instead of VDD. FAST sits low through the dip, because T is at or above VDD there, and rises by the whole supply when VDD returns. KICK then reaches about 0.7 V and XMTK empties T within the edge, so the timer runs in full. The detector of attempt 1 stays, with its chain made of four devices, to hold T and to run the second VBN leg until VBND is nearly charged at power-up.

The startup bench with dip = 1 then gave 4.1 us at tt, 5.3 us at ss_cold and 3.5 us at ff_hot (schematic). With the final core, whose sink is degenerated, whose CBN is 2.05 pF and whose timer capacitor is 0.52 pF, the own row startup_dip reads 5.3 us at tt, 8.4 us at ss_cold, 6.8 us at ss_hot, 4.3 us at ff_cold and 3.4 us at ff_hot, and startup_settle after the 2 us ramp reads 8.0 to 18.3 us, worst at ss_cold (`signoff sim signoff/sustz.toml startup --schematic` at the five corners). READY rises 21.2 us after the ramp at ss_cold and 10.9 us at ff_hot, 2.8 to 4.3 us after OUT has settled at each corner.

A return of VDD much slower than the timer does not produce the edge, so such a dip re-arms only the rest of the timer. The bias's own start-up sense node would catch every dip, but it needs a port on both the bias and the core.

The re-arm through KICK served only dips below about 0.7 V, and KICK rested below VSS once the bypass ended. It was replaced by the supply detector (note READY and the bypass missed dips above about 0.7 V and slow ramps).
