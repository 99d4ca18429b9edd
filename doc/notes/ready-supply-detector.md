# READY and the bypass missed dips above about 0.7 V and slow ramps

## Failure

With VDD dipping from its level to 1.2 V for 10 us (1 us edges), OUT came within 1 mV of its dark level only 36.8 us after VDD returned at tt (startup bench with dip = 1 and dip_level = 1.2, schematic, limit 20 us), and READY stayed high through the dip. On a 1 ms ramp READY rose for good at a supply of 1.15 V at tt, below the 1.62 V end of the supply range.

## Cause

The timer node T follows VDD down and keeps the dip level, so the timer's inverter still reads it high on the return and FAST never rises. The re-arm from the FAST edge needs T near the dip level of a deep dip to work. Nothing in the core compared VDD with what the channel needs, so on a slow ramp the timer ran out as soon as the bias started.

## Attempts

1. A replica of the MF and MG stack (two nfet 0.42/8 um) under a PMOS feed on IBIAS, against a reference current. In a DC sweep the bias itself stops below about 1.4 V at tt and takes both currents with it, so LOW never rose. VBP serves better, because CBP holds it one Vsg below a falling VDD.
2. The same replica fed from VBP sat only 0.13 V above the dark level. READY rose at 1.20 V in the 1.2 V dip at tt, and the dip still took 36.8 us to settle.
3. Replica devices at 0.42/20 um gave the margin, but at ss_cold and ss_hot the transient operating point failed at every ramp. The bin that holds that size has a negative Pclm in the ss section, which ngspice's model check refuses, so L is 16 um. Every size in the detector passes the check at the five corners.

## Fix

The supply detector in the core compares the current of the replica, now at 0.42/16 um and 14 to 35 times the current density of MG and MF, with a reference of 0.57 of its feed, both from VBP. Below the replica's level plus the feed's headroom, LOW rises, empties T and pulls READY to VSS, so the bypass is armed again and the timer runs in full after the return. The chain on VBND stays as the bias detector, and it holds T empty whenever the bias is dead with the supply up. The re-arm through KICK is removed, and no node of the core rests below VSS any longer.

The trip depends steeply on the reference fraction: 0.5 put READY's rise on a 1 ms ramp at 1.29 V at ff_hot and 0.67 put it at 1.61 V on a 200 us ramp at ss_cold. On the 200 us ramp the timer adds up to 0.08 V at ss_cold, where the detector releases at about 1.49 V.

The startup bench gave the figures below (`signoff sim signoff/sustz.toml startup --corner C --schematic`). READY's rise is the supply at its last rise through 0.9 V, and the dip settling is the worst of the four dip levels.

| Corner  | READY rise, 200 us (V) | READY rise, 1 ms (V) | dip_settle_us, worst | settle_us (2 us ramp) |
|---------|-----------------------:|---------------------:|---------------------:|----------------------:|
| tt      | 1.497                  | 1.425                | 4.9 (1.2 V)          | 10.3                  |
| ss_cold | 1.574                  | 1.498                | 6.8 (0.5 V)          | 16.7                  |
| ss_hot  | 1.500                  | 1.416                | 5.7 (1.2 V)          | 12.6                  |
| ff_cold | 1.490                  | 1.426                | 3.8 (1.2 V)          | 7.8                   |
| ff_hot  | 1.390                  | 1.329                | 4.2 (1.2 V)          | 6.8                   |

READY stays below 0.1 mV over the flat part of every dip from 1 us after VDD reaches its level, at 0.5, 0.8, 1.0 and 1.2 V and at the five corners. The detector and the timer draw 84 nA at tt in operation (feed 46 nA, reference 26 nA, chain 12.5 nA), and the channel's power at tt rose from 19.71 to 19.84 uW (power bench, schematic).

The detector was later resized for the wiring of the drawn core, with a single-device feed and reference at twice the current and SD tied to VDD (note Supply detector too slow on the extracted core).
