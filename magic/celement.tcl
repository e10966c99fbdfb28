# ----------------------------------------------------------------------------
# celement.tcl      two-input C-element slice with staticizer
# ----------------------------------------------------------------------------
# Stick diagram, left to right, shared by both rows:
#   VSS/VDD | first | second | X | keeper (Y) | VSS/VDD | X | Y
# X runs on gap row t1 from its strap to the output gate; Y runs on t2
# back to the keeper gate, so the two never cross. The second input's pad
# sits on Metal2 track 2 and must clear the X strap, which sets x0. The
# generator places the pins: first input on Metal2 track 1 and Metal1
# track 4, second on tracks 2 and 5, Y on tracks 5 and 5.

namespace eval celement {}

# p_first and p_second are the PMOS widths under the two inputs; "-" lets
# the PMOS diffusion run under the second input without a gate
proc celement::draw {cell p_first p_second} {
    global wn_stack wn_out wp_out wn_keep wp_keep l_keep

    set columns [list \
        [dict create kind c n VSS p VDD] \
        [dict create kind g L 0.13 n $wn_stack p $p_first pc t1] \
        [dict create kind g L 0.13 n $wn_stack p $p_second pc t2 after 0.44] \
        [dict create kind c n X p X after 0.34] \
        [dict create kind g L $l_keep n $wn_keep p $wp_keep pc t2] \
        [dict create kind c n VSS p VDD] \
        [dict create kind g L 0.13 n $wn_out p $wp_out pc t1] \
        [dict create kind c n Y p Y]]

    slice::begin $cell 7

    set x0 0.30
    set xs [slice::place $columns $x0]
    set shift [expr {max(0, 1.365 - [lindex $xs 3])}]
    set xs [slice::place $columns [expr {$x0 + $shift}]]
    lassign $xs x_vss x_first x_second x_x x_keep x_vss2 x_out x_y

    set n [slice::row $columns $xs n]
    set p [slice::row $columns $xs p]
    slice::gates $columns $xs
    foreach strap [concat [dict get $n VSS] [dict get $p VDD]] {
        slice::to_rail $strap
    }

    # X and Y straps join their N and P contacts across the gap
    foreach net {X Y} x [list $x_x $x_y] {
        set bottom [lindex [lindex [dict get $n $net] 0] 1]
        set top [lindex [lindex [dict get $p $net] 0] 3]
        slice::vwire $x $bottom $top
    }

    # gap rows; the output gate's contact moves left, clear of the Y strap
    set t1 $slice::t1
    set t2 $slice::t2
    set x_out_pc [expr {min($x_out, $x_y - 0.34)}]
    slice::pcont $x_first $t1
    slice::pcont $x_second $t2
    slice::pcont $x_keep $t2
    slice::pcont $x_out_pc $t1
    slice::rect poly $x_out_pc [expr {$t1 - 0.15}] $x_out [expr {$t1 + 0.15}]
    slice::hwire $x_x $x_out_pc $t1
    slice::hwire $x_keep $x_y $t2

    # input wires long enough for the Metal1 area (M1.d), reaching the pins'
    # Via1 pads on Metal2 tracks 1 and 2; Y's pad lands on its t2 wire
    slice::hwire [plan::m2_track 1] 0.90 $t1
    slice::hwire 0.70 $x_second $t2
}
