# Supply detector too slow on the extracted core

## Failure

The first drawing of the core with the supply detector met every start-up row on the schematic, but on its extraction (`signoff sim signoff/sustz.toml startup --samples 0`, five corners) READY stayed high through every dip: ready_dip read 0.62 to 1.20 V against 0.1 V. startup_dip read up to 43.7 us (ff_hot, 1.2 V), startup_settle up to 35.6 us (ss_hot) and ready_ramp 1.62 V (ss_cold, 200 us), against 20 us, 20 us and 1.60 V.

## Cause

The wiring of the detector's nodes slowed every step of the detection. LOW carried 39.7 fF of wiring, SE 36.3 fF, SD 44 fF beside the 0.2 pF of its replica gates, READY 33 fF and T 104 fF. In a dip to 1.0 V at tt, READY fell only 1.7 us after VDD reached the dip level, because SD had to discharge through the replica's own 46 nA before the mirror let LOW rise. In a dip to 0.5 V, READY kept its charge, because the pull-down saw a gate of 0.5 V at most. A 10.9 fF coupling from FAST to VBND (adjacent met2 tracks in the timer row) pulled VBND down while the filter switch was still closing, and at ss_cold VBN kept 4 mV of it, which took a filter time constant to recover.

## Attempts

Each attempt edited a copy of the extracted netlist of one run and was rerun by ngspice with that run's deck.

1. The detector's islands moved to the channel end of their rows. LOW fell to 19.6 fF and SE to 22.7 fF, but READY still read 1.07 V in the 1.2 V dip at tt and 0.40 V in the 0.8 V dip at ss_hot.
2. Every detector device doubled in parallel. The 1.2 V dip at tt passed, but ff_hot read 0.53 V at 1.2 V, ss_cold 0.65 V at 0.5 V, and the 200 us ramp rose to 1.617 V at ss_cold.
3. A single-device feed and a two-device reference (twice the current) over a replica of two 16 um devices. The dips from 0.8 to 1.2 V passed, but the replica ran at three times the density, which raised the trip, and the ss_cold ramp read 1.62 V.
4. READY's pull-down. With 2/0.15 um the 0.5 V dips passed at tt and ss_hot and read 0.49 V at ss_cold. A low-Vt 1/0.5 um device carries 95 nA at a gate of 0.5 V at ss, 0 C, against 11 nA for the standard 2/0.15 um device, and passed every 0.5 V dip.
5. SD tied to VDD by 0.2 pF. The replica then follows a fast fall of VDD at once, and the dips from 0.8 to 1.2 V passed at every corner tried without moving the trip. 0.1 pF was nearly as good.
6. The reference at 0.5, 0.44 and 0.4 of the feed (two devices of L 4, 4.5 and 5 um). The 200 us ramp at ss_cold read 1.620, 1.5996 and 1.515 V, and the 1 ms ramp at ff_hot 1.359, 1.331 and 1.307 V.
7. The timer at 0.32 pF left the bias unsettled at the fast corners when the bypass opened (startup_settle 18.9 us at tt, 23.1 us at ff_hot, `signoff sim ... startup`, run st_n1). At 0.42 pF the slow corners missed (20.6 us at ss_cold, 22.5 us at ss_hot), because the replica leg's detach still dipped VBND by 3 mV.
8. A second, earlier FAST for the filter switches or for the replica join made the dips slower (20 to 39 us), and was dropped.

## Fix

The detector runs a single-device feed (0.42/4 um, about 90 nA at tt) and a reference of two 0.42/4.5 um devices over a replica of 0.42/16 and 0.42/8 um, so the replica keeps its density at twice the current. XCSD (0.2 pF) ties SD to VDD. READY is pulled down by a low-Vt 1/0.5 um device. The DEAD kick is two 0.42/16 um devices in series, which halves the VBN overshoot at power-up, and the timer is 0.38 pF. In the drawing the bias nets take the tracks next to the diffusion and the switching nets the outer ones, which cut the FAST to VBND coupling to 0.77 fF.

On the extraction of that revision (`signoff sim signoff/sustz.toml startup --samples 0 -j 5`, run st_n2, five corners) startup_settle read 7.75 to 15.54 us, startup_dip 5.60 to 19.46 us, ready_dip at most 4.2 mV and ready_ramp 1.330 to 1.595 V.

## KPM below VSS

The two-device kick left its middle node KPM floating once DEAD fell, and the fall of DEAD pushed it down through the gates. Over the last 5 us of the extracted startup runs KPM rested at -0.10 to -0.23 V (copies of the run decks with every node saved, tt, ss_cold and ff_hot). Tying the lower gate to VDD kept KPM at VSS but moved startup_dip to 21.1 us at ff_hot, 0.5 V (run st_n3). XMKQ (0.42/4 um, gate T) now returns KPM to VSS once T is up, as XMKT does for KP, and leaves the kick itself unchanged. The coupling MIM on SD was redrawn at 5 by 20 um to keep the core under 26,000 um2.

## Result

On the extraction of the final core (`signoff run signoff/sustz.toml`, five corners) startup_settle reads 8.14 to 18.82 us (worst ss_cold), startup_dip 5.83 to 14.72 us (worst ss_hot, 0.5 V), ready_dip at most 4.7 mV and ready_ramp 1.331 to 1.598 V (ss_cold, 200 us). The margins of startup_settle and ready_ramp are thin. Supply power at tt is 17.86 uW. Over the last 5 us of the extracted startup runs at tt, ss_cold, a 0.5 V dip at ff_hot and a 0.8 V dip at ss_hot, no core node lies below -0.1 mV. During the 2 us ramp the inner strips of the bias detector's PMOS chain, which carry no contact, swing to -2.9 V for about 0.2 us in the extracted run; that was seen and not investigated further.
