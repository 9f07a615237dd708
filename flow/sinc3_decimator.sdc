# ------------------------------------------------------------------------------
# sinc3_decimator.sdc    constraints of the sinc3 decimator
# ------------------------------------------------------------------------------

current_design sinc3_decimator

# ---- Clock --------------------------------------------------------------------
set period       390.625
set data_inputs  [get_ports {rst_n dout}]
set data_outputs [get_ports {data[*] valid}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- Derates ------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Ports --------------------------------------------------------------------
# Input hold is timed from the clock edge at the port (-min 0). The flow
# adds hold buffers on dout and rst_n to cover the clock tree's delay.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_input_delay  -clock clk -max [expr {0.2 * $period}] $data_inputs
set_input_delay  -clock clk -min 0.0                    $data_inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $data_outputs
set_output_delay -clock clk -min 0.0                    $data_outputs
set_load 0.01 $data_outputs
