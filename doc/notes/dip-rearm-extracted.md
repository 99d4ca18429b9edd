# Supply dip on the extracted core

## Failure

The first signoff run with the redrawn core missed the own row startup_dip at ss_cold, where OUT came within 1 mV of its dark level only 47.9 us after VDD returned (limit 20 us). The schematic of the same netlist gave 8.3 us. The other corners passed, but ss_hot and tt sat at 15 to 20 us, because a spike of OUT of about 1.3 mV for 50 ns at the end of the bypass set their figure.

## Cause

Two effects that the schematic does not carry.

- At ss_cold T sits at about 0.6 V when VDD returns, near the threshold of the timer's first inverter at 1.62 V, where both of its 0.42/1 um devices are close to threshold. FAST rose only to 0.84 V, slowly, against 89 fF of extracted wiring. KICK reached 0.15 V, XMTK never emptied T, and the half-on bypass left VBND at 0.58 V instead of 0.77 V, so VBN recovered through RBN alone.
- At the end of the bypass READY rose 1.5 V in about 100 ns. Its track in the timer row lay beside the IBIAS track (4.3 fF), and the edge kicked IBIAS by 9 mV and VBP by 0.17 mV, which reached OUT as the 1.3 mV spike.

## Fix

The first inverter's PMOS is 2/0.5 um, so T left at the dip level reads as low and FAST rises fully with VDD. The READY inverter runs at L = 4 um, which slows its edge fourfold. In the drawing the timer row is reordered so that the READY and IBIAS tracks are no longer neighbours (0.21 fF), and the FAST spine lies between VSS and KICK, away from T.

The startup bench on the extracted core then gave the figures below (`signoff sim signoff/sustz.toml startup --corner C --at dip=0,1 --at tramp=2u`).

| Corner  | dip_settle_us before | dip_settle_us after | settle_us after (2 us ramp) |
|---------|---------------------:|--------------------:|----------------------------:|
| tt      | 8.0                  | 5.4                 | 12.2                        |
| ss_cold | 47.9                 | 13.6                | 19.1                        |
| ss_hot  | 10.3                 | 7.0                 | 15.1                        |
| ff_cold | 9.7                  | 13.7                | 9.3                         |
| ff_hot  | 13.3                 | 3.2                 | 8.5                         |

The inverter alone fixed ss_cold but left ss_hot at 20.6 us, and the reordered tracks alone fixed ss_hot but not ss_cold (46.2 us), so both are kept.
