# ==============================================================================================
# constraint.sdc         kazeli_seq timing, 10 MHz on CLK
# ==============================================================================================
current_design kazeli_seq

# Clock
set period 100.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Inputs
# EN is asynchronous: it enters through the synchroniser, and where it releases the other flops'
# resets their inputs already equal their reset values, so no edge of EN is timed.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {CLK EN}]
set_false_path -from [get_ports EN]

# Outputs
# Enables and reset of the analog blocks: a fifth of the period for their own paths.
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {CLK_EN INT_RST READY}]
set_load 0.02 [all_outputs]
