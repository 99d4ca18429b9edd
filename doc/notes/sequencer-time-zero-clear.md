# Sequencer flops stayed unknown at power-up

With the asynchronous clear written as a continuous assignment (`assign clear_n = rst_n & test_en`), Icarus left every flop at X when RST_N and TEST_EN were already low at time zero. The net settles to 0 before the flops' processes wait on it, so no falling edge is ever seen. The reset test counted 15 unknown outputs. The d_cosim wrapper has the same start, because the co-simulation sets its inputs to 0 before the Verilog processes run.

The clear is now an `always_comb`, which runs once at time zero after every `always_ff` has started and so delivers the falling edge. The reset test counts no unknown output.
