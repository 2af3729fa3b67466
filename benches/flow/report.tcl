# ==========================================================================
# report.tcl  rx_logic timed at one library corner, routed or before routing
# ==========================================================================

# Each corner is timed in its own session with only its own libraries, so
# that clk1g's latency through the divider is never taken from the other
# corner, as it can be when the flow loads both.

set corner $::env(FLOW_REPORT_CORNER)
set report $::env(FLOW_REPORT_FILE)
set stage  $::env(FLOW_REPORT_STAGE)

switch -- $corner {
    slow    { set libraries $::env(SLOW_LIB_FILES) }
    fast    { set libraries $::env(FAST_LIB_FILES) }
    typical { set libraries $::env(TC_NLDM_LIB_FILES) }
    default { error "report.tcl: unknown corner $corner" }
}

# --------------------------------------------------------------------------
# Design, constraints, parasitics
# --------------------------------------------------------------------------

foreach library $libraries {
    read_liberty $library
}

# The routed logic with its extracted wires, or the placed logic with its
# clock tree and the wires estimated from placement, the short check of
# the constraints before routing.
switch -- $stage {
    route {
        read_db $::env(RESULTS_DIR)/5_route.odb
        read_sdc $::env(SDC_FILE)
        define_process_corner -ext_model_index 0 X
        extract_parasitics -ext_model_file $::env(RCX_RULES)
    }
    cts {
        read_db $::env(RESULTS_DIR)/4_cts.odb
        read_sdc $::env(SDC_FILE)
        source $::env(PLATFORM_DIR)/setRC.tcl
        estimate_parasitics -placement
    }
    default { error "report.tcl: unknown stage $stage" }
}
set_propagated_clock [all_clocks]

# --------------------------------------------------------------------------
# Report
# --------------------------------------------------------------------------

sta::redirect_file_begin $report
puts "--- stage"
puts $stage
puts "--- corner"
puts $corner
foreach library $libraries {
    puts "liberty [file tail $library]"
}

if {$corner eq "typical"} {
    # Vectorless: random data on the demux inputs, the timer's default
    # activity elsewhere.
    set_power_activity -input_ports [get_ports {d2g[*] e2g[*]}] -activity 0.5

    puts "--- design area"
    report_design_area
    puts "--- die"
    puts "die [ord::get_die_area]"
    puts "--- cell usage"
    report_cell_usage
    puts "--- power"
    report_power
} else {
    puts "--- check_setup"
    check_setup -verbose -no_clock -unconstrained_endpoints -loops -generated_clocks -multiple_clock
    puts "--- worst slack"
    report_worst_slack -max -digits 2
    report_worst_slack -min -digits 2
    puts "--- setup path"
    report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 2
    puts "--- hold path"
    report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 2
}
puts "--- end"
sta::redirect_file_end
