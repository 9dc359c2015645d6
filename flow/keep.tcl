# Per-copy buffers of rst_n and load, which buffer removal and repair must leave in place
set buffers [get_cells {*/rst_buffer */load_buffer}]
if { [llength $buffers] == 0 } {
  error "no per-copy buffers of rst_n and load in the netlist"
}
set_dont_touch $buffers
puts "kept buffers: [llength $buffers]"
