# ------------------------------------------------------------------------------
# slack.tcl    worst slack of the routed sequencer at one corner
# ------------------------------------------------------------------------------

# ---- Routed design -----------------------------------------------------------

read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_RESULTS)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The SPEF goes in after the SDC because a later set_load is timed wrongly
# until the parasitics are read again.
read_spef $::env(FLOW_RESULTS)/6_final.spef

# ---- Paths -------------------------------------------------------------------

report_parasitic_annotation
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3

# ---- Figures -----------------------------------------------------------------

puts [format "setup_slack_ns = %.3f" [worst_slack -max]]
puts [format "hold_slack_ns = %.3f"  [worst_slack -min]]

# ---- Waived removal check ----------------------------------------------------
# The hold exception on RST_N, TEST_EN, READY and REF_OK leaves the clear with
# no removal check. It is lifted here, after the figures, only to name the path
# that it waives.

unset_path_exceptions -hold -from [get_ports {rst_n test_en ready ref_ok}]
puts "waived removal check:"
report_checks -path_delay min -to [all_registers -async_pins] -digits 3
