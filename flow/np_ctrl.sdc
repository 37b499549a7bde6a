# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# PORT BUDGETS
# Port delays count from the mean clock arrival at the registers once the tree
# is built, so a longer tree does not eat into the host's budget.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# host, after the rising edge
set host_inputs [get_ports {rst_n en pair[*] margin[*]}]
set_input_delay -max 5 {*}$outside $host_inputs
set_input_delay -min 1 {*}$outside $host_inputs

# host, after the falling edge
set_input_delay -max 5 -clock_fall {*}$outside [get_ports eval]
set_input_delay -min 1 -clock_fall {*}$outside [get_ports eval]

# The comparator resolves while clk is high and holds dout through the low
# phase. Allow it 40 ns from the rising edge, 10 ns before the falling edge.
set_input_delay -max 40 {*}$outside [get_ports dout]
set_input_delay -min 0 {*}$outside [get_ports dout]

# Outputs leave on the falling edge and are used from the next rising edge, so
# the analog side and the host keep 40 of the 50 ns.
set_output_delay -max 40 {*}$outside [all_outputs]
set_output_delay -min 0 {*}$outside [all_outputs]
