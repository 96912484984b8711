# Pad timing procs

# Disable the c2p_en arcs of a three-state pad whose enable is static
#
# OpenSTA takes the worst slew of all arcs into a pin, so the disable arc's 0 to Z and 1 to Z
# transitions would reach every path through the pad. set_case_analysis on c2p_en does not remove them.
proc disable_pad_enable_arcs { instance } {
  set cells [get_cells -quiet $instance]
  if { [llength $cells] != 1 } {
    error "pad instance $instance not found"
  }
  if { [llength [get_pins -quiet $instance/c2p_en]] != 1 } {
    error "pad instance $instance has no c2p_en pin"
  }
  set_disable_timing -from c2p_en -to pad $cells
}
