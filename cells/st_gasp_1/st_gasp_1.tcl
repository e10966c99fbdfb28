# ----------------------------------------------------------------------------
# st_gasp_1.tcl      GasP stage layout generator
# ----------------------------------------------------------------------------
# Stick diagram, left to right, N row over P row. [X] is a gate on net X,
# [X*] a long one, = is diffusion running on under a column, and [N/P] a
# gate column whose poly is cut between its N part and its P part.
#   L inverter, L keeper, L drivers and L reset
#     N  LB [L] VSS
#     P  LB [L] VDD [LB*] L [A] VDD [A] L [RN]
#   NAND, A = NAND(LB, RBB, RN), then the space for the A strap
#     N  VSS [RN] =  [RBB] =   [LB] A
#     P  VDD [RN] A  [RBB] VDD [LB] A
#   R driver, R reset, R keeper and R inverters
#     N  VSS [AB/RN] R [RB*] VSS [R] RB   VSS [RB] RBB
#     P  VDD [AB/RN] R       VDD [R] RB   VDD [RB] RBB
#   AB inverter and G buffer
#     N  AB [A] VSS [AB] GB   VSS [GB] G [GB] VSS
#     P  AB [A] VDD [AB] GB   VDD [GB] G [GB] VDD
#
# Nets between blocks:
#   A    The NAND's N and P drains meet on a Metal1 strap in the space
#        after the NAND. Metal2 at the height of Metal1 track 6 takes A back
#        to the L drivers, and Metal2 at y = 2.05 on to the AB inverter.
#   LB   Metal2 at track 3 from the L inverter to the NAND
#   RBB  Metal2 at track 2, over the NMOS row, from the R inverters to the
#        NAND
#   AB   Metal2 at track 3 from the AB inverter back to the R driver
#   RN   Metal1 on track 5 from the L reset over the NAND, then a poly strap
#        under the A strap to the R reset
#
# Metal1 rows in the gap:
#   t0  (track 3)  vias of LB and AB
#   t1  (track 4)  L from its inverter gate to both L contacts, the LB, RBB,
#                  RB, AB and GB gates, and the via of the A strap
#   t2  (track 5)  RN, and the A gates of the L drivers and the AB inverter
#   t3  (track 6)  LB to the L keeper gate, A from the NAND's PMOS to the A
#                  strap, R to its inverter gate, G to its pin
#
# L is pinned on track 7 over its first contact, near the left edge, and R
# on track 6 at the right end of its row, so that R of one stage and L of the
# next lie under 7 um apart. RN is pinned on its own row over the NAND.
#
# XP8 and XP10 are drawn as two fingers of half width, because PMOS of 1.5
# and 1.9 um do not fit the band, and XN10 as two fingers under those of
# XP10. LVS merges the fingers back into the schematic's one device.

namespace eval gasp {
    variable half 0.065   ;# half a 0.13 poly strap
    namespace import ::slice::contact ::slice::gate
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------



# horizontal poly strap at height y between x1 and x2
proc gasp::poly {x1 x2 y} {
    variable half
    slice::rect poly [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# Poly strap as high as a contact pad, for a contact that sits between two
# gates, so that no notch is left between the pad and either gate.
proc gasp::pad_strap {x1 x2 y} {
    variable half
    slice::rect poly [expr {min($x1, $x2) - $half}] [expr {$y - 0.15}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + 0.15}]
}





# Metal2 track nearest x within lo and hi, as its index
proc gasp::track {x lo hi what} {
    set pitch $::plan::m2_pitch
    set best ""
    for {set i [expr {int(floor($lo / $pitch))}]} {$i * $pitch <= $hi + 1e-9} {incr i} {
        set at [expr {$i * $pitch}]
        if {$at < $lo - 1e-9} continue
        if {$best eq "" || abs($at - $x) < abs($best * $pitch - $x)} {
            set best $i
        }
    }
    if {$best eq ""} {
        error "gasp: no Metal2 track for $what between $lo and $hi"
    }
    return $best
}

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

proc gasp::columns {} {
    global wn_li wp_li wp_keep wn_keep l_keep wp_drive wp_rst wn_nand wp_nand
    global wn_drive wn_ri wp_ri wn_rbb wp_rbb wn_ab wp_ab wn_gb wp_gb wn_g wp_g
    set finger [expr {$wp_drive / 2.0}]
    set wn_half [expr {$wn_g / 2.0}]
    set wp_half [expr {$wp_g / 2.0}]

    # the space after the NAND holds the A strap and the RN poly contact
    return [list \
        [contact LB LB name lb] \
        [gate 0.13 $wn_li $wp_li name gl] \
        [contact VSS VDD name v0] \
        [gate $l_keep "" $wp_keep name gk pc t3] \
        [contact "" L name l1] \
        [gate 0.13 "" $finger name ga1 pc t2] \
        [contact "" VDD name va] \
        [gate 0.13 "" $finger name ga2 pc t2] \
        [contact "" L name l2] \
        [gate 0.13 "" $wp_rst name gr1 pc t2] \
        [contact VSS VDD name vr] \
        [gate 0.13 $wn_nand $wp_nand name gr2] \
        [contact - A name a1] \
        [gate 0.13 $wn_nand $wp_nand name gbb] \
        [contact - VDD name n1] \
        [gate 0.13 $wn_nand $wp_nand name glb] \
        [contact A A name a2] \
        [contact VSS VDD name vs after 0.86] \
        [gate 0.13 $wn_drive $wp_rst name gs] \
        [contact R R name r] \
        [gate $l_keep $wn_keep "" name gkr pc t1] \
        [contact VSS VDD name v1] \
        [gate 0.13 $wn_ri $wp_ri name gri] \
        [contact RB RB name rb] \
        [contact VSS VDD name v2] \
        [gate 0.13 $wn_rbb $wp_rbb name grb] \
        [contact RBB RBB name rbb] \
        [contact AB AB name ab] \
        [gate 0.13 $wn_ab $wp_ab name ga] \
        [contact VSS VDD name v3] \
        [gate 0.13 $wn_gb $wp_gb name gab after 0.335] \
        [contact GB GB name gb] \
        [contact VSS VDD name v4] \
        [gate 0.13 $wn_half $wp_half name gg1] \
        [contact G G name g] \
        [gate 0.13 $wn_half $wp_half name gg2] \
        [contact VSS VDD name v5]]
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

slice::four_rows

set columns [gasp::columns]
set laid [slice::lay st_gasp_1 $columns]
array set at [dict get $laid at]
set n [dict get $laid n]
set p [dict get $laid p]

set t0    $slice::t0
set t1    $slice::t1
set t2    $slice::t2
set t3    $slice::t3
set k2    [plan::m1_track 2]
set k7    [plan::m1_track 7]
set pitch $::plan::m2_pitch
set half  $gasp::half

# ----------------------------------------------------------------------------
# L inverter, L keeper, L drivers and L reset
# ----------------------------------------------------------------------------

# L from its inverter gate to both L contacts
set x_gl [expr {$at(gl) + 0.09}]
slice::gate_pcont $at(gl) $x_gl $t1
slice::hwire $x_gl $at(l2) $t1
slice::drop $p L $at(l1) $t1
slice::drop $p L $at(l2) $t1

# LB to the keeper gate, and down to its Metal2
slice::link $n $p LB $at(lb)
slice::pcont $at(gk) $t3
slice::hwire $at(lb) $at(gk) $t3
slice::via1 $at(lb) $t0

# A on the driver gates. The via sits 0.05 um right of the contact to
# leave room for the L pin's stub.
gasp::pad_strap $at(ga1) $at(ga2) $t2
slice::pcont $at(va) $t2
slice::vwire $at(va) $t2 $t3
set x_a_via [expr {$at(va) + 0.05}]
slice::via1 $x_a_via $t3

# RN on the reset gates
gasp::pad_strap $at(gr1) $at(gr2) $t2
slice::pcont $at(vr) $t2

# ----------------------------------------------------------------------------
# NAND
# ----------------------------------------------------------------------------

# A from the PMOS drains to the A strap after the NAND, which joins the NMOS
# drain on the tracks over the bands
set x_rn [expr {$at(a2) + 0.18}]
set x_a [expr {$x_rn + 0.34}]

# A's Metal2 to the AB inverter runs as high over AB's as the R pin's stub
# allows, because A and AB switch at once and their coupling slows both.
set y_a 2.05
slice::via1 $at(a1) $t3
slice::drop $p A $at(a1) $t3
slice::hwire $at(a1) $x_a $t3
slice::vwire $x_a $k2 $k7
slice::hwire $at(a2) $x_a $k2
slice::hwire $at(a2) $x_a $k7
slice::via1 $x_a $t1

# LB up from its Metal2 to the LB gate
slice::via1 $at(glb) $t0
slice::vwire $at(glb) $t0 $t1
slice::pcont $at(glb) $t1

# RBB up from its Metal2 over the NMOS row to the RBB gate
slice::via1 $at(gbb) $k2
slice::vwire $at(gbb) $k2 $t1
slice::pcont $at(gbb) $t1

# RN from the reset gates over the NAND to a poly contact in the space,
# where a poly strap passes under the A strap to the R reset gate
slice::hwire $at(vr) $x_rn $t2
slice::pcont $x_rn $t2
gasp::poly $x_rn $at(gs) $t2

# ----------------------------------------------------------------------------
# R driver, R reset, R keeper and R inverters
# ----------------------------------------------------------------------------

# The gate column of XN8 and XP13 carries AB below and RN above, so its
# poly is cut between the AB contact and the RN strap.
set x_ab_pc [expr {$at(gs) - 0.15}]
set ab_top [expr {$t1 + 0.15}]
box [slice::ongrid [expr {$at(gs) - $half}]] [slice::ongrid $ab_top] \
    [slice::ongrid [expr {$at(gs) + $half}]] [slice::ongrid [expr {$t2 - $half}]]
erase poly

# AB from its Metal2 up to the XN8 gate
slice::gate_pcont $at(gs) $x_ab_pc $t1
slice::vwire $x_ab_pc $t0 $t1
slice::via1 $x_ab_pc $t0

# R to its inverter gate
slice::link $n $p R $at(r)
set x_gri [expr {$at(gri) - 0.09}]
slice::gate_pcont $at(gri) $x_gri $t3
slice::hwire $at(r) $x_gri $t3

# RB to the keeper gate and the RB inverter gate
slice::link $n $p RB $at(rb)
set x_grb [expr {$at(grb) - 0.09}]
slice::pcont $at(gkr) $t1
slice::gate_pcont $at(grb) $x_grb $t1
slice::hwire $at(gkr) $x_grb $t1

# RBB down to its Metal2 over the NMOS row
slice::link $n $p RBB $at(rbb)
slice::via1 $at(rbb) $k2

# ----------------------------------------------------------------------------
# AB inverter and G buffer
# ----------------------------------------------------------------------------

# AB to the GB inverter gate, and up to its Metal2
slice::link $n $p AB $at(ab)
set x_gab [expr {$at(gab) - 0.09}]
slice::gate_pcont $at(gab) $x_gab $t1
slice::hwire $at(ab) $x_gab $t1
slice::via1 $at(ab) $t0

# A from its Metal2 to the AB inverter gate
set x_ga [expr {$at(ga) + 0.09}]
set x_ga_via [expr {$at(ga) + 0.35}]
slice::gate_pcont $at(ga) $x_ga $t2
slice::hwire $x_ga $x_ga_via $t2
slice::via1 $x_ga_via $t2

# GB on a poly strap under the G strap to both G fingers
slice::link $n $p GB $at(gb)
gasp::pad_strap $at(v4) $at(gg2) $t1
slice::pcont $at(v4) $t1
slice::hwire $at(gb) $at(v4) $t1

slice::link $n $p G $at(g)

# ----------------------------------------------------------------------------
# Metal2
# ----------------------------------------------------------------------------

slice::hbus $at(lb) $at(glb) $t0
slice::hbus $x_a_via $at(a1) $t3
slice::vbus $x_a $t1 $y_a
slice::hbus $x_a $x_ga_via $y_a
slice::vbus $x_ga_via $y_a $t2
slice::hbus $at(gbb) $at(rbb) $k2
slice::hbus $x_ab_pc $at(ab) $t0

# ----------------------------------------------------------------------------
# Pins, in the schematic's port order
# ----------------------------------------------------------------------------

# least distances of a pin's centre from a Metal1 strap and from a Metal2
# via of another net
set reach [expr {0.08 + 0.18 + 0.145}]
set clear [expr {0.10 + 0.21 + 0.145}]

# L on track 7 over the first L contact, between the VDD straps either side
set i [gasp::track $at(l1) [expr {$at(v0) + $reach}] [expr {min($at(va) - $reach, $x_a_via - $clear)}] L]
slice::hwire $at(l1) [expr {$i * $pitch}] $k7
slice::pin L $i 7 inout

# R on its row as far right as the RB strap allows, with the stub upwards
# to clear the A Metal2
set i [gasp::track $at(rb) $at(r) [expr {$at(rb) - $reach}] R]
slice::pin R $i 6 inout 1

# G on track 6 beside the G strap
set i [gasp::track $at(g) [expr {$at(gb) + $reach}] $at(v5) G]
slice::hwire $at(g) [expr {$i * $pitch}] $t3
slice::pin G $i 6 output

# RN on its row, clear of the A Metal2 at track 6
set i [gasp::track $at(gbb) [expr {$at(a1) + $clear}] $at(a2) RN]
slice::pin RN $i 5 input

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

slice::node A   m1 $x_a $t1
slice::node AB  m1 $at(ab) $t2
slice::node LB  m1 $at(lb) $t2
slice::node RB  m1 $at(rb) $t2
slice::node RBB m1 $at(rbb) $t2
slice::node GB  m1 $at(gb) $t2

slice::rails_ports
