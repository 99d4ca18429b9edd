# OUT settled late after power-up and after an outage of VDD to 0 V

## Failure

The startup bench took the dark level as the mean of OUT over the last 2 us of a run that stopped 60 us after the ramp. At ss_cold OUT was then still 0.25 mV below its settled level, so the 1 mV band sat low and startup_settle read 18.8 us. With the run carried 200 us past the ramp, the landed core read 24.0 us at ss_cold and 21.7 us at ss_hot (`signoff sim signoff/sustz.toml startup`, five corners). A 10 us outage of VDD to 0 V with 1 us edges, timed from the return, read 42.1 us at tt, 69.2 us at ss_cold, 53.1 us at ss_hot and 21.7 us at ff_hot, against 20 us.

## Cause

Three faults, read from the waveforms of those runs at ss_cold.

- The replica leg was fed through a switch in its drain (XMJP). Its source sat at VBNN, about 0.73 V, so at 1.62 V the switch was barely on and it opened first when FAST fell. VBNN then fell while XMJN still joined it to VBND, which pulled VBND down by 20 mV, and the drain's rise to VDD coupled about 1 mV into VBP through the replica's gates and 5 fF of wiring to IBIAS. VBN was left 3.2 mV low.
- KP, charged by the rising edge of FAST, crept down through its diode XMKK for the whole bypass. XMKE, 38 times wider, kept pulling a few nanoamps from VBP, so VBP was still 1.1 mV low when the bypass ended and stepped up when KP was pushed below VSS.
- With VDD at 0 V no detector had a supply. T kept 0.4 V through the drain junction of XMTC, so the timer ran only 10 us after the return. VBP came back 0.4 to 0.7 V high, because its junctions had clamped it below VSS, and the bias current alone brought it down at about 45 mV/us.

## Attempts

Attempts 1 to 3 edited a copy of the extracted netlist of each startup run and reran it with that run's deck, at the five corners.

1. XMJP as a low-Vt device, so that it opened after XMJN. startup_settle read 16.2 us at ss_cold, but the dips to 0.5 V rose to 27.0 us (ss_cold) and 30.4 us (ss_hot), which fails the binding row startup_dip, and the outage stayed at 69.1 us. Dropped.
2. The replica switched at its gates instead (XMJG from VBP to VBPR, XMJU pulling VBPR to VDD after the bypass) and KP returned to VSS by XMKS once the bias runs. startup_settle read 13.7 us at worst, the 0.5 V dips 15.1 us, but the outage still read 68.4 us at ss_cold.
3. XMKX, which empties T on the rising edge of FAST, added to attempt 2. The outage read 17.8 us at worst and startup_settle 13.6 us. Doubling XMKE as well brought the outage to 10.5 us but moved startup_settle at ss_hot to 17.6 us, because the timer then ended before the overshoot of VBN had settled, and was not kept.

The first drawing of attempt 3 read 22.1 us for the outage at ss_hot. VBPR's gate track lay beside IBIAS (6 fF), and its volt of swing at the end of the bypass stepped IBIAS by 15 mV and OUT by 1 mV. VBPR's tracks now lie outermost in each row, the replica has an island of its own and XMJU is 4 um long, which brought the coupling to IBIAS below 1 fF and to VBP to 1 fF.

A slower outage then missed: VDD falling to 0 V over 50 us, held 50 us and returned in 2 us read 23.2 us at ss_cold (own row startup_outage_slow). CBN had lost more charge, VBND sat near the bias detector's threshold, and the weak chain raised DEAD only 16 us after the return. XCDD (98 fF from VDD to DEAD) lifts DEAD on the return of VDD. At 0.2 pF it brought that case to 16.2 us, but a power cycle with 1 ms at 0 V then read 25.2 us at ss_cold, against 19.3 us without XCDD. A timer of 0.46 pF brought that back to 17.4 us, but moved READY 2 us later at ss_cold, and an INJ_ON edge then fell just before the dip of test_step_dip, which read 13.7 % against 10 %. Both were left out.

## Fix

The replica is switched at its gates, XMKS returns KP to VSS, XMKX empties T on the edge of FAST, and XCDD is 98 fF. The bench runs 200 us past the ramp or the return, and the own rows startup_outage, startup_outage_slow and startup_recycle (stretch) hold the three outages.

In `signoff run signoff/sustz.toml` of 2026-12-23 on the drawn core (five corners) startup_settle reads 6.6 to 14.9 us (worst ss_hot), startup_outage 5.7 to 18.0 us (ss_hot), startup_outage_slow 6.5 to 15.9 us (ss_cold), startup_dip 2.3 to 10.7 us and startup_recycle 6.4 to 21.0 us (ss_cold). The outage as the fault was first seen, with a 2 us return, reads 6.2 to 19.2 us (ss_hot), on copies of the outage decks of `signoff sim signoff/sustz.toml startup` on the same core with the return set to 2 us. READY rises for good at 1.33 to 1.58 V on the slow ramps, and test_step_dip reads -0.38 to +3.32 %. The core measures 237.4 by 114.0 um (27,065 um2).

A power cycle with 1 ms at 0 V still misses at ss_cold (startup_recycle). The bias core's VN sits about 1 mV above its level from 3 to 12 us after the return, so the bias current is 2 % high and VBN is still 2.6 mV high when the bypass ends (waveforms of that case at ss_cold). That lies in the bias and its start-up, which this change did not touch.
