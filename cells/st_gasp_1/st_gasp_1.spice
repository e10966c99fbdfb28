* st_gasp_1      GasP stage with its self-resetting NAND, schematic template
* Sizes in braces come from sizes.tcl; the build writes the filled copy to
* build/schematic/st_gasp_1.spice.

.subckt st_gasp_1 L R G RN VDD VSS

* wire inverters: LB = not L, RB = not R, RBB = R delayed by two
XP1  LB  L   VDD VDD sg13_lv_pmos w={wp_li}u l=0.13u ng=1
XN1  LB  L   VSS VSS sg13_lv_nmos w={wn_li}u l=0.13u ng=1
XP2  RB  R   VDD VDD sg13_lv_pmos w={wp_ri}u l=0.13u ng=1
XN2  RB  R   VSS VSS sg13_lv_nmos w={wn_ri}u l=0.13u ng=1
XP3  RBB RB  VDD VDD sg13_lv_pmos w={wp_rbb}u l=0.13u ng=1
XN3  RBB RB  VSS VSS sg13_lv_nmos w={wn_rbb}u l=0.13u ng=1

* self-resetting NAND A = NAND(LB, RBB, RN), low while a token on L meets an
* empty R; RN low holds it idle. R enters through two inverters, so the
* restore of L (A, L, LB) ends the pulse before the drive of R can.
XP4  A  LB  VDD VDD sg13_lv_pmos w={wp_nand}u l=0.13u ng=1
XP5  A  RBB VDD VDD sg13_lv_pmos w={wp_nand}u l=0.13u ng=1
XP6  A  RN  VDD VDD sg13_lv_pmos w={wp_nand}u l=0.13u ng=1
XN4  A  LB  N1  VSS sg13_lv_nmos w={wn_nand}u l=0.13u ng=1
XN5  N1 RBB N2  VSS sg13_lv_nmos w={wn_nand}u l=0.13u ng=1
XN6  N2 RN  VSS VSS sg13_lv_nmos w={wn_nand}u l=0.13u ng=1

* drivers: A low restores L high, AB high drives R low
XP7  AB A   VDD VDD sg13_lv_pmos w={wp_ab}u l=0.13u ng=1
XN7  AB A   VSS VSS sg13_lv_nmos w={wn_ab}u l=0.13u ng=1
XP8  L  A   VDD VDD sg13_lv_pmos w={wp_drive}u l=0.13u ng=1
XN8  R  AB  VSS VSS sg13_lv_nmos w={wn_drive}u l=0.13u ng=1

* latch enable G = AB buffered, a high pulse for a column of latches
XP9  GB AB  VDD VDD sg13_lv_pmos w={wp_gb}u l=0.13u ng=1
XN9  GB AB  VSS VSS sg13_lv_nmos w={wn_gb}u l=0.13u ng=1
XP10 G  GB  VDD VDD sg13_lv_pmos w={wp_g}u l=0.13u ng=1
XN10 G  GB  VSS VSS sg13_lv_nmos w={wn_g}u l=0.13u ng=1

* keepers of the side that drove last: L high after the restore, R low
* after the drive
XP11 L  LB  VDD VDD sg13_lv_pmos w={wp_keep}u l={l_keep}u ng=1
XN11 R  RB  VSS VSS sg13_lv_nmos w={wn_keep}u l={l_keep}u ng=1

* reset: RN low empties L and R
XP12 L  RN  VDD VDD sg13_lv_pmos w={wp_rst}u l=0.13u ng=1
XP13 R  RN  VDD VDD sg13_lv_pmos w={wp_rst}u l=0.13u ng=1

.ends st_gasp_1
