# Control logic constraints

current_design pll_ctrl

# Clocks
create_clock -name ref_clk -period 10.0 [get_ports ref_clk_i]

# clk_cnt runs at 56.3 MHz at most (17.76 ns), timed here at 17.5 ns
create_clock -name cnt_clk -period 17.5 [get_ports cnt_clk_i]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

set_clock_uncertainty 0.1 [all_clocks]

# Every crossing goes through a two-flop synchroniser or a Gray count
set_clock_groups -asynchronous -group {ref_clk} -group {cnt_clk}

# Register port and reset against ref
set ref_inputs [get_ports {rst_ni reg_addr_i[*] reg_wdata_i[*] reg_we_i}]
set_input_delay 2.0 -clock ref_clk $ref_inputs
set_output_delay 2.0 -clock ref_clk [all_outputs]

# Comparator inputs
set comparator_inputs [get_ports {vc_hi_i vc_mid_i vc_lo_i}]
set_input_delay 0.0 -clock ref_clk $comparator_inputs

# The comparators change at any time and feed only the first stage of their synchroniser
set_false_path -from $comparator_inputs

# Port loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
