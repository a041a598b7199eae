current_design divider

# CLOCK
set clk_period 2.857
create_clock -name clk -period $clk_period [get_ports clk]

# PORTS
# N and PD come from the macro's pins and fb drives a kit buffer into the pfd. Each port is given
# a fifth of the period outside the divider.
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock clk [get_ports {n[*] pd}]
set_output_delay $io_delay -clock clk [get_ports fb]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.005 [get_ports fb]

# DERATE
# The timing sessions apply the same derate, and the flow repairs against it here
set_timing_derate -early 0.95
set_timing_derate -late 1.05
