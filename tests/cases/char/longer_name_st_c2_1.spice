* netlist whose only subcircuit has a name that begins with st_c2_1
* ----------------------------------------------------------------------------
* longer_name_st_c2_1.spice      st_c2_10 only, no st_c2_1
* ----------------------------------------------------------------------------
.subckt st_c2_10 A B Y VDD VSS
Ra A VSS 1meg
Rb B VSS 1meg
Ry Y VSS 1k
Rvdd VDD VSS 1meg
.ends st_c2_10
