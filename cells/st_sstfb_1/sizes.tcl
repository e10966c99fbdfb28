# ----------------------------------------------------------------------------
# sizes.tcl      st_sstfb_1 device sizes in microns
# ----------------------------------------------------------------------------

set wn_eval     0.64
set wn_foot     0.64
set wp_pre      0.85
set wp_keep     0.15
set l_keep      0.40
set wp_scd      0.65
set wn_scd      0.85
set wp_rcd      0.60
set wn_rcd      0.40
set wp_drive    1.05
set wn_hold     0.50
set l_hold      0.40
set wp_hi       0.50
set wn_hi       0.15
set wn_drive    0.95
set wp_hold     0.45
set wp_lo       0.15
set wn_lo       0.50
set wp_rst_inv  0.30
set wn_rst_inv  0.15
set wp_rst      0.30
set wn_rst      0.30
