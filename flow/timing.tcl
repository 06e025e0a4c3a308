# ---------------------------------------------------------------
# timing.tcl: one-corner timing of the routed block
# ---------------------------------------------------------------
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(TIMING_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Constraint check
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# Paths
set check $::env(TIMING_CHECK)
set delay [expr { $check eq "setup" ? "max" : "min" }]
report_checks -path_delay $delay -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3
report_checks -path_delay $delay -to [get_ports {T_CEN T_WEN T_A[*] T_D}] \
  -format full_clock_expanded -fields {slew cap} -digits 3

# Figure
puts "${check}_slack_ns = [format %.3f [worst_slack -$delay]]"
