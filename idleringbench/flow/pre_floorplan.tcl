# Sourced by ORFS before floorplan (PRE_FLOORPLAN_TCL).
# Power first: the PDN's global_connect skips dont_touch instances, so our cells' supply pins are
# tied to the platform's nets (VDD/VSS, as in platforms/sky130hd/pdn.tcl) before they are protected.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
# Our cells stay as drawn: no resizing, buffering inside or removal (IRB_CUSTOM_CELLS from config.mk).
foreach master $::env(IRB_CUSTOM_CELLS) {
  foreach inst [get_cells -quiet -filter "ref_name == $master" *] {
    set_dont_touch $inst
  }
}
# The clock buffer of the ring keeps its name and pin: the SDC defines the clock on it.
foreach inst [get_cells -quiet $::env(IRB_DONT_TOUCH_INSTS)] {
  set_dont_touch $inst
}
