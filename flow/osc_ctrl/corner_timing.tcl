# Timing of the routed osc_ctrl at one corner

# Load one corner's Liberty and the routed design
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)

# Read the constraints as after the clock tree
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)

# Refuse a run where the divided clocks are missing, which would leave most flops untimed
foreach name {clk clk_half clk_counter} {
  if {[llength [get_clocks -quiet $name]] != 1} {
    error "clock $name is not defined"
  }
}

# Derate cells and nets by 5 %, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Extract the routed wires with the platform's rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# Count cells and unrouted signal nets
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if {![[$inst getMaster] isFiller]} {
    incr cells
  }
}
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial]} continue
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terminals >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
set die [$block getDieArea]
set micron [$block getDbUnitsPerMicron]
puts [format "design cells %d die %.2f x %.2f um" $cells \
  [expr {double([$die dx]) / $micron}] [expr {double([$die dy]) / $micron}]]
puts "unrouted nets $unrouted"

# Report the worst paths, then the worst slacks
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
