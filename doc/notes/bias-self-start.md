# Bias core leaves the zero state without its start-up device

## Failure

Removing the kick device XMSU from sustz_bias did not stop the bias from starting. Every supply ramp of 2 us and 1 ms still reached the full core current, so the start-up runs could not show that the start-up circuit does anything.

## Cause

At currents where the drop across RB is negligible, the K = 8 device group carries eight times the current of the unit device at the same gate voltage, so the loop gain of the core is about 8 near zero current. In the kit models nothing holds VN down against that gain, and sub-picoamp currents grow to the operating point. A fast ramp adds to this, because VP lags VDD on its own capacitance and the mirror then drives current into VN. A real die can still hold the core dead through junction or gate leakage on VN, which the plain ramp runs do not contain.

## Fix

No circuit change was made. The start-up bench gained a leak stress that sinks 10 nA from VN (parameter ileak). With the 1 ms ramp and that leak, the core stays dead without XMSU (88 pA at ss transistors, high passives, 1.62 V, 0 C, and 190 pA at tt) and starts with it at tt, ss and ff. The 2 us ramp still starts without XMSU under the same leak, because of the lagging VP, so the leak cases that show the kick use the 1 ms ramp.
