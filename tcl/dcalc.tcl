# Pad arc delay calculation

# Take the inputs from the file named in the environment
if { ![info exists ::env(KNAGE_DCALC_INPUTS)] } {
  error "KNAGE_DCALC_INPUTS is not set"
}
set inputs $::env(KNAGE_DCALC_INPUTS)
source $inputs
foreach name { liberty netlist top requests } {
  if { ![info exists $name] } {
    error "$inputs sets no $name"
  }
}
if { [llength $requests] == 0 } {
  error "$inputs holds no requests"
}

# Read and link the pads
read_liberty $liberty
set_cmd_units -time ns -capacitance pF -resistance ohm
read_verilog $netlist
link_design $top

# Drive and load each pad
foreach request $requests {
  if { [llength $request] != 7 } {
    error "$inputs: request {$request} does not have 7 fields"
  }
  lassign $request index instance input output transition kind value
  set_input_transition $transition [get_ports $input]
  if { $kind == "load" } {
    set_load $value [get_ports $output]
  } elseif { $kind == "spef" } {
    read_spef $value
  } else {
    error "$inputs: request $index has load kind $kind, not load or spef"
  }
}

# Report the c2p to pad arcs
foreach request $requests {
  lassign $request index instance
  puts "dcalc request $index"
  report_dcalc -from $instance/c2p -to $instance/pad -digits 6
}
puts "dcalc done"
