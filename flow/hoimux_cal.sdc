# hoimux_cal constraints

# Define the calibration clock
create_clock -name cal_clk -period 1.6 [get_ports clk]
set_input_transition 0.05 [get_ports clk]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the reset from a small inverter
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports rst_n]

# Take cmp with the slew of the comparator's output stage
# cmp drives the selects at the pins and one buffer for the search, and the comparator's testbench
# loads it with the routed input load that the flow reports.
set_input_transition 0.30 [get_ports cmp]

# Load the trim DAC switches
set_load 0.010 [get_ports {trim[*] done}]

# Budget the ports from the falling edge at the clk port
# The comparator fires on the falling edge of the bench clock, ahead of this block's clock tree,
# so these delays count from the clk port and the tree latency is charged to them. cmp crosses
# vdd/2 with the slow corner's decision time for half a trim step at the latest and with the fast
# corner's decision time for a large input at the earliest (decision testbench). The code must
# reach the pins 1.25 ns after the edge, which leaves the detector's filter the settling time that
# the search needs plus 0.1 ns.
set_input_delay -clock cal_clk -clock_fall -max 0.67 [get_ports cmp]
set_input_delay -clock cal_clk -clock_fall -min 0.21 [get_ports cmp]
set_output_delay -clock cal_clk -clock_fall -max 0.35 [get_ports {trim[*] done}]
set_output_delay -clock cal_clk -clock_fall -min 0.0 [get_ports {trim[*] done}]

# Give the sums two periods
# Each bank of up and down, with its steps, is loaded on every other edge and its sums are taken
# only on the edge after next, because the select at the registers' inputs chooses the other bank
# on the edge in between.
set banks [get_cells -hierarchical -regexp {search\.(base|offset)\[.*}]
set_multicycle_path -setup 2 -from $banks
set_multicycle_path -hold 1 -from $banks

# The bench reset is asynchronous and its release reaches the search only through release_sync,
# so no path from rst_n is timed.
set_false_path -from [get_ports rst_n]
