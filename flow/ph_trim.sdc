# ph_trim constraints

# Sample clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate by 5 %, late and early. Without -cell_delay or -net_delay OpenSTA
# applies it to cells and nets alike, and the flow's write_sdc keeps it in
# the SDC of every later stage.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Port groups
set comparator [get_ports cmp_q]
set reset [get_ports rst_n]
set switches [get_ports {cal th trim[*]}]
set status [get_ports done]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {clk cmp_q rst_n}]
set_load 0.1 [get_ports cal]
set_load 0.02 [get_ports {th trim[*] done}]

# Limit fanout here, because the kit's Liberty sets no limit for the flow to check.
set_max_fanout 10 [current_design]

# The comparator latch decides after its strobe and holds its output until the
# next strobe, so cmp_q is given only the last 40 ns of the period.
set_input_delay -clock clk -max 60 $comparator
set_input_delay -clock clk -min 2 $comparator

# Reset release
set_input_delay -clock clk -max 50 $reset
set_input_delay -clock clk -min 2 $reset

# The switches and the trim DAC settle in the rest of the period.
set_output_delay -clock clk -max 40 [concat $switches $status]
set_output_delay -clock clk -min 0 [concat $switches $status]
