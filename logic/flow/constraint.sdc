# trim_sar: timing constraints for the stock flow
# 20 MHz bench clock; budgets as fractions of the period.

current_design trim_sar

set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers: pads and the comparator's output buffer, each about a buf_4
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# pad inputs (rst_n, cal, test_en, force_code): 20 % of the period outside
set pads [get_ports {rst_n cal test_en force_code[*]}]
set_input_delay -max [expr 0.2 * $period] -clock clk $pads
set_input_delay -min 1.0 -clock clk $pads

# cmp: the comparator resolves within half a period of cmp_clk, which leaves a flop at an edge
set_input_delay -max [expr 0.5 * $period] -clock clk [get_ports cmp]
set_input_delay -min 2.0 -clock clk [get_ports cmp]

# outputs: the analog switches and the trim bus settle within 20 % of the period
set_output_delay -max [expr 0.2 * $period] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# loads: 50 fF of wire each (the ladder's rule) and the gates behind it; the trim bus runs across the ladder
set_load 0.06 [all_outputs]
set_load 0.10 [get_ports {trim[*]}]

set_max_transition 1.5 [current_design]
