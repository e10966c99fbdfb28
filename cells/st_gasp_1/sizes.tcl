# ----------------------------------------------------------------------------
# sizes.tcl      st_gasp_1 device sizes in microns
# ----------------------------------------------------------------------------

set wp_li       0.64
set wn_li       0.30
set wp_ri       0.30
set wn_ri       0.50
set wp_rbb      0.60
set wn_rbb      0.30
set wp_nand     0.30
set wn_nand     0.90
set wp_ab       0.95
set wn_ab       0.50
set wp_drive    1.50
set wn_drive    0.95
set wp_gb       0.90
set wn_gb       0.60
set wp_g        1.90
set wn_g        0.95
set wp_keep     0.30
set wn_keep     0.30
set l_keep      0.40
set wp_rst      0.30
