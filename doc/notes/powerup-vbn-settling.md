# Channel settled long after its bias at power-up

## Failure

The startup bench timed only the bias core, which settled within 1 % by 7.7 us after a 2 us supply ramp. OUT follows VBN almost one to one, and VBN charges from 0 V through its 4 MOhm, 4.2 pF noise filter. With the figure taken at OUT and a first bypass of the filter in place, OUT was still 25 mV below its dark level 60 us after the ramp at tt, 1.8 V and 27 C (startup bench). With TEST_EN high at power-up, VALID would have risen while OUT was still far from dark.

## Cause

The filter time constant is 18 us, and the diode leg charged the 4.2 pF through the filter resistor. A first bypass switch across the resistor, held for about 7 us after the bias started, did not help: one diode leg of 0.5 uA slews the capacitor at only 0.12 V/us, so VBN had reached 0.25 V of its 0.6 V when the bypass opened.

## Fix

The VBN diode leg has two units (1 uA), and an NMOS switch (XMBY) shorts the filter resistor until a timer node, charged at about 50 nA from VBP into 0.8 pF once the bias runs, crosses the threshold of a small inverter. The timer then sits at VDD and draws nothing. The filter still sets the noise in operation. OUT now comes within 1 mV of its dark level 5.4 to 14.2 us after the ramp at the five corners (startup bench, `signoff sim signoff/sustz.toml startup`, worst at ss_cold), and the bypass opens 12 to 23 us after the ramp, after OUT has settled.

The tester pin, not the channel, then sets when TEST_EN may rise. 500 nA charges the 30 pF of pad and cable on IREF_TEST at only 17 mV/us, and IREF_TEST must wait for VDD. With IREF_TEST applied 1 us after the ramp, the test-step error at ss_cold was -29 % with TEST_EN 43 us after the ramp, -4.2 % at 63 us and -0.84 % at 83 us (teststep bench with t_power of 41, 61 and 81 us). The row test_step_powerup holds the 83 us case at every corner.
