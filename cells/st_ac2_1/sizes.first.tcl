# ----------------------------------------------------------------------------
# sizes.first.tcl      st_ac2_1 first sizing, the sizing baseline
# ----------------------------------------------------------------------------

set wn_stack   0.64
set wp_a       0.64
set wn_out     0.64
set wp_out     0.96
set wn_keep    0.30
set wp_keep    0.30
set l_keep     0.40
