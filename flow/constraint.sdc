current_design selftest

# CLOCK
set period 10000.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# TM, OKH and OKL are asynchronous to CLK and each enters a two-stage synchroniser, so a fifth
# of the period outside is ample.
set inputs [get_ports {TM OKH OKL}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.005 [all_outputs]
set_input_delay -clock clk -max [expr 0.2 * $period] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr 0.2 * $period] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
