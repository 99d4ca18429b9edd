# Schematic devices binned on other widths than the drawing

## Failure

The drawn core splits devices into fingers of 2, 4, 5, 6 and 10 um, while the schematic gave each device its whole width. The kit's models are binned by width, so the schematic and the extraction ran different parameter sets. A one-device run at tt put nfet_01v8 40/2 um in the bin for W of 7 um and up and its 5/2 um finger in the bin for W of 5 to 7 um, and the whole device carried 4.15 uA where its eight fingers carried 3.70 uA at the same bias.

## Cause

Plain ngspice bins on the total W of an instance, whatever nf says. Under ngbehavior=hsa, which signoff and the project's .spiceinit set, the bin follows W/nf.

## Fix

Every device of the core is written with the fingers of its drawing as w (total) and nf. The same one-device run under hsa gave exactly the current of nf repeated instances of one finger (40/2 um nf = 8 against eight 5/2 um, 30/0.2 um nf = 6 against six 5/0.2 um, 4/2 um nf = 2 against two 2/2 um). nf keeps the instance names that the benches probe, and the kit's mismatch scales with the total W L, so a device with nf draws the same spread as its fingers averaged. ad, as, pd and ps count the shared strips of each device. The bench replicas of MG and of the plain load in the gainnode bench follow the same fingers.

The drawing follows the finger widths below. The PMOS mirror units (M4, MSS, the VBP diode, the VBN leg) are 4/2 um in two 2 um fingers. MF and MG are 40/2 um in eight 5 um fingers. ML, MD and M3 are 25, 10 and 10 um at L 0.2 um in 5 um fingers, and MS 60/0.2 um in ten 6 um fingers. The VBN diode units, the sink units and the detector's sink unit are 4/20 um single fingers, each with its own 0.15 MOhm res_high_po, and the sink is no longer drawn as 10 um fingers. The timer, the detector chain, the switches and the READY inverter are single fingers of 0.42 to 1 um.

## Schematic against extraction

With the fingers as drawn, the two views of the redrawn core differ as listed below, from `signoff run signoff/sustz.toml` of 2026-12-23 (extraction; psrr from `make datasheet-runs` of the same day) and `signoff sim signoff/sustz.toml BENCH --corner C --schematic` of the same netlist. The noise row is taken at 70 C.

| Figure                              | Corner  | Extraction | Schematic |
|-------------------------------------|---------|-----------:|----------:|
| noise.in_100k_pa                    | ff_hot  | 0.486      | 0.496     |
| noise.share_vbp_pct                 | ff_hot  | 1.79       | 2.28      |
| noise.share_vbn_pct                 | ff_hot  | 2.17       | 2.55      |
| psrr.dark_out_mv                    | tt      | 1136.9     | 1137.7    |
| psrr.dark_out_mv                    | ss_cold | 1213.7     | 1213.2    |
| psrr.dark_out_mv                    | ff_hot  | 1034.3     | 1036.7    |
| loop.pm_deg                         | ff_hot  | 66.3       | 72.4      |
| ac.bw_mhz                           | ss_hot  | 3.00       | 2.86      |

The noise and the dark level now agree within 2 % and 2.4 mV, where the VBP line's share differed by 10 points and the dark level by 10 to 19 mV before. The phase margin and bandwidth still differ, because the schematic of a drawn block carries no estimated wire loads, so the loop's margins are judged on the extraction alone.
