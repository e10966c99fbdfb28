* st_sstfb_1      1-of-2 static single-track full buffer, schematic template
* Sizes in braces come from sizes.tcl; the build writes the filled copy to
* build/schematic/st_sstfb_1.spice.

.subckt st_sstfb_1 L0 L1 R0 R1 RN VDD VSS

* state nodes S0 S1, lowered by a token on L while B reports R empty
XN1  S0 L0 E   VSS sg13_lv_nmos w={wn_eval}u l=0.13u ng=1
XN2  S1 L1 E   VSS sg13_lv_nmos w={wn_eval}u l=0.13u ng=1
XN3  E  B  VSS VSS sg13_lv_nmos w={wn_foot}u l=0.13u ng=1
XP1  S0 B  VDD VDD sg13_lv_pmos w={wp_pre}u l=0.13u ng=1
XP2  S1 B  VDD VDD sg13_lv_pmos w={wp_pre}u l=0.13u ng=1
XP3  S0 A  VDD VDD sg13_lv_pmos w={wp_keep}u l={l_keep}u ng=1
XP4  S1 A  VDD VDD sg13_lv_pmos w={wp_keep}u l={l_keep}u ng=1

* state completion A = NAND(S0, S1)
XP5  A  S0 VDD VDD sg13_lv_pmos w={wp_scd}u l=0.13u ng=1
XP6  A  S1 VDD VDD sg13_lv_pmos w={wp_scd}u l=0.13u ng=1
XN4  A  S0 F   VSS sg13_lv_nmos w={wn_scd}u l=0.13u ng=1
XN5  F  S1 VSS VSS sg13_lv_nmos w={wn_scd}u l=0.13u ng=1

* right completion B = NOR(R0, R1)
XP7  G  R0 VDD VDD sg13_lv_pmos w={wp_rcd}u l=0.13u ng=1
XP8  B  R1 G   VDD sg13_lv_pmos w={wp_rcd}u l=0.13u ng=1
XN6  B  R0 VSS VSS sg13_lv_nmos w={wn_rcd}u l=0.13u ng=1
XN7  B  R1 VSS VSS sg13_lv_nmos w={wn_rcd}u l=0.13u ng=1

* sender on R0 R1: pulsed pull-up from S, hold-low through INV_HI
XP9  R0 S0 VDD VDD sg13_lv_pmos w={wp_drive}u l=0.13u ng=1
XP10 R1 S1 VDD VDD sg13_lv_pmos w={wp_drive}u l=0.13u ng=1
XN8  R0 S0 H0  VSS sg13_lv_nmos w={wn_hold}u l=0.13u ng=1
XN9  R1 S1 H1  VSS sg13_lv_nmos w={wn_hold}u l=0.13u ng=1
XN10 H0 K0 VSS VSS sg13_lv_nmos w={wn_hold}u l={l_hold}u ng=1
XN11 H1 K1 VSS VSS sg13_lv_nmos w={wn_hold}u l={l_hold}u ng=1
XP11 K0 R0 VDD VDD sg13_lv_pmos w={wp_hi}u l=0.13u ng=1
XP12 K1 R1 VDD VDD sg13_lv_pmos w={wp_hi}u l=0.13u ng=1
XN12 K0 R0 VSS VSS sg13_lv_nmos w={wn_hi}u l=0.13u ng=1
XN13 K1 R1 VSS VSS sg13_lv_nmos w={wn_hi}u l=0.13u ng=1

* receiver on L0 L1: pulsed pull-down from A, hold-high through INV_LO
XN14 L0 A  VSS VSS sg13_lv_nmos w={wn_drive}u l=0.13u ng=1
XN15 L1 A  VSS VSS sg13_lv_nmos w={wn_drive}u l=0.13u ng=1
XP13 L0 A  J0  VDD sg13_lv_pmos w={wp_hold}u l=0.13u ng=1
XP14 L1 A  J1  VDD sg13_lv_pmos w={wp_hold}u l=0.13u ng=1
XP15 J0 M0 VDD VDD sg13_lv_pmos w={wp_hold}u l={l_hold}u ng=1
XP16 J1 M1 VDD VDD sg13_lv_pmos w={wp_hold}u l={l_hold}u ng=1
XP17 M0 L0 VDD VDD sg13_lv_pmos w={wp_lo}u l=0.13u ng=1
XP18 M1 L1 VDD VDD sg13_lv_pmos w={wp_lo}u l=0.13u ng=1
XN16 M0 L0 VSS VSS sg13_lv_nmos w={wn_lo}u l=0.13u ng=1
XN17 M1 L1 VSS VSS sg13_lv_nmos w={wn_lo}u l=0.13u ng=1

* reset: RN low empties both channels and raises S0 S1
XP19 RST RN VDD VDD sg13_lv_pmos w={wp_rst_inv}u l=0.13u ng=1
XN18 RST RN VSS VSS sg13_lv_nmos w={wn_rst_inv}u l=0.13u ng=1
XP20 S0 RN VDD VDD sg13_lv_pmos w={wp_rst}u l=0.13u ng=1
XP21 S1 RN VDD VDD sg13_lv_pmos w={wp_rst}u l=0.13u ng=1
XN19 L0 RST VSS VSS sg13_lv_nmos w={wn_rst}u l=0.13u ng=1
XN20 L1 RST VSS VSS sg13_lv_nmos w={wn_rst}u l=0.13u ng=1
XN21 R0 RST VSS VSS sg13_lv_nmos w={wn_rst}u l=0.13u ng=1
XN22 R1 RST VSS VSS sg13_lv_nmos w={wn_rst}u l=0.13u ng=1

.ends st_sstfb_1
