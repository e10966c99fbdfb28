* st_c2_1 netlist cut short inside its subcircuit
* ----------------------------------------------------------------------------
* garbled_st_c2_1.spice      no .ends, last device line cut off
* ----------------------------------------------------------------------------
.subckt st_c2_1 A B Y VDD VSS
X0 VSS Y x VSS sg13_lv_nmos w=0.3u l=0.4u
X1 VDD Y x VDD sg13_lv_pmos w=0.3u l=0.4u
X2 x B n1 VSS sg13_lv_nmos w=0.64u l=0.13u
X3 Y x VDD VDD sg13_l
