# Injector current moved with the transient step size

The injector bench measured the current drawn out of IN through a zero-volt source. With ngspice's default trapezoidal integration, the current 0.5 us after the mirror was switched on read 403 nA with the default maximum step, 481 nA at a 1 ns step and 511 nA at a 10 ns step, and it was still 5 % low 38 us later. The gate and tail voltages agreed to 0.1 mV in every run, so the error was numerical, and it is the known weakness of trapezoidal integration on charge currents at nearly static nodes.

The block benches set `option method=gear`. With gear integration the current is the same at 10 ns and 100 ns maximum steps (495.3 nA at 0.5 us, 501.4 nA settled at tt), and the settled value matches the operating point (501.5 nA). Any deck that measures the injected current in a transient must use gear as well.
