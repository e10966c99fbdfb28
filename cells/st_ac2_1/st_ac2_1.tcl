# ----------------------------------------------------------------------------
# st_ac2_1.tcl      asymmetric C-element layout generator
# ----------------------------------------------------------------------------
# P gates the NMOS stack only, and the PMOS diffusion runs under its column
# from the A device straight to X, so P gates only the rise of Y.

celement::draw st_ac2_1 $wp_a -
slice::pin A 1 4 input -1
slice::pin P 2 5 input 1
slice::pin Y 5 5 output 1
slice::rails_ports
