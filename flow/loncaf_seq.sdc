# Wake-up sequencer constraints, 10 MHz bench clock
set period 100.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drive and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n pd vdd_ok}]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

# pd, rst_n and vdd_ok reach every flop's asynchronous reset, and pd the clock
# gate. All come from outside the clock domain, so they keep a bound of one
# period and no hold check.
set_input_delay 0.0 -clock clk [get_ports {pd rst_n vdd_ok}]
set_max_delay -ignore_clock_latency $period -from [get_ports {pd rst_n vdd_ok}]
set_false_path -hold -from [get_ports {pd rst_n vdd_ok}]

# The enables drive the analog core's switches and ready is sampled by the
# system, all within a fifth of a period.
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
