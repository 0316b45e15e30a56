# Keep the buffer that isolates the search's loads from cmp

set buffer [get_cells cmp_buffer]
if {[llength $buffer] != 1} { error "no cell cmp_buffer in the netlist" }
set_dont_touch $buffer
