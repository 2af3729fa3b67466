# ==========================================================================
# keep_divider.tcl  protect the gate that carries clk1g
# ==========================================================================

# The flow's clock inverter repair before CTS clones an inverter on a clock
# net into its loads and deletes it. clk1g is defined on such an inverter,
# and CTS crashes once its source pin is gone, so the gate is kept.
set clk1g_sources [get_property [get_clocks clk1g] sources]
if {[llength $clk1g_sources] != 1} {
    error "keep_divider.tcl: clk1g has [llength $clk1g_sources] source pins"
}
set_dont_touch [get_cells -of_objects [lindex $clk1g_sources 0]]
