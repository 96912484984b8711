# Three-state pad slew

source [file join [file dirname [info script]] pads.tcl]

# Take the design from the environment
foreach name { KNAGE_LIBERTY KNAGE_NETLIST } {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}
set top top
if { [info exists ::env(KNAGE_TOP)] } {
  set top $::env(KNAGE_TOP)
}
set instance ua
if { [info exists ::env(KNAGE_INSTANCE)] } {
  set instance $::env(KNAGE_INSTANCE)
}

# Read and link the pad
read_liberty $::env(KNAGE_LIBERTY)
read_verilog $::env(KNAGE_NETLIST)
link_design $top

# Drive the inputs and load the pad
set_input_transition 0.5 [get_ports { c2p c2p_en }]
set_load 1.0 [get_ports pad]

# Report the c2p paths and the worst slews at the pad
proc report_pad_slew { instance arcs } {
  report_checks -unconstrained -from c2p -to pad -endpoint_path_count 2 -fields slew -digits 3
  set pin [get_pins $instance/pad]
  puts "pad slew, enable arcs $arcs: rise [get_property $pin slew_max_rise] fall [get_property $pin slew_max_fall]"
}

# Report with the enable arcs timed
puts "$instance with the enable arcs timed"
report_pad_slew $instance timed

# Report with the enable arcs disabled
puts "$instance with the enable arcs disabled"
disable_pad_enable_arcs $instance
report_pad_slew $instance disabled
