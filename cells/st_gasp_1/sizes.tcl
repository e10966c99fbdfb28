# ----------------------------------------------------------------------------
# sizes.tcl      st_gasp_1 device sizes in microns
# ----------------------------------------------------------------------------

set wp_li       0.64
set wn_li       0.30
set wp_ri       0.30
set wn_ri       0.30
set wp_nand     0.40
set wn_nand     0.80
set wp_ab       0.64
set wn_ab       0.30
set wp_drive    1.00
set wn_drive    0.80
set wp_g        1.50
set wn_g        0.75
set wp_keep     0.15
set wn_keep     0.15
set l_keep      0.40
set wp_rst      0.30
