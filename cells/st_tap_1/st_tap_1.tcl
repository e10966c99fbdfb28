# ----------------------------------------------------------------------------
# st_tap_1.tcl      two-site well and substrate tap
# ----------------------------------------------------------------------------
# Beyond the rail ties of every slice, a p+ column rises from VSS towards
# the NMOS band and an n+ column falls from VDD into the well. The cell
# carries no pSD hint, because the hint would dope the n+ column p-type.

slice::begin st_tap_1 2 0

# column extents, clear of the NMOS band and 0.24 inside the well (NW.e)
set tap_p_top    1.17
set tap_n_bottom 2.27

set x [plan::m2_track 1]
set h $::plan::height
set w [expr {$::plan::cont + 2 * $slice::cont_encl}]

# p+ column under VSS
slice::rect psd [expr {$x - $w / 2.0}] 0 [expr {$x + $w / 2.0}] $tap_p_top
foreach y {0.34 0.68 1.02} {
    slice::square psc $x $y $::plan::cont
}
slice::vwire $x 0 [expr {1.02 + 0.08 + $slice::m1_end}]

# n+ column under VDD
slice::rect nsd [expr {$x - $w / 2.0}] $tap_n_bottom [expr {$x + $w / 2.0}] $h
foreach y {3.44 3.10 2.76 2.42} {
    slice::square nsc $x $y $::plan::cont
}
slice::vwire $x [expr {2.42 - 0.08 - $slice::m1_end}] $h

slice::rails_ports
