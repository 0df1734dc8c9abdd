set clk_period 2000.0
set half [expr {$clk_period / 2}]

# pixel clock
create_clock -name clk -period $clk_period [get_ports clk]

# The delay cell's taps arrive 30 to 60 ns (clk_d1) and 60 to 120 ns (clk_d2) after clk. The
# earliest edges are the 30 ns step of every corner, the latest the slow corner's 55 and 110 ns
# with some margin. The offset waveforms keep each tap's capturing edge the one after clk's.
create_clock -name clk_d1 -period $clk_period -waveform [list 30.0 [expr {$half + 30.0}]] [get_ports clk_d1]
set_clock_latency -source -early 0.0 [get_clocks clk_d1]
set_clock_latency -source -late 30.0 [get_clocks clk_d1]
create_clock -name clk_d2 -period $clk_period -waveform [list 60.0 [expr {$half + 60.0}]] [get_ports clk_d2]
set_clock_latency -source -early 0.0 [get_clocks clk_d2]
set_clock_latency -source -late 60.0 [get_clocks clk_d2]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% derate on cells and wires
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports {clk_d1 clk_d2}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {cmp_high cmp_low}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n gain[*] test frame_start exposure[*]}]
set_load 0.010 [all_outputs]

# The comparators' set-reset latches move only on a decision, at most one 30 ns guard after the
# strobe rises, and hold through the reset phase. Counted from the falling edge before, they
# change between half a period and half a period plus the guard.
set_input_delay -clock clk -clock_fall -max [expr {$half + 30.0}] [get_ports {cmp_high cmp_low}]
set_input_delay -clock clk -clock_fall -min $half [get_ports {cmp_high cmp_low}]

# rst_n may move at any time. Its release passes a two-stage synchroniser on the fall of clk_d2,
# whose output resets every other register and is timed as an internal recovery path, so the pin
# itself carries no timing.
set_false_path -from [get_ports rst_n]

# frame_start and exposure come from logic on clk and move 100 to 500 ns after its rising edge
set_input_delay -clock clk -max 500.0 [get_ports {frame_start exposure[*]}]
set_input_delay -clock clk -min 100.0 [get_ports {frame_start exposure[*]}]

# gain and test change only between frames and reach no register, so they carry no delay. The
# outputs drive level shifters, whose edge gaps are judged on the whole circuit in ngspice.
