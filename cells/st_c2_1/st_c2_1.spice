* st_c2_1      two-input C-element with staticizer, schematic template
* Sizes in braces come from sizes.tcl; the build writes the filled copy to
* build/schematic/st_c2_1.spice.

.subckt st_c2_1 A B Y VDD VSS

* pull-up and pull-down stacks on the state node X
XP1 p1 A VDD VDD sg13_lv_pmos w={wp_stack}u l=0.13u ng=1
XP2 X  B p1  VDD sg13_lv_pmos w={wp_stack}u l=0.13u ng=1
XN2 X  B n1  VSS sg13_lv_nmos w={wn_stack}u l=0.13u ng=1
XN1 n1 A VSS VSS sg13_lv_nmos w={wn_stack}u l=0.13u ng=1

* output inverter
XP3 Y X VDD VDD sg13_lv_pmos w={wp_out}u l=0.13u ng=1
XN3 Y X VSS VSS sg13_lv_nmos w={wn_out}u l=0.13u ng=1

* staticizer, a weak inverter from Y back to X
XP4 X Y VDD VDD sg13_lv_pmos w={wp_keep}u l={l_keep}u ng=1
XN4 X Y VSS VSS sg13_lv_nmos w={wn_keep}u l={l_keep}u ng=1

.ends st_c2_1
