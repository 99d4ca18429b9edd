# Layout wire loads took the phase margin below 50 deg

With layout-sized wire loads on the schematic (15 fF on B and G, 40 fF on Y, 25 fF on OUT, 10 fF on A and FB), the loop bench gave 48.8 deg of phase margin at ff_cold and 51.0 deg at ff_hot, and the ac bench 0.67 dB of peaking at ff_hot. ML and MD at 40/1 um loaded G with their gate capacitance, so the pole at G came down towards crossover.

A first attempt moved MS, M3, MD and ML to L = 0.3 um and widened them (240/0.3, 80/0.3, 120/0.3) to lower their Vsg for headroom. The larger gates on B and G took the loop bench to 45.0 deg at ff_cold, so that route was dropped.

The fix runs the four devices at L = 0.2 um (MS 60/0.2, M3 20/0.2, MD and ML 30/0.2), which cuts the gate capacitance at G to about 24 fF per device (tt). Rc was shortened to 200 um (0.2 MOhm) and Cf enlarged to 8 x 8 um (0.13 pF). The loop bench then gives 63.7 deg at ff_cold and 62.5 deg at ff_hot, the ac bench 0.41 dB of peaking at ff_hot and 3.55 MHz at ss_hot.
