# wt_cal constraints, for the flow and for the final timing at the slow and fast corners

current_design wt_cal

# Reference clock, 200 MHz in the fast range
set clk_period 5.0
create_clock -name ref -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks ref]
set_clock_uncertainty -hold 0.05 [get_clocks ref]
set_clock_transition 0.15 [get_clocks ref]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# Drivers and loads
# The outputs drive the DAC's switches and the reference gate, a short route away.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Asynchronous inputs
# start, range and early pass two or three synchroniser stages, and rst_n only releases
# registers that hold still after reset, so each path is bounded and has no hold check.
# start and range also reach the clock gate's enable while the clock is stopped.
set async_inputs [get_ports {rst_n start range early}]
set_input_delay 0.0 -clock ref $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs
# trim, cal_en and done feed analog blocks that settle over many cycles, so a fifth of the
# period is held back for their routes.
set_output_delay -max [expr {0.2 * $clk_period}] -clock ref [all_outputs]
set_output_delay -min 0.0 -clock ref [all_outputs]
