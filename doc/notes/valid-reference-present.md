# VALID waits for the tester reference

## 1 Failure

With TEST_EN high and CLK running from the start of a 200 us supply ramp, the row test_step_ramp_en applies IREF_TEST 1 us after the ramp. READY rose during the ramp, at about 1.44 V, and VALID followed at 175.6 us while no reference current flowed. Every step read from then until 201 us was about -99 %, and the row read -99.27 % at tt in the run that reported the failure (`signoff sim signoff/sustz.toml teststep --corner tt --schematic --samples 0` on main at f84fc3b). Every other teststep row was met at tt in that run, from -0.26 to -0.46 %.

## 2 Cause

The sequencer cleared on RST_N, TEST_EN and READY only. READY marks the end of the core's start-up and cannot see the tester pin, so the count ran while IREF_TEST was still absent. The regulated input holds the pin at one level and removes the pin's charge from the settling, but it does not tell the sequencer whether a current is there at all.

## 3 Fix

The injector has a reference detector with a new output REF_OK, and REF_OK joins the sequencer's asynchronous clear beside READY. The synchroniser, the counter and VALID therefore restart whenever the reference goes away, exactly as they do for READY. INJ_EN rises two clock edges after the later of READY and REF_OK, and VALID a full INJ_ON period (64 clocks) later, which leaves the regulated loop about 8 us to settle after the current crosses the threshold.

The new ports are listed below.

| Block           | Port   | Direction | Function                                                        |
|-----------------|--------|-----------|-----------------------------------------------------------------|
| sustz_injector  | REF_OK | output    | high while TEST_EN is high and the mirror carries above 0.2 uA  |
| sustz_sequencer | REF_OK | input     | joins RST_N, TEST_EN and READY in the clear (RTL port ref_ok)   |

The detector is made of the devices in the following table.

| Device     | Type | W / L (um)             | Function                                                        |
|------------|------|------------------------|-----------------------------------------------------------------|
| XMRS       | NMOS | 0.5 / 10               | copy of XMDIODE on gate_in, same W/L at a quarter of its area   |
| XMRSW      | NMOS | 1 / 0.5                | source switch on te, open with test mode off                    |
| XMRB       | PMOS | 2 / 2                  | 0.2 uA threshold from bias_p, a 1:1 copy of XMBD                |
| XMROFF     | PMOS | 0.42 / 0.5             | holds ref_b at VDD with test mode off                           |
| XMRP, XMRN | both | 0.84 / 0.5, 0.42 / 0.5 | inverter from ref_b to REF_OK, long L as in the input buffers   |

XMRS carries the current of XMDIODE, and ref_b falls once that current exceeds the 0.2 uA of XMRB. XMRS was made a quarter of the diode's gate area at the same W/L (gm/ID about 6 at 500 nA, as XMDIODE) to keep the pole at the mirror gate, and XMRB runs at gm/ID of about 15, as XMBD does. With test mode off, XMBOFF takes bias_p to VDD, so XMRB is off, XMRSW opens the copy and XMROFF holds ref_b at VDD. No branch of the detector then draws static current, whether or not a tester current flows, and ref_b and REF_OK are driven in both modes.

In a DC sweep of the injector alone at tt with TEST_EN high (a scratch deck, not a project bench), XMRS follows XMDIODE within 3 % from 100 nA up to the threshold, and REF_OK rises between 200 and 220 nA of tester current. With no tester current the pin-charge follower XMPU still feeds 26 nA into the diode, well below the threshold.

## 4 Results

The teststep rows below come from `signoff sim signoff/sustz.toml teststep --corner tt --schematic --samples 0 -j 3 --out build/run/refok_tt` and from the same command with `--corner ss_cold,ss_hot,ff_cold,ff_hot --out build/run/refok_corners`. The figure is the worst single step read while VALID is high, in percent, and test_exit is in millivolts.

| Row                  | tt      | ss_cold | ss_hot  | ff_cold | ff_hot  |
|----------------------|---------|---------|---------|---------|---------|
| test_step_corners    | -0.2687 | -0.2621 | -0.3995 | -0.2218 | -0.3142 |
| test_exit            | -0.024  | -0.008  | -0.015  | -0.037  | -0.053  |
| test_step_powerup    | -0.2684 | -0.259  | -0.3971 | -0.2216 | -0.3141 |
| test_step_powerup_en | -0.4592 | -0.3616 | -0.4418 | -0.2814 | -0.3417 |
| test_step_ramp_en    | -0.2817 | -0.4663 | -0.7374 | -0.2494 | -0.3372 |
| test_step_dip        | -0.4601 | -0.3607 | -0.4374 | +38.42  | +40.17  |
| test_step_pin_100p   | -0.4207 | -0.4082 | -0.4407 | -0.2495 | -0.3256 |
| test_step_iref_lead  | -0.2677 | -0.257  | -0.3961 | -0.2213 | -0.3144 |

In test_step_ramp_en VALID now rises at 210.0 us at tt, ss_cold and ff_cold, 9 us after the tester current starts, and two steps are read before TEST_EN falls at 224 us. At ss_hot and ff_hot the row's run did not finish within the 30 minutes that signoff allows it, so its two cells come from the decks of that run, run by ngspice directly in their run folders with signoff's start-up file (44 and 48 minutes) and judged by the row's own post-processing (build/run/refok_hot_ramp). VALID rises there at 209.9 and 210.0 us. The same deck on main at ff_hot took 47 minutes and read -100.2 %, with VALID at 149.5 us, so the run time is not the detector's.

test_step_dip misses at ff_cold and ff_hot. It misses on main as well, by +39.24 % at ff_cold and +40.93 % at ff_hot, because VALID falls only about 0.8 us after the supply starts to fall, and REF_OK does not take part in it (note Test step read into a supply dip at the fast corners).

Supply power at tt with test mode off is 17.7805 uW (`signoff sim signoff/sustz.toml power --corner tt --schematic --samples 0`), the same as on main. The injector bench measures the injector's own supply 10 us after TEST_EN falls with 500 nA still applied, and reads 239, 232 and 281 pA at tt, ss and ff against 181, 174 and 219 pA on main, which the detector's off devices add.

`make -s sequencer-bench` gives failures = 0 and reset_unknowns = 0, and the planted fault counter_clear_reset_only, which still applies, gives 713 failures and 414 unknowns. `make -s flow-bench` routes the sequencer with its new port without violations, with a setup slack of 0.625 ns at the slow corner and 0.156 ns at the fast one (0.631 and 0.158 ns on main). `make test` passes (165 tests).

## 5 Detector on its own

The injector bench (`make -s injector-check`) gives the detector's figures below. A second injector in the bench, on its own supply, sees no tester current until 10 us and then a ramp to 500 nA and back. Its crossings lag the ramp by about 1.5 us of the loop's settling, so they sit above and below the DC threshold.

| Figure                                          | tt     | ss     | ff     |
|-------------------------------------------------|--------|--------|--------|
| REF_OK rise after TEST_EN, current present (ns) | 15.3   | 15.3   | 15.3   |
| REF_OK low level with test mode off (nV)        | 12     | 11     | 18     |
| tester current at the rising crossing (nA)      | 249.9  | 253.3  | 247.3  |
| tester current at the falling crossing (nA)     | 166.3  | 173.1  | 158.0  |
| REF_OK high with no current at entry (us)       | 1.30   | 0.73   | 1.80   |

The last line is a pulse at entry. With an empty pin the follower XMPU overshoots the pin's level, and the mirror carries more than the threshold until the pin has discharged. The sequencer needs REF_OK high for 66 clocks (8.25 us) before VALID, so the pulse only starts a count that is cleared again. The pulse was not run with more than 30 pF on the pin.

With 1 fF in place of the 30 pF on the pin, a copy of the injector bench settled within 1 % in 1.32 us at tt against 1.27 us without the detector, and in 1.25 us at ff, 70 C, with no ringing after the settling at either. The detector senses presence, not accuracy, so a tester current that falls slowly to between about 0.2 uA and its nominal value is not caught.

## 6 Not run

The injector's mismatch bench (`make injector-mismatch`) and every row with mismatch samples were not run, because each run here used `--samples 0`. The injector has no layout, so every figure is on the schematic. Of the other benches that place the injector or the sequencer themselves, gainnode, levels, loop and model were run at tt only (`signoff sim signoff/sustz.toml gainnode levels loop --corner tt --schematic --samples 0` and the same for model). Their rows are met, apart from the model's compression and swing rows at 1.62 V (29.04 % and 421.7 mV), which read the same on main. The benches that use the whole channel other than teststep and power (startup, channel, ac, noise, iphsweep, overload, psrr, noisespec) were not run.
