# ==========================================================================
# rx_logic.sdc  lane logic constraints, in ps and fF
# ==========================================================================

# --------------------------------------------------------------------------
# Clocks
# --------------------------------------------------------------------------

# clk2g is the ring divided by two and is timed at the fastest ring rate
# that the band search reaches, 4.85 GHz at ff. Its 412.4 ps is rounded
# down to 412 ps.
create_clock -name clk_ref -period 1000 [get_ports clk_ref]
create_clock -name clk2g   -period 412  [get_ports clk2g]

# clk1g is created on the inverter behind the divide-by-two register in
# rx_capture, because a generated clock on the register's own output stops
# the clock tree builder. Synthesis names that inverter, so it is found here
# as the gate that the register's QN drives, besides the register itself.
set divider_register [get_cells {capture.clk1g$_DFF_PN0_}]
if {[llength $divider_register] != 1} {
    error "rx_logic.sdc: no divide-by-two register capture.clk1g"
}
set divider_name [get_full_name $divider_register]
set divider_gates {}
foreach pin [get_pins -of_objects [get_nets -of_objects [get_pins $divider_name/QN]]] {
    set cell [get_cells -of_objects $pin]
    if {[get_full_name $cell] ne $divider_name && [get_property $pin direction] eq "input"} {
        lappend divider_gates $cell
    }
}
if {[llength $divider_gates] != 1} {
    error "rx_logic.sdc: expected one gate behind $divider_name, found [llength $divider_gates]"
}
set divider_gate_output [get_pins -of_objects [lindex $divider_gates 0] -filter "direction == output"]

create_generated_clock -name clk1g -source [get_ports clk2g] -divide_by 2 $divider_gate_output

set_input_transition 20 [get_ports {clk_ref clk2g}]

# Ring jitter of 0.01 UI rms (0.625 ps) taken at 14 sigma is 8.75 ps, and
# the divider adds about 1 ps, so both ring clocks carry 10 ps.
set_clock_uncertainty 10 [get_clocks {clk2g clk1g}]
set_clock_uncertainty 5  [get_clocks clk_ref]

# Port driver, from whichever threshold flavour the flow has loaded
set port_drivers [get_lib_cells */BUFx2_ASAP7_75t_*]
if {[llength $port_drivers] == 0} {
    error "rx_logic.sdc: no BUFx2 cell loaded"
}
set port_driver [get_name [lindex $port_drivers 0]]

# --------------------------------------------------------------------------
# Derates
# --------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# --------------------------------------------------------------------------
# Demux inputs
# --------------------------------------------------------------------------

# Demux clock-to-output from clk2g at the logic pin, mid-supply to
# mid-supply, over every output and edge with the lane's 9 fF on clk2g and
# 5 fF on each output: at most 90.5 ps at ss and at least 46.8 ps at ff
# (schematic, python3 benches/run_block.py benches/blocks/demux_tb.sp
# --corner ss and --corner ff, launch_max_ps and launch_min_ps). The demux
# launches on the rising edge and rx_capture samples on the falling edge,
# which the timer finds from the registers.
set demux_outputs [get_ports {d2g[*] e2g[*]}]
set_input_delay -clock clk2g -max 91 $demux_outputs
set_input_delay -clock clk2g -min 46 $demux_outputs
set_driving_cell -lib_cell $port_driver -pin Y $demux_outputs

# --------------------------------------------------------------------------
# Register port and status
# --------------------------------------------------------------------------

set register_inputs [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set_input_delay -clock clk_ref -max 200 $register_inputs
set_input_delay -clock clk_ref -min 50  $register_inputs
set_driving_cell -lib_cell $port_driver -pin Y $register_inputs

set register_outputs [get_ports {reg_rdata[*] locked failed}]
set_output_delay -clock clk_ref -max 200 $register_outputs
set_output_delay -clock clk_ref -min 0   $register_outputs

# --------------------------------------------------------------------------
# Lane control pins
# --------------------------------------------------------------------------

# The codes and enables are levels into the analog blocks and no register
# samples them. They must settle within one clk1g cycle of their launch.
set lane_controls [get_ports {ring_rst cal cp_en band[*] dac[*] trim_*}]
set_max_delay 824 -to $lane_controls

set_load 5 [all_outputs]

# --------------------------------------------------------------------------
# Crossings and reset
# --------------------------------------------------------------------------

# clk_ref is the bench reference and clk2g comes from the ring, so the two
# sides are asynchronous. Every crossing goes through a two-flop
# synchroniser, a Gray count or a bus held under a synchronised handshake,
# so only the data path is bounded. The bound is one clk1g cycle rather
# than one clk_ref cycle, because the Gray counts step once a clk1g cycle
# and their bits must land within it, and clk_ref can also run slower.
set_max_delay 824 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks {clk2g clk1g}]
set_max_delay 824 -ignore_clock_latency -from [get_clocks {clk2g clk1g}] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks {clk2g clk1g}]
set_false_path -hold -from [get_clocks {clk2g clk1g}] -to [get_clocks clk_ref]

# rst_n asserts asynchronously in every domain and its release is retimed by
# each domain's reset synchroniser.
set_max_delay 824 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_driving_cell -lib_cell $port_driver -pin Y [get_ports rst_n]
