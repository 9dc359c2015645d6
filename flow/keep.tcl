# Per-copy reset filters and input buffers, which buffer removal and repair must leave in place
set filters [get_cells {*/reset_filter/*}]
set buffers [get_cells {*/load_buffer */code_buffer*}]
if { [llength $filters] == 0 } {
  error "no reset filter cells in the netlist"
}
set_dont_touch $filters
if { [llength $buffers] > 0 } {
  set_dont_touch $buffers
}
puts "kept filter cells: [llength $filters]"
puts "kept buffers: [llength $buffers]"
