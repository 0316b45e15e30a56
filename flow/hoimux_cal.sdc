# hoimux_cal constraints

# Define the calibration clock
create_clock -name cal_clk -period 1.6 [get_ports clk]
set_input_transition 0.05 [get_ports clk]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs from a small inverter
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {cmp rst_n}]

# Load the trim DAC switches
set_load 0.010 [get_ports {trim[*] done}]

# Budget the ports from the clk port itself
# The comparator and the trim DAC run on the bench clock ahead of this block's clock tree, so these
# delays count from the clk port and the tree latency is charged to them.
set_input_delay -clock cal_clk -clock_fall -max 0.6 [get_ports cmp]
set_input_delay -clock cal_clk -clock_fall -min 0.3 [get_ports cmp]
set_output_delay -clock cal_clk -max 1.45 [get_ports {trim[*] done}]
set_output_delay -clock cal_clk -min 0.0 [get_ports {trim[*] done}]

# The bench reset is asynchronous and its release reaches the search only through release_sync,
# so no path from rst_n is timed.
set_false_path -from [get_ports rst_n]
