# ----------------------------------------------------------------------------
# slice.tcl      Magic slice library for IHP SG13G2 row cells
# ----------------------------------------------------------------------------
# Sourced inside Magic after tech/slice.tcl. Coordinates are microns and are
# snapped to the 0.005 um grid before they reach Magic.

namespace eval slice {

    # device bands
    variable n_bottom     0.48   ;# nFET 0.30 from the tie's pSD (pSD.j)
    variable n_top_max    1.44   ;# N-diffusion 0.31 from NWell (NW.d)
    variable p_top        3.30   ;# pFET 0.33 from the n tie (pSD.i, pSD.d1)
    variable p_bottom_min 2.32   ;# P-diffusion 0.14 from a poly contact on t2

    # gap rows for poly contacts, Metal1 tracks k = 4 and 5, and the outer
    # rows on tracks 3 and 6 that slice::four_rows opens
    variable t0           1.26
    variable t1           1.68
    variable t2           2.10
    variable t3           2.52

    # contact windows, clear of pin pads on t1 and t2
    variable n_cont_lo    0.55
    variable n_cont_hi    1.345
    variable p_cont_lo    2.435
    variable p_cont_hi    3.23

    # rules used in placement
    variable cont         0.16
    variable cont_pitch   0.34
    variable cont_encl    0.07   ;# Cnt.c
    variable cont_gate    0.11   ;# Cnt.f
    variable poly_space   0.18   ;# Gat.b
    variable poly_diff    0.07   ;# Gat.d
    variable poly_end     0.18   ;# Gat.c
    variable pad          0.30   ;# poly pad around a poly contact (Cnt.d)
    variable m1_end       0.05   ;# M1.c1
    variable m1_width     0.16
    variable m1_space     0.18   ;# M1.b
    variable via          0.20   ;# Magic's drawn via1, which holds a 0.19 cut

    variable cell ""
    variable width 0
}

# ----------------------------------------------------------------------------
# Geometry primitives
# ----------------------------------------------------------------------------

proc slice::ongrid {value} {
    set step $::plan::grid
    return [format %.3f [expr {round($value / $step) * $step}]]
}

proc slice::rect {layer x1 y1 x2 y2} {
    box [ongrid $x1] [ongrid $y1] [ongrid $x2] [ongrid $y2]
    paint $layer
}

# centred square of side s
proc slice::square {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ----------------------------------------------------------------------------
# Cell frame: rails, ties, wells, implant hint and boundary
# ----------------------------------------------------------------------------

proc slice::begin {name sites {hint 1}} {
    variable cell $name
    variable width [expr {$sites * $::plan::site_width}]

    cellname rename (UNNAMED) $name
    load $name
    units microns
    snap internal
    drc off

    set w $width
    set half [expr {$::plan::rail_width / 2.0}]
    set h $::plan::height

    # rails
    rect m1 0 -$half $w $half
    rect m1 0 [expr {$h - $half}] $w [expr {$h + $half}]

    # ties under the rails, drawn as substrate diffusion (psd, nsd) because
    # Magic's ptap and ntap extract as devices and put nBuLay over the well
    set t $::plan::tie_half
    rect psd 0 -$t $w $t
    rect nsd 0 [expr {$h - $t}] $w [expr {$h + $t}]
    for {set k 0} {$k < $sites} {incr k} {
        set x [::plan::site_centre $k]
        square psc $x 0 $::plan::cont
        square nsc $x $h $::plan::cont
    }

    # NWell over the PMOS band and the upper tie
    set over $::plan::nwell_over
    rect nwell -$over $::plan::nwell_lo [expr {$w + $over}] $::plan::nwell_hi

    # pSD over the PMOS band; Magic keeps only the first rectangle of this
    # hint and saves it without values, so the GDS must be written now
    if {$hint} {
        set over $::plan::psd_over
        box [ongrid -$over] [ongrid $::plan::psd_lo] [ongrid [expr {$w + $over}]] [ongrid $::plan::psd_hi]
        property MASKHINTS_PSD [box values]
    }

    # boundary from the box in microns, the only form read back correctly
    box 0 0 [ongrid $w] [ongrid $h]
    property FIXED_BBOX [box values]

    property LEFclass CORE
    property LEFsite $::plan::site
    property LEFsymmetry "X Y"
}

proc slice::rails_ports {} {
    variable width
    set half [expr {$::plan::rail_width / 2.0}]
    set h $::plan::height
    port_label VDD m1 0 [expr {$h - $half}] $width [expr {$h + $half}] inout power
    port_label VSS m1 0 -$half $width $half inout ground
}

proc slice::port_label {name layer x1 y1 x2 y2 class use} {
    box [ongrid $x1] [ongrid $y1] [ongrid $x2] [ongrid $y2]
    label $name c $layer
    port make
    port class $class
    port use $use
}

# Open the outer rows t0 and t3 for Metal1 wires along the cell. Contacts
# keep to the rail side of each band, which leaves room for one cut, and
# their straps end M1.b short of a wire as high as a Via1 pad on either row.
proc slice::four_rows {} {
    variable n_cont_hi
    variable p_cont_lo
    variable t0
    variable t3
    variable m1_space
    variable m1_end
    set h [expr {$::plan::via1_cut / 2.0 + $::plan::via1_side}]
    set n_cont_hi [expr {$t0 - $h - $m1_space - $m1_end}]
    set p_cont_lo [expr {$t3 + $h + $m1_space + $m1_end}]
}

# ----------------------------------------------------------------------------
# Placement of device columns
# ----------------------------------------------------------------------------
# A column is a dict with keys kind (c or g), L for a gate, and per row
# (n, p) the entry: a net name for a contact, a width for a gate, "-" where
# the row has diffusion running through, or "" where it has none.

# diffusion height of every column, per row
proc slice::heights {columns row} {
    set count [llength $columns]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set column [lindex $columns $i]
        set entry [dict get $column $row]
        if {[dict get $column kind] eq "g" && [string is double -strict $entry]} {
            lappend result $entry
            continue
        }
        if {$entry eq ""} {
            lappend result 0
            continue
        }

        # a contact or pass-through takes the larger of its gate neighbours
        set tall 0
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$j < 0 || $j >= $count} continue
            set other [lindex $columns $j]
            set value [dict get $other $row]
            if {[dict get $other kind] eq "g" && [string is double -strict $value]} {
                set tall [expr {max($tall, $value)}]
            }
        }

        # a contact needs room for its cut beside a narrow gate
        set least [expr {$::plan::cont + 2 * [set [namespace current]::cont_encl]}]
        if {$tall == 0 || [dict get $column kind] eq "c" && $entry ne "-"} {
            set tall [expr {max($tall, $least)}]
        }
        lappend result $tall
    }
    return $result
}

# least centre distance between neighbouring columns a and b
proc slice::pitch {a b heights_a heights_b} {
    variable cont
    variable cont_gate
    variable cont_encl
    variable poly_space
    variable poly_diff

    set kind_a [dict get $a kind]
    set kind_b [dict get $b kind]
    set half_a [expr {$kind_a eq "g" ? [dict get $a L] / 2.0 : $cont / 2.0}]
    set half_b [expr {$kind_b eq "g" ? [dict get $b L] / 2.0 : $cont / 2.0}]

    if {$kind_a eq "g" && $kind_b eq "g"} {
        return [expr {$half_a + $poly_space + $half_b}]
    }
    if {$kind_a eq "c" && $kind_b eq "c"} {
        return [expr {$half_a + 2 * $cont_encl + 0.21 + $half_b}]
    }

    # contact beside a gate, further where the contact's diffusion is taller
    # than the gate, so that the step keeps Gat.d from the poly
    set distance [expr {$half_a + $cont_gate + $half_b}]
    foreach heights [list $heights_a $heights_b] {
        lassign $heights ha hb
        if {$kind_a eq "c" && $ha > $hb + 1e-9 || $kind_b eq "c" && $hb > $ha + 1e-9} {
            set distance [expr {max($distance, $half_a + $cont_encl + $poly_diff + $half_b)}]
        }
    }
    return $distance
}

# x of every column from x0, with each column's optional least distance
# (key after) from the one before. A column with key track moves right as
# little as it must to come within that distance of a Metal2 track, so
# that a pin pad on the track still meets its strap.
proc slice::place {columns x0} {
    set n_heights [heights $columns n]
    set p_heights [heights $columns p]
    set xs [list $x0]
    for {set i 1} {$i < [llength $columns]} {incr i} {
        set a [lindex $columns [expr {$i - 1}]]
        set b [lindex $columns $i]
        set hn [list [lindex $n_heights [expr {$i - 1}]] [lindex $n_heights $i]]
        set hp [list [lindex $p_heights [expr {$i - 1}]] [lindex $p_heights $i]]
        set step [pitch $a $b $hn $hp]
        if {[dict exists $b after]} {
            set step [expr {max($step, [dict get $b after])}]
        }
        set x [expr {[lindex $xs end] + $step}]
        if {[dict exists $b track]} {
            set pitch $::plan::m2_pitch
            set slack [dict get $b track]
            set nearest [expr {round($x / $pitch) * $pitch}]
            if {abs($x - $nearest) > $slack + 1e-9} {
                set x [expr {ceil($x / $pitch) * $pitch - $slack}]
            }
        }
        lappend xs [ongrid $x]
    }
    return $xs
}

# ----------------------------------------------------------------------------
# Diffusion, gates and contacts
# ----------------------------------------------------------------------------

# y range of a diffusion of height w in a row
proc slice::band {row w} {
    variable n_bottom
    variable p_top
    if {$row eq "n"} {
        return [list $n_bottom [expr {$n_bottom + $w}]]
    }
    return [list [expr {$p_top - $w}] $p_top]
}

# contact cuts that fit a diffusion of height w, as {y_low y_high}
proc slice::cut_span {row w} {
    variable cont
    variable cont_pitch
    variable cont_encl
    lassign [band $row $w] lo hi
    set lo [expr {$lo + $cont_encl}]
    set hi [expr {$hi - $cont_encl}]
    if {$row eq "n"} {
        set lo [expr {max($lo, $slice::n_cont_lo)}]
        set hi [expr {min($hi, $slice::n_cont_hi)}]
    } else {
        set lo [expr {max($lo, $slice::p_cont_lo)}]
        set hi [expr {min($hi, $slice::p_cont_hi)}]
    }
    set count [expr {int(floor(($hi - $lo - $cont + 1e-9) / $cont_pitch)) + 1}]
    if {$count < 1} {
        error "slice: no room for a contact in a $row diffusion of height $w"
    }
    set span [expr {$cont + ($count - 1) * $cont_pitch}]
    set start [expr {($lo + $hi - $span) / 2.0}]
    return [list $start [expr {$start + $span}]]
}

# paint one row of a column list; returns a dict net -> list of contact
# Metal1 rectangles
proc slice::row {columns xs row} {
    variable cont
    variable m1_end
    set heights [heights $columns $row]
    set diff [expr {$row eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$row eq "n" ? "ndc" : "pdc"}]
    set straps [dict create]

    # diffusion between neighbouring columns at the lower height; two
    # contact columns side by side stand on separate diffusions
    for {set i 1} {$i < [llength $columns]} {incr i} {
        set left [lindex $columns [expr {$i - 1}]]
        set right [lindex $columns $i]
        set a [dict get $left $row]
        set b [dict get $right $row]
        if {$a eq "" || $b eq ""} continue
        if {[dict get $left kind] eq "c" && [dict get $right kind] eq "c"} continue
        set h [expr {min([lindex $heights [expr {$i - 1}]], [lindex $heights $i])}]
        lassign [band $row $h] y1 y2
        rect $diff [lindex $xs [expr {$i - 1}]] $y1 [lindex $xs $i] $y2
    }

    # each column at its own height
    foreach column $columns x $xs h $heights {
        set entry [dict get $column $row]
        if {$entry eq ""} continue
        lassign [band $row $h] y1 y2
        if {[dict get $column kind] eq "g"} {
            if {[string is double -strict $entry]} {
                set half [expr {[dict get $column L] / 2.0}]
                rect $diff [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
            }
            continue
        }
        set half [expr {$cont / 2.0 + $slice::cont_encl}]
        rect $diff [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        if {$entry eq "-"} continue
        lassign [cut_span $row $h] c1 c2
        set half [expr {$cont / 2.0}]
        rect $contact [expr {$x - $half}] $c1 [expr {$x + $half}] $c2
        set strap [list [expr {$x - $half}] [expr {$c1 - $m1_end}] [expr {$x + $half}] [expr {$c2 + $m1_end}]]
        rect m1 {*}$strap
        dict lappend straps $entry $strap
    }
    return $straps
}

# poly of every gate column: across the rows it gates, and into the gap
# to the row (t0 to t3) or height that key pc names, where its contact or
# a poly strap sits
proc slice::gates {columns xs} {
    variable poly_end
    variable pad
    set n_heights [heights $columns n]
    set p_heights [heights $columns p]
    foreach column $columns x $xs hn $n_heights hp $p_heights {
        if {[dict get $column kind] ne "g"} continue
        set half [expr {[dict get $column L] / 2.0}]
        set n [dict get $column n]
        set p [dict get $column p]
        set ends {}
        if {[string is double -strict $n]} {
            lassign [band n $n] y1 y2
            lappend ends [expr {$y1 - $poly_end}] [expr {$y2 + $poly_end}]
        }
        if {[string is double -strict $p]} {
            lassign [band p $p] y1 y2
            lappend ends [expr {$y1 - $poly_end}] [expr {$y2 + $poly_end}]
        }
        if {[dict exists $column pc]} {
            set y [dict get $column pc]
            if {![string is double -strict $y]} {
                set y [set slice::$y]
            }
            lappend ends [expr {$y - $pad / 2.0}] [expr {$y + $pad / 2.0}]
        }
        set ends [lsort -real $ends]
        rect poly [expr {$x - $half}] [lindex $ends 0] [expr {$x + $half}] [lindex $ends end]
    }
}

# poly contact at (x, y) with its pad; the Metal1 pad is 0.26 high, or
# 0.26 wide when a wire leaves it sideways (wide = 1)
proc slice::pcont {x y {wide 0}} {
    variable cont
    variable pad
    variable m1_end
    square poly $x $y $pad
    square pc $x $y $cont
    set h [expr {$cont / 2.0}]
    set e [expr {$h + $m1_end}]
    if {$wide} {
        rect m1 [expr {$x - $e}] [expr {$y - $h}] [expr {$x + $e}] [expr {$y + $h}]
    } else {
        rect m1 [expr {$x - $h}] [expr {$y - $e}] [expr {$x + $h}] [expr {$y + $e}]
    }
}

# ----------------------------------------------------------------------------
# Wires, vias and pins
# ----------------------------------------------------------------------------

# Metal1 wire along x at height y, as high as a Via1 pad so that a pad on
# it leaves no notch; or of the least width along y at x
proc slice::hwire {x1 x2 y} {
    set h [expr {$::plan::via1_cut / 2.0 + $::plan::via1_side}]
    set e [expr {$slice::m1_width / 2.0}]
    rect m1 [expr {min($x1, $x2) - $e}] [expr {$y - $h}] [expr {max($x1, $x2) + $e}] [expr {$y + $h}]
}

proc slice::vwire {x y1 y2} {
    set h [expr {$slice::m1_width / 2.0}]
    rect m1 [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# strap from a contact column to its rail
proc slice::to_rail {strap} {
    lassign $strap x1 y1 x2 y2
    if {$y1 < $::plan::height / 2.0} {
        rect m1 $x1 0 $x2 $y2
    } else {
        rect m1 $x1 $y1 $x2 $::plan::height
    }
}

# Via1 with its Metal1 pad (0.29 wide, 0.21 high) and Metal2 pad
proc slice::via1 {x y} {
    variable via
    square via1 $x $y $via
    set ex [expr {$::plan::via1_cut / 2.0 + $::plan::via1_end}]
    set ey [expr {$::plan::via1_cut / 2.0 + $::plan::via1_side}]
    rect m1 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
}

# Metal2 wire along x at height y between vias at x1 and x2, with the
# endcap past each cut (M2.c1), or along y at x between y1 and y2
proc slice::hbus {x1 x2 y} {
    set e [expr {$::plan::via1_cut / 2.0 + $::plan::via1_end}]
    set h [expr {$::plan::m2_width / 2.0}]
    rect m2 [expr {min($x1, $x2) - $e}] [expr {$y - $h}] [expr {max($x1, $x2) + $e}] [expr {$y + $h}]
}

proc slice::vbus {x y1 y2} {
    set e [expr {$::plan::via1_cut / 2.0 + $::plan::via1_end}]
    set h [expr {$::plan::m2_width / 2.0}]
    rect m2 [expr {$x - $h}] [expr {min($y1, $y2) - $e}] [expr {$x + $h}] [expr {max($y1, $y2) + $e}]
}

# label of an inner node, whose name extraction keeps for benches
proc slice::node {name layer x y} {
    box [ongrid $x] [ongrid $y] [ongrid $x] [ongrid $y]
    label $name c $layer
}

# signal pin on Metal2 track i and Metal1 track k: Via1, Metal1 pad and a
# Metal2 stub of the least area, extended up (dir 1) or down (dir -1)
proc slice::pin {name i k class {dir 0}} {
    set x [::plan::m2_track $i]
    set y [::plan::m1_track $k]
    if {$k < $::plan::m1_pin_lo || $k > $::plan::m1_pin_hi} {
        error "slice: pin $name on Metal1 track $k, outside $::plan::m1_pin_lo to $::plan::m1_pin_hi"
    }
    via1 $x $y
    set half [expr {$::plan::m2_width / 2.0}]
    set length $::plan::m2_length
    set reach [expr {$::plan::via1_cut / 2.0 + $::plan::via1_end}]
    switch -- $dir {
        1  { set y1 [expr {$y - $reach}]; set y2 [expr {$y1 + $length}] }
        -1 { set y2 [expr {$y + $reach}]; set y1 [expr {$y2 - $length}] }
        default { set y1 [expr {$y - $length / 2.0}]; set y2 [expr {$y + $length / 2.0}] }
    }
    rect m2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    port_label $name m2 $x $y $x $y $class signal
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# DRC count in Magic's own rules, as a list of {why boxes}
# ----------------------------------------------------------------------------
# Columns of a generator
# ----------------------------------------------------------------------------

namespace eval slice {
    namespace export contact gate
}

proc slice::contact {n p args} {
    return [dict create kind c n $n p $p {*}$args]
}

proc slice::gate {length n p args} {
    return [dict create kind g L $length n $n p $p {*}$args]
}

# Place the columns from x = 0.30, open the cell on the sites they need,
# draw both bands and the gates, and strap the supply contacts to the rails.
# Returns a dict: at (each named column's x), n and p (the bands' straps).
proc slice::lay {name columns} {
    set xs [place $columns 0.30]
    set at [dict create]
    foreach column $columns x $xs {
        if {[dict exists $column name]} {
            dict set at [dict get $column name] $x
        }
    }
    set sites [expr {int(ceil(([lindex $xs end] + 0.30) / $::plan::site_width - 1e-9))}]
    begin $name $sites

    set n [row $columns $xs n]
    set p [row $columns $xs p]
    gates $columns $xs
    foreach strap [concat [dict get $n VSS] [dict get $p VDD]] {
        to_rail $strap
    }
    return [dict create at $at n $n p $p]
}

# poly contact at (x, y) joined to its gate column at x_gate
proc slice::gate_pcont {x_gate x y} {
    pcont $x $y
    if {abs($x - $x_gate) > 1e-9} {
        rect poly [expr {min($x, $x_gate)}] [expr {$y - 0.15}] [expr {max($x, $x_gate)}] [expr {$y + 0.15}]
    }
}

# Metal1 strap of net at x, as {x1 y1 x2 y2}
proc slice::strap {straps net x} {
    foreach rect [dict get $straps $net] {
        if {abs(([lindex $rect 0] + [lindex $rect 2]) / 2.0 - $x) < 1e-6} {
            return $rect
        }
    }
    error "slice: no $net contact at $x"
}

# strap joining the N and P contacts of net at x
proc slice::link {n p net x} {
    vwire $x [lindex [strap $n $net $x] 3] [lindex [strap $p $net $x] 1]
}

# P contact of net at x down to height y
proc slice::drop {p net x y} {
    vwire $x $y [lindex [strap $p $net $x] 1]
}

proc slice::drc_errors {} {
    select top cell
    drc on
    drc check
    drc catchup
    return [drc listall why]
}

# write .mag, GDS and raw LEF into folder out
proc slice::finish {out} {
    variable cell
    set errors [drc_errors]
    if {[llength $errors] > 0} {
        foreach {why boxes} $errors {
            puts stderr "slice: $cell: $why at [lrange $boxes 0 2]"
        }
        if {[info exists ::env(ST_DEBUG)]} {
            file mkdir $out
            gds write [file join $out $cell.gds]
        }
        error "slice: $cell fails Magic's DRC"
    }
    file mkdir $out
    cd $out
    save $cell
    gds write $cell
    lef write $cell
}
