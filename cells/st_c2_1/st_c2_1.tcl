# ----------------------------------------------------------------------------
# st_c2_1.tcl      two-input C-element layout generator
# ----------------------------------------------------------------------------
# Both inputs gate both stacks, so Y follows A and B when they agree.

celement::draw st_c2_1 $wp_stack $wp_stack
slice::pin A 1 4 input -1
slice::pin B 2 5 input 1
slice::pin Y 5 5 output 1
slice::rails_ports
