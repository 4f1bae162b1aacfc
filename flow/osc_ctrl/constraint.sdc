# osc_ctrl timing constraints

current_design osc_ctrl

# Oscillator clock at its highest frequency
create_clock -name clk -period 0.87 [get_ports clk]

# Divided and gated clocks
# The flow's synthesis hook puts half_buffer in front of the clock pins on half, and half_inverted_buffer in front of
# those on its inverse, so the first read of this file, before the hook, defines only clk. The gated clock gets its
# own combinational clock because OpenSTA would otherwise carry the late latency of the ready register through the
# gate.
if {[llength [get_cells -quiet half_buffer]]} {
  create_generated_clock -name clk_half -source [get_ports clk] -divide_by 2 [get_pins half_buffer/X]
  create_generated_clock -name clk_counter -combinational -source [get_pins counter_gate/CLK] \
    -master_clock clk_half [get_pins counter_gate/GCLK]

  # ready goes to slow control logic; leave it 0.35 ns (a fifth) of the counter clock's period outside
  set_output_delay 0.35 -clock clk_counter [get_ports ready]
}
if {[llength [get_cells -quiet half_inverted_buffer]]} {
  create_generated_clock -name clk_half_inverted -source [get_ports clk] -divide_by 2 -invert \
    [get_pins half_inverted_buffer/X]
}

# Propagated clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drive the inputs from a small buffer and load ready with one cell input (sg13g2_buf_1 A, 2.3 fF)
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk en pd}]
set_load 0.0023 [get_ports ready]

# en and pd clear every flop at once and are released while clk is parked low, so no clock launches them. Bound the
# spread of the clear to one clk period and drop the hold check.
set_max_delay 0.87 -ignore_clock_latency -from [get_ports {en pd}]
set_false_path -hold -from [get_ports {en pd}]
