# ----------------------------------------------------------------------------
# st_sstfb_1.tcl      1-of-2 static single-track full buffer layout generator
# ----------------------------------------------------------------------------
# Stick diagram, left to right, N row over P row. [X] is a gate on net X,
# = is diffusion running on under a column, and pin is the RN pin's spacer.
#   receiver 0, then receiver 1 alike on L1, M1 and S1
#     N  M0 [L0] VSS =    [A] L0 [RST] VSS E [L0] S0
#     P  M0 [L0] VDD [M0] [A] L0                  S0 [A] VDD
#   NAND and B gates
#     N  A   [S0] = [S1] VSS        VSS [B] E
#     P  VDD [S0] A [S1] VDD S1 [B] VDD [B] S0
#   reset
#     N          VSS [RN] RST pin
#     P  S1 [RN] VDD [RN] RST     S0 [RN] VDD
#   sender 0 and NOR, then sender 1 as sender 0 mirrored on R1, K1 and S1
#     N  K0 [R0] VSS [K0] =   [S0] R0 =    =   [RST] VSS [R0] B [R1] VSS
#     P  K0 [R0] =   =    VDD [S0] R0 [S0] VDD       VDD [R0] = [R1] B
#
# Metal2 between blocks, at the height of a Metal1 track:
#   k2  E from both receivers to XN3, then S1 from XP21 to sender 1
#   k3  S0 from receiver 0 to sender 0
#   k4  A from the receivers to the XP4 tap, then B from the B gates to
#       the NOR
#   k5  RST from the receivers to both senders
#   k7  S1 from receiver 1 to XP21 between the L1 and RN pins, whose strap
#       takes it down to k2
# The pins sit on Metal1 track 7, so that their stubs leave k2 to k5 free
# for the Metal2 that passes. S1 keeps off k6, beside RST, because RST
# falls as RN is released while S1 is held by its keeper alone.
#
# Metal1 rows inside a block:
#   t0  L from the inverter gate over the channel strap to XN1 (XN2),
#       R from the channel strap to its NOR gate, S0 from k3 to the NAND
#   t1  K to the holder gate, A from the XP4 tap to the XN4 drain, S0 on
#       its NAND gate, B on the B gates
#   t2  R from the channel strap to the INV_HI gate, A from the XN4 drain
#       to the XP5 and XP6 drain, S1 on its NAND gate
#   t3  M to the holder gate, S1 from the NAND gate to XP2
# Poly straps join the RN gates across the reset block and the S gates of
# each sender across its channel strap.
#
# XP9 and XP10 are drawn as two fingers of half width, which LVS merges
# back into the schematic's one device.

namespace eval sstfb {
    variable rn_strap 1.90
    variable s_strap  2.30
    variable half     0.065   ;# half a 0.13 poly strap
    namespace import ::slice::contact ::slice::gate
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------



# x moved away from x_from by d
proc sstfb::aside {x x_from d} {
    return [expr {$x > $x_from ? $x + $d : $x - $d}]
}


# Poly contact of the gate at x_gate on row y, moved 0.09 off a strap at
# x_from, and a Via1 0.27 further on, whose Metal1 also meets M1.d.
# Returns the x of the via.
proc sstfb::tap {x_gate x_from y} {
    set x_pc [aside $x_gate $x_from 0.09]
    slice::gate_pcont $x_gate $x_pc $y
    set x_via [aside $x_pc $x_from 0.27]
    slice::hwire $x_pc $x_via $y
    slice::via1 $x_via $y
    return $x_via
}

# Via1 on an N contact's strap, which reaches down to the foot of the
# diffusion for M1.d
proc sstfb::rise {x y} {
    slice::vwire $x [expr {$slice::n_bottom + 0.02}] $y
    slice::via1 $x $y
}




# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

proc sstfb::receiver {c} {
    global wn_lo wp_lo wp_hold l_hold wn_drive wn_rst wn_eval wp_keep l_keep
    return [list \
        [contact M$c M$c name m$c] \
        [gate 0.13 $wn_lo $wp_lo name lg$c] \
        [contact VSS VDD] \
        [gate $l_hold - $wp_hold name mg$c pc t3] \
        [gate 0.13 $wn_drive $wp_hold name ag$c] \
        [contact L$c L$c name l$c] \
        [gate 0.13 $wn_rst "" name rg$c pc t2] \
        [contact VSS ""] \
        [contact E "" name e$c] \
        [gate 0.13 $wn_eval "" name eg$c pc t1] \
        [contact S$c S$c name s$c after 0.405] \
        [gate $l_keep "" $wp_keep name kq$c pc t1] \
        [contact "" VDD]]
}

proc sstfb::core {} {
    global wn_scd wp_scd wn_foot wp_pre
    return [list \
        [contact A VDD name n1] \
        [gate 0.13 $wn_scd $wp_scd name n2] \
        [contact - A name n3] \
        [gate 0.13 $wn_scd $wp_scd name n4] \
        [contact VSS VDD] \
        [contact "" S1 name b1] \
        [gate 0.13 "" $wp_pre name b2 pc t1] \
        [contact VSS VDD name b3] \
        [gate 0.13 $wn_foot $wp_pre name b4] \
        [contact E S0 name b5]]
}

# The RN pin's spacer keeps its pad 0.405 from the RST and S0 straps.
proc sstfb::reset {} {
    global wp_rst wn_rst_inv wp_rst_inv
    variable rn_strap
    return [list \
        [contact "" S1 name z1] \
        [gate 0.13 "" $wp_rst name z2 pc $rn_strap] \
        [contact VSS VDD] \
        [gate 0.13 $wn_rst_inv $wp_rst_inv name z4] \
        [contact RST RST name z5] \
        [gate 0.13 "" "" name zp pc t3 after 0.405 track 0] \
        [contact "" S0 name z6 after 0.405] \
        [gate 0.13 "" $wp_rst name z7 pc $rn_strap] \
        [contact "" VDD]]
}

# The channel strap stays within 0.105 of a track, where the pin pad
# still clears the VDD straps either side.
proc sstfb::sender {c} {
    global wn_hi wp_hi wn_hold l_hold wp_drive wn_rst
    variable s_strap
    set finger [expr {$wp_drive / 2.0}]
    set columns [list \
        [contact K$c K$c name k$c] \
        [gate 0.13 $wn_hi $wp_hi name hg$c] \
        [contact VSS -] \
        [gate $l_hold $wn_hold - name kg$c pc t1] \
        [contact - VDD] \
        [gate 0.13 $wn_hold $finger name sg$c] \
        [contact R$c R$c name r$c track 0.105] \
        [gate 0.13 - $finger name fg$c pc $s_strap] \
        [contact - VDD] \
        [gate 0.13 $wn_rst "" name tg$c pc t2] \
        [contact VSS ""]]

    # sender 0 shares the NOR's rail contact
    if {$c == 0} {
        return [lrange $columns 0 end-1]
    }
    return [lreverse $columns]
}

proc sstfb::nor {} {
    global wn_rcd wp_rcd
    return [list \
        [contact VSS VDD] \
        [gate 0.13 $wn_rcd $wp_rcd name o2] \
        [contact B - name o3] \
        [gate 0.13 $wn_rcd $wp_rcd name o4] \
        [contact VSS B name o5]]
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

slice::four_rows

set columns [concat [sstfb::receiver 0] [sstfb::receiver 1] [sstfb::core] \
    [sstfb::reset] [sstfb::sender 0] [sstfb::nor] [sstfb::sender 1]]
set laid [slice::lay st_sstfb_1 $columns]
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
set half  $sstfb::half

# ----------------------------------------------------------------------------
# Receivers
# ----------------------------------------------------------------------------

foreach c {0 1} {
    set m $at(m$c)
    set l $at(l$c)
    foreach net [list M$c L$c S$c] x [list $m $l $at(s$c)] {
        slice::link $n $p $net $x
    }

    # M to the holder gate
    slice::pcont $at(mg$c) $t3
    slice::hwire $m $at(mg$c) $t3

    # L from the inverter gate to the evaluation gate
    set x_lg [sstfb::aside $at(lg$c) $m 0.09]
    slice::gate_pcont $at(lg$c) $x_lg $t0
    slice::pcont $at(eg$c) $t1
    slice::vwire $at(eg$c) $t0 $t1
    slice::hwire $x_lg $at(eg$c) $t0

    # taps
    set a_tap($c) [sstfb::tap $at(ag$c) $l $t1]
    set rst_tap($c) [sstfb::tap $at(rg$c) $l $t2]
    set keep_tap($c) [sstfb::tap $at(kq$c) $at(s$c) $t1]
    sstfb::rise $at(e$c) $k2
    slice::via1 $at(s$c) [expr {$c == 0 ? $t0 : $k7}]

    # pin on the next track right, over the empty P row
    set x_pin [expr {ceil($l / $pitch - 1e-9) * $pitch}]
    slice::hwire $l $x_pin $k7
    slice::pin L$c [expr {round($x_pin / $pitch)}] 7 inout
    slice::node M$c m1 $m $t1
}

# ----------------------------------------------------------------------------
# NAND and B gates
# ----------------------------------------------------------------------------

# A from the XP4 tap to the XN4 drain, then over the S0 gate on t2
slice::hwire $keep_tap(1) $at(n1) $t1
slice::vwire $at(n1) [lindex [slice::strap $n A $at(n1)] 3] $t2
slice::hwire $at(n1) $at(n3) $t2
slice::drop $p A $at(n3) $t2

# NAND gate contacts on the inner rows, which clear NAND devices up to
# 0.96 wide (Cnt.e). The S0 contact keeps M1.b from the A strap and Gat.b
# from the S1 gate, and its via on t0 sits further right to clear the A
# strap.
set x_s0 [expr {$at(n2) + 0.10}]
set x_s0_via [expr {$at(n1) + 0.405}]
slice::gate_pcont $at(n2) $x_s0 $t1
slice::vwire $x_s0 $t0 $t1
slice::via1 $x_s0_via $t0

# S1 up to t3 and on to the XP2 strap and its via
set x_s1 [expr {$at(n4) + 0.09}]
slice::gate_pcont $at(n4) $x_s1 $t2
slice::vwire $x_s1 $t2 $t3
slice::hwire $x_s1 $at(b1) $t3
slice::drop $p S1 $at(b1) $t3
slice::via1 $at(b1) $k7

# B gates; the XP2 contact moves left as the XN3 contact moves off the S0
# strap, to keep the poly pads Gat.b apart
set x_b2 [expr {$at(b2) - 0.10}]
set x_b4 [expr {$at(b4) - 0.09}]
slice::gate_pcont $at(b2) $x_b2 $t1
slice::gate_pcont $at(b4) $x_b4 $t1
slice::hwire $x_b2 $x_b4 $t1
slice::via1 $at(b3) $t1

# E from XN3, S0 from XP1
sstfb::rise $at(b5) $k2
slice::drop $p S0 $at(b5) $t0
slice::via1 $at(b5) $t0

# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

# S1 from k7 down to k2, left of the RN pin
slice::drop $p S1 $at(z1) $k2
slice::via1 $at(z1) $k7
slice::via1 $at(z1) $k2

slice::link $n $p RST $at(z5)
slice::via1 $at(z5) $t2
slice::node RST m1 $at(z5) $t1

slice::drop $p S0 $at(z6) $t0
slice::via1 $at(z6) $t0

# RN strap, rising in the spacer to the pin
set y $sstfb::rn_strap
slice::rect poly [expr {$at(z2) - $half}] [expr {$y - $half}] [expr {$at(z7) + $half}] [expr {$y + $half}]
slice::rect poly [expr {$at(zp) - $half}] [expr {$y - $half}] [expr {$at(zp) + $half}] $t3
slice::pcont $at(zp) $t3
slice::vwire $at(zp) $t3 $k7

# ----------------------------------------------------------------------------
# Senders and NOR
# ----------------------------------------------------------------------------

foreach c {0 1} {
    set k $at(k$c)
    set r $at(r$c)
    foreach net [list K$c R$c] x [list $k $r] {
        slice::link $n $p $net $x
    }

    # K to the holder gate
    slice::pcont $at(kg$c) $t1
    slice::hwire $k $at(kg$c) $t1

    # R to the INV_HI gate
    set x_hg [sstfb::aside $at(hg$c) $k 0.09]
    slice::gate_pcont $at(hg$c) $x_hg $t2
    slice::hwire $x_hg $r $t2

    # S strap over both driver fingers
    set y $sstfb::s_strap
    set s_tap($c) [sstfb::tap $at(sg$c) $r $t0]
    slice::rect poly [expr {min($at(sg$c), $at(fg$c)) - $half}] [expr {$y - $half}] \
        [expr {max($at(sg$c), $at(fg$c)) + $half}] [expr {$y + $half}]

    set rst_tap([expr {$c + 2}]) [sstfb::tap $at(tg$c) $r $t2]

    set x_pin [expr {round($r / $pitch) * $pitch}]
    slice::hwire $r $x_pin $k7
    slice::pin R$c [expr {round($x_pin / $pitch)}] 7 inout
    slice::node K$c m1 $k $t0
}

# RN after R1, in the schematic's port order
slice::pin RN [expr {round($at(zp) / $pitch)}] 7 input

# S1 up from k2 to the XN9 gate
slice::vbus $s_tap(1) $k2 $t0

# NOR gates from the channel straps
set x_o2 [expr {$at(o2) - 0.09}]
set x_o4 [expr {$at(o4) + 0.09}]
slice::gate_pcont $at(o2) $x_o2 $t0
slice::gate_pcont $at(o4) $x_o4 $t0
slice::hwire $at(r0) $x_o2 $t0
slice::hwire $x_o4 $at(r1) $t0

# B from the NOR drains
slice::vwire $at(o3) [lindex [slice::strap $n B $at(o3)] 3] $t1
slice::via1 $at(o3) $t1
slice::drop $p B $at(o5) $t1
slice::via1 $at(o5) $t1

# ----------------------------------------------------------------------------
# Metal2 between blocks
# ----------------------------------------------------------------------------

slice::hbus $at(e0) $at(b5) $k2
slice::hbus $at(z1) $s_tap(1) $k2
slice::hbus $at(s0) $s_tap(0) $t0
slice::hbus $a_tap(0) $keep_tap(1) $t1
slice::hbus $at(b3) $at(o5) $t1
slice::hbus $rst_tap(0) $rst_tap(3) $t2
slice::hbus $at(s1) $at(z1) $k7

slice::node S0 m2 $at(s0) $t0
slice::node S1 m2 $at(b1) $k7
slice::node A  m2 $keep_tap(1) $t1
slice::node B  m2 $at(b3) $t1

slice::rails_ports
