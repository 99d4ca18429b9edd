# Test steps after VALID with TEST_EN high from power-up

## Failure

With TEST_EN high and CLK running from the start of a 2 us supply ramp, the sequencer counted clocks only, so VALID rose 9.1 us after the ramp at every corner while the channel was still settling. At ss_cold the first step after VALID read +291 % against the bench-source step, and the later steps were within 1.1 % (teststep bench with powerup_en at 1, ss_cold, schematic, READY of the sequencer tied to VDD, tester pin cut to 1 pF as below).

With the tester pin as the bench draws it (500 nA into 30 pF), the steps after VALID read far too small at every corner, even once the sequencer waits for READY. The first steps read -98.2 to -99.95 %, and the last one before the exit at 56 us still -40 to -67 % (row test_step_powerup_en, `signoff sim signoff/sustz.toml teststep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --samples 0`).

## Cause

The first failure is the one the sequencer was built with: VALID counted one INJ_ON period from INJ_EN and knew nothing of the core's start-up.

The second is the tester pin. IREF_TEST may be applied only once VDD is up, and 500 nA charges the 30 pF of pad and cable at about 17 mV/us. The mirror diode is reached only about 50 us after the current starts (0.45 V at 30 us and 0.78 V at 55 us at tt). READY marks the end of the core's filter bypass, 12 to 21 us after the ramp, and cannot see the pin.

## Fix

The sequencer has an input READY from the core's start-up timer, which joins RST_N and TEST_EN in its asynchronous clear. INJ_EN rises two clock edges after READY and VALID a full INJ_ON period later. VALID now rises 20.6 to 29.1 us after the ramp start at the five corners (same run). With the tester pin cut to 1 pF in a copy of the run deck, every step after VALID is within 0.33 % at tt (6 steps) and 0.13 % at ss_cold (5 steps), while the same copy with READY tied to VDD gives the +291 % above.

The pin is not fixed, so test_step_powerup_en misses at every corner. Either the injector must bring its diode node up quickly once VDD and TEST_EN are high (for example a precharge that releases near the diode level), or a second ready signal that senses the diode node must join READY before the sequencer counts. Until then, IREF_TEST must be applied about 60 us before the steps are read, which the row test_step_powerup already covers with TEST_EN 83 us after the ramp.

## Pin boost

The injector now charges the tester pin itself while TEST_EN is high, with a boost that fades below the diode's level (note Tester pin boost in the injector). test_step_powerup_en is met at the five corners, from -3.33 % at ss_hot to +0.553 % at ff_cold (same command, schematic). The boost does not gate VALID, so a tester current applied long after VDD is still not waited for.

## Regulated input

The boost has been replaced by a regulated input that holds the pin at one level whatever the tester current (note Regulated tester input in the injector). test_step_powerup_en now reads -0.35 to -0.59 % at the five corners, and with 100 pF on the pin -0.35 to -0.60 % (schematic).
