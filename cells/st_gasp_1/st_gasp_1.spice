* st_gasp_1      GasP stage with its self-resetting NAND, schematic template
* Sizes in braces come from sizes.tcl; the build writes the filled copy to
* build/schematic/st_gasp_1.spice.

.subckt st_gasp_1 L R G RN VDD VSS

* wire inverters: LB = not L, RB = not R
XP1  LB L   VDD VDD sg13_lv_pmos w={wp_li}u l=0.13u ng=1
XN1  LB L   VSS VSS sg13_lv_nmos w={wn_li}u l=0.13u ng=1
XP2  RB R   VDD VDD sg13_lv_pmos w={wp_ri}u l=0.13u ng=1
XN2  RB R   VSS VSS sg13_lv_nmos w={wn_ri}u l=0.13u ng=1

* self-resetting NAND A = NAND(LB, R, RN), low while a token on L meets an
* empty R; RN low holds it idle
XP3  A  LB  VDD VDD sg13_lv_pmos w={wp_nand}u l=0.13u ng=1
XP4  A  R   VDD VDD sg13_lv_pmos w={wp_nand}u l=0.13u ng=1
XP5  A  RN  VDD VDD sg13_lv_pmos w={wp_nand}u l=0.13u ng=1
XN3  A  LB  N1  VSS sg13_lv_nmos w={wn_nand}u l=0.13u ng=1
XN4  N1 R   N2  VSS sg13_lv_nmos w={wn_nand}u l=0.13u ng=1
XN5  N2 RN  VSS VSS sg13_lv_nmos w={wn_nand}u l=0.13u ng=1

* drivers: A low restores L high, AB high drives R low
XP6  AB A   VDD VDD sg13_lv_pmos w={wp_ab}u l=0.13u ng=1
XN6  AB A   VSS VSS sg13_lv_nmos w={wn_ab}u l=0.13u ng=1
XP7  L  A   VDD VDD sg13_lv_pmos w={wp_drive}u l=0.13u ng=1
XN7  R  AB  VSS VSS sg13_lv_nmos w={wn_drive}u l=0.13u ng=1

* latch enable G = not A, a high pulse for a column of latches
XP8  G  A   VDD VDD sg13_lv_pmos w={wp_g}u l=0.13u ng=1
XN8  G  A   VSS VSS sg13_lv_nmos w={wn_g}u l=0.13u ng=1

* keepers of the side that drove last: L high after the restore, R low
* after the drive
XP9  L  LB  VDD VDD sg13_lv_pmos w={wp_keep}u l={l_keep}u ng=1
XN9  R  RB  VSS VSS sg13_lv_nmos w={wn_keep}u l={l_keep}u ng=1

* reset: RN low empties L and R
XP10 L  RN  VDD VDD sg13_lv_pmos w={wp_rst}u l=0.13u ng=1
XP11 R  RN  VDD VDD sg13_lv_pmos w={wp_rst}u l=0.13u ng=1

.ends st_gasp_1
