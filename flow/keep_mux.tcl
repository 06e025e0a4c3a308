# ---------------------------------------------------------------
# keep_mux.tcl: holds the mapped test mux as synthesised
# ---------------------------------------------------------------
set names {}
set handle [open $::env(MUX_CELLS_FILE)]
foreach line [split [read $handle] "\n"] {
  if { [string trim $line] ne "" } {
    lappend names [string trim $line]
  }
}
close $handle

set mux_cells [get_cells $names]
if { [llength $mux_cells] != [llength $names] } {
  error "keep_mux: [llength $names] mux cells listed, [llength $mux_cells] found"
}

# Cells, their outputs and the pins
# The engine registers' nets stay free, so that repair can still size the
# registers and buffer what else they drive.
# CLK_CORE stays free as well: the clock tree of the engine starts there.
set mux_nets [get_nets -of_objects [get_pins -of_objects $mux_cells -filter "direction == output"]]
set mux_nets [lsearch -all -inline -not -exact $mux_nets [get_nets CLK_CORE]]
set pin_nets [get_nets {TM CEN WEN A[*] D[*]}]
set_dont_touch $mux_cells
set_dont_touch $mux_nets
set_dont_touch $pin_nets
puts "keep_mux: [llength $mux_cells] cells, [llength $mux_nets] + [llength $pin_nets] nets held"
