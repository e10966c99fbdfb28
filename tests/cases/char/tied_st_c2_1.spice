* st_c2_1 netlist whose output is held at VSS
* ----------------------------------------------------------------------------
* tied_st_c2_1.spice      inputs load, output never switches
* ----------------------------------------------------------------------------
.subckt st_c2_1 A B Y VDD VSS
Ra   A   VSS 1meg
Rb   B   VSS 1meg
Ca   A   VSS 2f
Cb   B   VSS 2f
Rtie Y   VSS 1k
Rvdd VDD VSS 1meg
.ends st_c2_1
