# ------------------------------------------------------------------------------
# sustz_sequencer.sdc    timing constraints of the test sequencer
# ------------------------------------------------------------------------------

# ---- Clock -------------------------------------------------------------------

set period 125.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- Derate ------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Port environment --------------------------------------------------------

set async_inputs [get_ports {rst_n test_en ready ref_ok}]
set outputs      [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 $outputs

# ---- Asynchronous inputs -----------------------------------------------------
# RST_N and TEST_EN come from the tester, READY from the core's start-up timer
# and REF_OK from the injector's reference detector, none of them related to
# CLK, and their AND clears every flop. A removal check against an input delay
# proves nothing for such inputs, so hold is waived and the path to the clear
# pins is bounded by a plain 5 ns instead, far inside one period. Release is
# safe at any time because INJ_EN stays low for two edges after it.

set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency 5.0 -from $async_inputs
set_false_path -hold -from $async_inputs

# ---- Outputs -----------------------------------------------------------------

set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0                    $outputs
