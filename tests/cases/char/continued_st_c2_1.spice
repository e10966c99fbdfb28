* st_c2_1 netlist whose port list runs over a continuation line
* ----------------------------------------------------------------------------
* continued_st_c2_1.spice      ports split by +, a longer name first
* ----------------------------------------------------------------------------
.subckt st_c2_10 Q VDD VSS
Rq Q VSS 1k
.ends st_c2_10
.SUBCKT st_c2_1 A B
+ Y VDD VSS
Ra A VSS 1meg
Rb B VSS 1meg
Ry Y VSS 1k
Rvdd VDD VSS 1meg
.ends st_c2_1
