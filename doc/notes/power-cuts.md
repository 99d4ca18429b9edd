# Supply power above the 16 uW headline

## Failure

The power bench gave 24.03 uW (13.35 uA) at tt, 1.8 V and 27 C with test mode off (power bench, tt, schematic), against the 16 uW of the headline and within the 32 uW limit. The load mirror ran at N = 1, so MD and the sink carried as much as MG, the VBN leg ran two units in operation, and M3 carried 1 uA.

## Fix

The following cuts were made. MD is 10/0.2 um against ML at 25/0.2 um (N = 2.5), so MD and the sink carry 1 uA while ML and MG keep 2.5 uA. The sink has two units, in the longest bin and degenerated, which holds sink_share at 0.21 or less. The second VBN leg runs only while DEAD is high at power-up. M3 is 10/0.2 um at 0.5 uA, the density of MS, and M4 has eight units. The power bench then gives 19.49 uW (10.83 uA) at tt on the schematic. The branch currents below were read from the same transient, averaged from 20 to 40 us.

| Branch                                           | Current (uA) |
|--------------------------------------------------|-------------:|
| M4 into Y: ML 2.47, MD and the sink 1.02, M3 0.60 | 4.10        |
| MSS, source of S                                 | 3.07         |
| Bias core                                        | 0.99         |
| MF                                               | 0.97         |
| Clamp, as landed                                 | 0.66         |
| VBN leg                                          | 0.51         |
| VBP diode                                        | 0.51         |
| Detector chain and timer                         | 0.01         |

## The step to 16 uW

16 uW is 8.9 uA, so about 1.9 uA more would have to go. The VBP diode at 0.25 uA would save 0.25 uA and needs a half-size output copy in the bias. Everything else that remains sets the signal path. The source of S (3.07 uA) sets the linear range, because MS carries it less the photocurrent, and the overload bench gives a linear range of 1.33 uA at ss_cold with it (overload bench, ss_cold, schematic). ML and MG (2.47 uA) set gmG and with it the crossover and the noise of MG. The sketch of the 16.3 uW point in the architecture (section 7) ran S at 2 uA and ML at 2.1 uA, and it cut the linear range at ss_cold to 1.18 uA and the margin of the overload ramp fall to 0.4 mV. That step was not taken, because it trades a stated figure of the datasheet and the margin of an own row for 3.5 uW. It was not simulated on this netlist.
