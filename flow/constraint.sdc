# CLOCK
create_clock -name clk -period 5.0 [get_ports clk]   ;# system clock, 200 MHz
set_clock_uncertainty -setup 0.10 [get_clocks clk]   ;# jitter of the system clock
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]   ;# 20 fF, the wire into the macro and one gate input

# DATA LINES
# dl is held by the read path's output latch. It settles at most 3.0 ns after the rising edge
# that starts the read (the access limit), and 1 ns more is kept for the wire, so it arrives
# 1 ns before the rising edge that samples it. The fastest read changes it 1.24 ns after a
# rising edge (ff), so 1.0 ns is the earliest change.
set_input_delay -clock clk -max 4.0 [get_ports {dl[*]}]
set_input_delay -clock clk -min 1.0 [get_ports {dl[*]}]

# SYSTEM INPUTS
# cal_start and the release of rst_n come from system registers on the rising edge. They get
# half of the high phase, which leaves 1.25 ns to the falling edge that samples cal_start.
set_input_delay -clock clk -max 1.25 [get_ports {cal_start rst_n}]
set_input_delay -clock clk -min 0.2 [get_ports {cal_start rst_n}]

# OUTPUTS
# Every output changes on the falling edge and is taken in the next high phase. It must settle
# 1.0 ns before the rising edge (trimsel, the row decoder and their wires), which leaves the
# controller 1.5 ns of the low phase.
set_output_delay -clock clk -max 1.0 [all_outputs]

# The macro samples through the whole high phase, so no output may move before the falling edge.
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [all_outputs]
