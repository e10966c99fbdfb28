* st_ac2_1      asymmetric C-element with staticizer, schematic template
* Sizes in braces come from sizes.tcl; the build writes the filled copy to
* build/schematic/st_ac2_1.spice. P gates only the pull-down of X, so P
* gates only the rise of Y, and A low alone makes Y fall.

.subckt st_ac2_1 A P Y VDD VSS

* pull-up by A alone, pull-down by A and P in series
XP1 X  A VDD VDD sg13_lv_pmos w={wp_a}u l=0.13u ng=1
XN2 X  P n1  VSS sg13_lv_nmos w={wn_stack}u l=0.13u ng=1
XN1 n1 A VSS VSS sg13_lv_nmos w={wn_stack}u l=0.13u ng=1

* output inverter
XP3 Y X VDD VDD sg13_lv_pmos w={wp_out}u l=0.13u ng=1
XN3 Y X VSS VSS sg13_lv_nmos w={wn_out}u l=0.13u ng=1

* staticizer, a weak inverter from Y back to X
XP4 X Y VDD VDD sg13_lv_pmos w={wp_keep}u l={l_keep}u ng=1
XN4 X Y VSS VSS sg13_lv_nmos w={wn_keep}u l={l_keep}u ng=1

.ends st_ac2_1
