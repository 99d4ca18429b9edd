# Test step read into a supply dip at the fast corners

## 1 Failure

The row test_step_dip (TEST_EN and CLK running through a 10 us dip of VDD to 1.0 V at 40 us, 1 us edges) misses at the two fast corners. One step before the dip reads +38.42 % at ff_cold and +40.17 % at ff_hot, while every other step is within -0.13 to -0.45 % (`signoff sim signoff/sustz.toml teststep --corner ss_cold,ss_hot,ff_cold,ff_hot --schematic --samples 0 -j 3 --out build/run/refok_corners`, branch refok). The row is met at tt (-0.4601 %), ss_cold (-0.3607 %) and ss_hot (-0.4374 %).

Main at f84fc3b misses the same way, by +39.24 % at ff_cold (`signoff sim signoff/sustz.toml teststep --corner ff_cold --schematic --samples 0 --at powerup_en=1 --at dip=1 --at t_hold=48u -j 1`) and +40.93 % at ff_hot (the deck of that run at 70 C, run by ngspice directly and judged by the row's own post-processing). The failure is therefore older than the reference detector, which does not change the timing of VALID in this case.

## 2 Cause

A step counts when its settled windows lie inside a VALID-high window, and the last edge judged must be at least one INJ_ON period before VALID falls. VALID rises at 16.63 us at both fast corners, so INJ_ON has edges at 36.63 us and 40.63 us, and the step at 36.63 us is averaged up to 40.63 us, well into the falling supply. VALID falls at 40.73 us at ff_cold and 40.85 us at ff_hot, 0.73 and 0.85 us after VDD starts to fall, which keeps that step in by a few nanoseconds at ff_cold. At tt and the slow corners the INJ_ON phase puts the last judged window at or before 39.5 us, and VALID falls 0.46 to 0.70 us into the dip.

VALID falls with READY, and the row ready_dip asks READY to be low only from 1 us after VDD reaches the dip level. With 1 us edges, OUT already moves while READY is still high.

## 3 Fix

The supply detector of the core was made faster for the extracted core (note Supply detector too slow on the extracted core), and READY now falls within a few hundred nanoseconds of VDD leaving its range. On the extracted core with that detector, and before REF_OK was merged, test_step_dip reads -0.3254 % at ff_cold and -0.4215 % at ff_hot (`signoff sim signoff/sustz.toml teststep --corner ff_cold,ff_hot --samples 0 -j 4`, run ts_ff).
