# The clock gate's OR cell (u_cg.u_or, flow/reetia_seq_cg_or2.sv) stays as synthesised: no resizing, buffering
# or pin swapping by the repair steps. An instance marked so is skipped by global_connect, so its supply pins are
# joined to VDD and VSS here first, with the platform's rules for the standard cells.
set cg [get_cells -quiet u_cg.u_or]
if { [llength $cg] != 1 } {
  error "the clock gate's OR cell u_cg.u_or is not in the netlist"
}
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch $cg
