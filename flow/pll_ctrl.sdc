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

# Register port and reset against ref
set ref_inputs [get_ports {rst_ni reg_addr_i[*] reg_wdata_i[*] reg_we_i}]
set_input_delay 2.0 -clock ref_clk $ref_inputs
set_output_delay 2.0 -clock ref_clk [all_outputs]

# Synchroniser stages that the crossings end on
proc synchroniser_cells {pattern} {
  set cells [get_cells $pattern]
  if { [llength $cells] == 0 } {
    error "pll_ctrl.sdc: no cell matches $pattern"
  }
  return $cells
}

set count_first [synchroniser_cells {*u_count_sync.first_q*}]
set ref_gray_first [synchroniser_cells {*u_ref_gray_sync.first_q*}]
set reset_synchronisers [concat [synchroniser_cells {*u_ref_rst_sync.*}] [synchroniser_cells {*u_count_rst_sync.*}] \
  [synchroniser_cells {*u_cnt_rst_sync.*}]]
set clear_synchroniser [synchroniser_cells {*u_clear_sync.*}]

# Bound each Gray count to one source period, so that a sample never sees two steps
# OpenSTA has no -datapath_only, so the bound ignores clock latency and hold is cut, as that
# option would do between unrelated clocks.
set_max_delay 17.5 -ignore_clock_latency -from [get_clocks cnt_clk] -to $count_first
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks ref_clk] -to $ref_gray_first
set_false_path -hold -from [get_clocks cnt_clk] -to $count_first
set_false_path -hold -from [get_clocks ref_clk] -to $ref_gray_first

# rst_ni is asserted at any time and reaches only the reset synchronisers, which release on their
# own clocks. The watchdog's clear from clk_cnt enters the lock state's reset synchroniser the same way.
set_false_path -from [get_ports rst_ni] -to $reset_synchronisers
set_false_path -from [get_clocks cnt_clk] -to $clear_synchroniser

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
