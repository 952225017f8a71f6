# Band search at 50 MHz
current_design band_search

set clock_period 20.0
set io_delay [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]

# The tree is propagated once it is built (the flow sets ::clock_tree_built after CTS).
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# start and rst_n come from logic on clk. cmp and cmp_valid are asynchronous and only reach the
# first stage of their synchronizers, but we give them the same budget so that both stages stay
# short and hold is repaired on them too.
set_input_delay $io_delay -clock clk [get_ports {rst_n start cmp cmp_valid}]
set_output_delay $io_delay -clock clk [get_ports {band[*] done}]

set_driving_cell -lib_cell sg13g2_buf_2 [get_ports {rst_n start cmp cmp_valid}]
set_load 0.01 [all_outputs]
