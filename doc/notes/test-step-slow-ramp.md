# Test steps on a 200 us supply ramp read before the tester current

## Failure

With TEST_EN high from the start of a 200 us supply ramp and IREF_TEST applied 1 us after the ramp, steps read while VALID is high were far below the bench-source step at every corner where the case ran: -36.3 % at tt, -16.3 % at ss_cold, -25.9 % at ff_cold and -36.2 % at ff_hot (row test_step_ramp_en, `signoff sim -j 2 signoff/sustz.toml teststep --corner C --schematic --samples 0`).

At ss_hot the same case did not finish. ngspice took minutes per simulated microsecond while clock edges met a supply of a few millivolts at the start of the ramp, and the run was stopped after 10 minutes. ss_cold took 50 s for the whole case.

## Cause

READY now rises on the ramp itself, at 1.39 to 1.57 V, and VALID follows about 9 us later. At tt VALID rose at 174.5 us, 26.5 us before the tester current. The steps before it read about -35 % from the injector's pin boost alone, and the first steps after it -20 to -9 %, because the 30 pF pin settles slowly into the mirror diode. The channel itself is settled by then. VALID does not wait for the tester reference, a case that the design review already lists.

## Fix

VALID now also waits for REF_OK, a reference-present signal from the injector (note VALID waits for the tester reference), so the steps before the tester current are no longer read while VALID is high.

The clock of this case starts 5 us into the ramp (t_clock_en), at 40 to 45 mV, where the sequencer is still held by RST_N. The solver then runs at ss_hot as at the other corners.
