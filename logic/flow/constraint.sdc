# Band search constraints

# Clocks
create_clock -name clk -period 31.25 [get_ports clk]
create_clock -name fdiv -period 11 [get_ports fdiv]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports on clk
set inputs [get_ports {start measure target[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs
set_input_delay -clock clk -max 10 $inputs
set_input_delay -clock clk -min 1 $inputs
set_output_delay -clock clk -max 10 $outputs
set_output_delay -clock clk -min 0 $outputs

# Reset
# rst_n is asserted asynchronously and released through a synchronizer in each domain, so its own
# paths are false. The synchronized resets stay timed for recovery and removal.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Gray count crossing
# The count reaches the first synchronizer stage with no clock relation. Its bits must arrive within
# one fdiv period of each other, so the bus is bounded to 11 ns without clock latency and has no
# hold check. Synthesis merges the top Gray bit with the binary one, so every counter register
# is a start point.
set gray_start [get_cells {counter.*}]
set gray_end [get_pins {crossing.first*/D}]
set_max_delay 11 -ignore_clock_latency -from $gray_start -to $gray_end
set_false_path -hold -from $gray_start -to $gray_end

# Every other path between the clocks is false
set clk_ends [all_outputs]
foreach pin [all_registers -clock clk -data_pins] {
  if {![string match {crossing.first*} [get_full_name $pin]]} {
    lappend clk_ends $pin
  }
}
set_false_path -from [get_clocks fdiv] -to $clk_ends
set_false_path -from [get_clocks clk] -to [get_clocks fdiv]
