# Buffers of the divided clock

# The tree builder crashes on a generated clock at a divider's own output. Each polarity of the divided clock
# therefore gets its own buffer in front of its clock pins, leaving the divider's feedback alone, and the SDC
# defines the divided clocks on these buffers.
proc buffer_clock_pins {net skip buffer_name net_name} {
  set loads {}
  foreach pin [get_pins -of_objects $net] {
    if {[get_property $pin direction] ne "input"} continue
    if {[get_full_name [get_cells -of_objects $pin]] in $skip} continue
    lappend loads $pin
  }
  if {[llength $loads] == 0} {
    return 0
  }
  set buffer [insert_buffer -buffer_cell sg13g2_buf_1 -net $net -load_pins $loads \
    -buffer_name $buffer_name -net_name $net_name]

  # Give the buffer and its net their plain names, which insert_buffer numbers
  set buffer [sta::sta_to_db_inst $buffer]
  $buffer rename $buffer_name
  [[$buffer findITerm X] getNet] rename $net_name
  return [llength $loads]
}

# Find the divider flop and the gate in its feedback
set half [get_nets half]
set divider {}
foreach pin [get_pins -of_objects $half] {
  if {[get_property $pin direction] eq "output"} {
    set divider [get_cells -of_objects $pin]
  }
}
if {$divider eq ""} {
  error "net half has no driver"
}
set feedback_net [get_nets -of_objects [get_pins [get_full_name $divider]/D]]
set feedback {}
foreach pin [get_pins -of_objects $feedback_net] {
  if {[get_property $pin direction] eq "output"} {
    lappend feedback [get_full_name [get_cells -of_objects $pin]]
  }
}
if {[llength $feedback] != 1} {
  error "expected one gate in the divider's feedback, found [llength $feedback]"
}

# Buffer the loads of half and of its inverse, apart from the feedback itself
set moved [buffer_clock_pins $half $feedback half_buffer half_clock]
incr moved [buffer_clock_pins $feedback_net [list [get_full_name $divider]] \
  half_inverted_buffer half_inverted_clock]
puts "buffered $moved clock pins of the divider"

# Read the constraints again now that the pins exist
source $::env(OSC_CTRL_SDC)
