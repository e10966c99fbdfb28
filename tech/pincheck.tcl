# ----------------------------------------------------------------------------
# pincheck.tcl      Via1 pad and Metal2 track check of LEF pins
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] slice.tcl]

namespace eval pincheck {
    variable units 1000
    variable usage "usage: ST_LEFS=\"FILE.lef ...\" ST_CELLS=\"CELL ...\" \[ST_VERBOSE=1\] openroad -no_init -no_splash -exit tech/pincheck.tcl"
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

proc pincheck::dbu {microns} {
    variable units
    set scaled [expr {$microns * $units}]
    set whole [expr {round($scaled)}]
    if {abs($scaled - $whole) > 1e-6} {
        error "$microns is not a whole number of database units"
    }
    return $whole
}

proc pincheck::um {value} {
    variable units
    set text [format %.4f [expr {double($value) / $units}]]
    return [string trimright [string trimright $text 0] .]
}

proc pincheck::plan_dbu {name} {
    return [dbu [set ::plan::$name]]
}

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

# Rects join a piece when they overlap or share an edge of nonzero length.
# A shared corner alone does not connect them.
proc pincheck::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set width  [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set height [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$width >= 0 && $height >= 0 && ($width > 0 || $height > 0)}]
}

proc pincheck::pieces {rects} {
    set count [llength $rects]
    set group {}
    for {set a 0} {$a < $count} {incr a} {
        lappend group $a
    }
    for {set a 0} {$a < $count} {incr a} {
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            if {![touch [lindex $rects $a] [lindex $rects $b]]} continue
            set from [lindex $group $b]
            set to [lindex $group $a]
            set group [lmap g $group {expr {$g == $from ? $to : $g}}]
        }
    }

    set result {}
    foreach id [lsort -unique -integer $group] {
        set piece {}
        foreach index [lsearch -all $group $id] {
            lappend piece [lindex $rects $index]
        }
        lappend result $piece
    }
    return $result
}

# Exact test by coordinate compression: every cell of the pad must lie in
# one of the rects.
proc pincheck::holds {piece pad} {
    lassign $pad px1 py1 px2 py2
    set xs [list $px1 $px2]
    set ys [list $py1 $py2]
    foreach rect $piece {
        lassign $rect x1 y1 x2 y2
        foreach x [list $x1 $x2] { if {$x > $px1 && $x < $px2} { lappend xs $x } }
        foreach y [list $y1 $y2] { if {$y > $py1 && $y < $py2} { lappend ys $y } }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]

    foreach cx1 [lrange $xs 0 end-1] cx2 [lrange $xs 1 end] {
        foreach cy1 [lrange $ys 0 end-1] cy2 [lrange $ys 1 end] {
            set covered 0
            foreach rect $piece {
                lassign $rect x1 y1 x2 y2
                if {$x1 <= $cx1 && $cx2 <= $x2 && $y1 <= $cy1 && $cy2 <= $y2} {
                    set covered 1
                    break
                }
            }
            if {!$covered} { return 0 }
        }
    }
    return 1
}

proc pincheck::bounds {piece} {
    set x1 [tcl::mathfunc::min {*}[lmap r $piece {lindex $r 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap r $piece {lindex $r 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap r $piece {lindex $r 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap r $piece {lindex $r 3}]]
    return [join [lmap v [list $x1 $y1 $x2 $y2] {um $v}]]
}

# Try every Via1 pad position on the piece and sort the held ones into
# usable pads and rejected ones with a reason.
proc pincheck::pads {piece tracks} {
    set m2_pitch   [plan_dbu m2_pitch]
    set m1_pitch   [plan_dbu m1_pitch]
    set lo         $::plan::m1_pin_lo
    set hi         $::plan::m1_pin_hi
    set rail_space [plan_dbu rail_space]
    set vss_top    [expr {[plan_dbu rail_width] / 2}]
    set vdd_bottom [expr {[plan_dbu height] - $vss_top}]
    set long       [expr {[plan_dbu via1_cut] + 2 * [plan_dbu via1_end]}]
    set short      [expr {[plan_dbu via1_cut] + 2 * [plan_dbu via1_side]}]
    set top_track  [expr {[plan_dbu height] / $m1_pitch}]

    set usable {}
    set rejected {}
    for {set i 1} {$i < $tracks} {incr i} {
        for {set k 0} {$k <= $top_track} {incr k} {
            set x [expr {$i * $m2_pitch}]
            set y [expr {$k * $m1_pitch}]
            foreach {width height} [list $long $short $short $long] {
                set pad [list [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
                              [expr {$x + $width / 2}] [expr {$y + $height / 2}]]
                if {![holds $piece $pad]} continue

                set below [expr {[lindex $pad 1] - $vss_top}]
                set above [expr {$vdd_bottom - [lindex $pad 3]}]
                if {$below < $rail_space} {
                    lappend rejected "pad at i=$i k=$k is [um $below] from the VSS rail, under [um $rail_space]"
                } elseif {$above < $rail_space} {
                    lappend rejected "pad at i=$i k=$k is [um $above] from the VDD rail, under [um $rail_space]"
                } elseif {$k < $lo || $k > $hi} {
                    lappend rejected "pad at i=$i k=$k is off the pin tracks k=$lo..$hi"
                } else {
                    lappend usable [list $i $k]
                }
            }
        }
    }
    return [list [lsort -unique $usable] [lsort -unique $rejected]]
}

# ----------------------------------------------------------------------------
# Pin shapes from the database
# ----------------------------------------------------------------------------

# Return the pin's rects as {layer x1 y1 x2 y2} and a reason for every shape
# that is no plain rect. The reader also splits a POLYGON into boxes, and
# those must not be judged as if they had been drawn as rects.
proc pincheck::shapes {mterm} {
    set rects {}
    set unjudged {}
    foreach mpin [$mterm getMPins] {
        foreach polygon [$mpin getPolygonGeometry] {
            lappend unjudged "POLYGON on [[$polygon getTechLayer] getName] is not judged, only RECT"
        }
        foreach box [$mpin getGeometry] {
            set corners [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
            if {[$box isVia]} {
                lappend unjudged "VIA at [join [lmap v $corners {um $v}]] is not judged, only RECT"
                continue
            }
            lappend rects [list [[$box getTechLayer] getName] {*}$corners]
        }
    }
    return [list $rects $unjudged]
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

proc pincheck::macro_problems {master} {
    set problems {}
    lassign [$master getOrigin] x y
    if {$x != 0 || $y != 0} {
        lappend problems "ORIGIN is [um $x] [um $y], not 0 0"
    }

    set width [$master getWidth]
    set height [$master getHeight]
    if {$width == 0 && $height == 0} {
        lappend problems "no SIZE"
        return $problems
    }
    set site [plan_dbu site_width]
    if {$width <= 0 || $width % $site != 0} {
        lappend problems "SIZE width [um $width] is not a multiple of [um $site]"
    }
    if {$height != [plan_dbu height]} {
        lappend problems "SIZE height [um $height] is not the row height [um [plan_dbu height]]"
    }
    return $problems
}

proc pincheck::check_pin {rects tracks} {
    set grid     [plan_dbu grid]
    set m2_pitch [plan_dbu m2_pitch]
    set problems {}

    foreach rect $rects {
        lassign $rect layer x1 y1 x2 y2
        set where "$layer RECT [join [lmap v [lrange $rect 1 4] {um $v}]]"
        foreach value [list $x1 $y1 $x2 $y2] {
            if {$value % $grid != 0} {
                lappend problems "$where is off the [um $grid] grid"
                break
            }
        }
        if {$x1 == $x2 || $y1 == $y2} {
            lappend problems "$where has no area"
        }
    }
    if {[llength $problems]} {
        return [list 0 $problems]
    }

    set metal1 {}
    set metal2 {}
    foreach rect $rects {
        switch -- [lindex $rect 0] {
            Metal1 { lappend metal1 [lrange $rect 1 4] }
            Metal2 { lappend metal2 [lrange $rect 1 4] }
        }
    }
    if {![llength $metal1]} { lappend problems "no Metal1 shape" }
    if {![llength $metal2]} { lappend problems "no Metal2 shape" }

    # Metal2 tracks
    set last [expr {$tracks - 1}]
    set metal2_tracks {}
    foreach rect $metal2 {
        lassign $rect x1 y1 x2 y2
        set span [expr {$x1 + $x2}]
        set where "Metal2 RECT [join [lmap v $rect {um $v}]]"
        if {$span % (2 * $m2_pitch) != 0} {
            lappend problems "$where is centred at x=[um [expr {$span / 2.0}]], off every Metal2 track"
            continue
        }
        set i [expr {$span / (2 * $m2_pitch)}]
        if {$i < 1 || $i > $last} {
            lappend problems "$where is on track i=$i, outside the interior tracks i=1..$last"
            continue
        }
        lappend metal2_tracks $i
    }

    # Via1 pads
    set lo $::plan::m1_pin_lo
    set hi $::plan::m1_pin_hi
    set pad_tracks {}
    set pad_names {}
    foreach piece [pieces $metal1] {
        lassign [pads $piece $tracks] usable rejected
        if {![llength $usable]} {
            if {$last < 1} {
                set message "Metal1 [bounds $piece] holds no Via1 pad, the cell has no interior Metal2 track"
            } else {
                set message "Metal1 [bounds $piece] holds no Via1 pad on tracks i=1..$last k=$lo..$hi"
            }
            if {[llength $rejected]} {
                append message " ([join $rejected {, }])"
            }
            lappend problems $message
            continue
        }
        foreach pad $usable {
            lappend pad_tracks [lindex $pad 0]
            lappend pad_names "i=[lindex $pad 0] k=[lindex $pad 1]"
        }
    }

    # Both layers on one track
    set metal2_tracks [lsort -integer -unique $metal2_tracks]
    set pad_tracks [lsort -integer -unique $pad_tracks]
    set shared {}
    foreach i $metal2_tracks {
        if {$i in $pad_tracks} { lappend shared $i }
    }
    if {![llength $shared]} {
        set on_metal2 [expr {[llength $metal2_tracks] ? "i=[join $metal2_tracks ,]" : "none"}]
        set on_pads [expr {[llength $pad_tracks] ? "i=[join $pad_tracks ,]" : "none"}]
        lappend problems "no track holds both Metal2 and a Via1 pad (Metal2 on $on_metal2, pads on $on_pads)"
    }

    if {[llength $problems]} {
        return [list 0 $problems]
    }
    return [list 1 [list "Via1 pad at [join $pad_names {, }], Metal2 on i=[join $shared ,]"]]
}

# Return one {kind status name message} per signal pin, or one for the
# macro itself when it has no signal pins.
proc pincheck::check_macro {master} {
    set cell [$master getName]
    set problems [macro_problems $master]
    set signals {}
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] ni {POWER GROUND}} {
            lappend signals $mterm
        }
    }

    if {![llength $signals]} {
        if {[llength $problems]} {
            return [list [list cell FAIL $cell [join $problems {; }]]]
        }
        return [list [list cell PASS $cell "no signal pins"]]
    }

    set results {}
    foreach mterm $signals {
        set name $cell/[$mterm getName]
        if {[llength $problems]} {
            lappend results [list pin FAIL $name [join $problems {; }]]
            continue
        }
        lassign [shapes $mterm] rects unjudged
        if {[llength $unjudged]} {
            lappend results [list pin FAIL $name [join $unjudged {; }]]
            continue
        }
        set tracks [expr {[$master getWidth] / [plan_dbu m2_pitch]}]
        lassign [check_pin $rects $tracks] good messages
        lappend results [list pin [expr {$good ? "PASS" : "FAIL"}] $name [join $messages {; }]]
    }
    return $results
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

# usage error; makes the caller return 2
proc pincheck::refuse {message} {
    variable usage
    puts stderr "pincheck: $message"
    puts stderr $usage
    return -code return 2
}

proc pincheck::main {} {
    variable units

    # the kit and PDK_ROOT are refused without the usage text
    if {[catch {plan::kit_folder} folder]} {
        puts stderr "pincheck: $folder"
        return 2
    }

    foreach name {ST_LEFS ST_CELLS} {
        if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
            refuse "$name is not set"
        }
    }
    foreach name {ST_LEFS ST_CELLS} {
        if {![string is list $::env($name)]} {
            refuse "$name is not a list of words"
        }
    }
    set verbose 0
    if {[info exists ::env(ST_VERBOSE)] && $::env(ST_VERBOSE) ne ""} {
        set verbose $::env(ST_VERBOSE)
        if {$verbose ni {0 1}} {
            refuse "ST_VERBOSE must be 0 or 1, not '$verbose'"
        }
    }
    set cells $::env(ST_CELLS)

    # technology
    set tech [file join $folder libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    if {[catch {read_lef -tech $tech} message]} {
        puts "ERROR $tech: OpenROAD did not read the kit's technology LEF ($message)"
        puts "pincheck: 0 pins checked, 1 failed"
        return 1
    }
    set db [ord::get_db]
    set units [[$db getTech] getDbUnitsPerMicron]

    # The kit defines CoreSite in its standard-cell LEF, not in the
    # technology LEF, so that file is read for the site alone. Its macros
    # are not judged.
    set site [file join $folder libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    if {[catch {read_lef -library $site} message]} {
        puts "ERROR $site: OpenROAD did not read the kit's cell LEF ($message)"
        puts "pincheck: 0 pins checked, 1 failed"
        return 1
    }

    # cell LEF files
    set checked 0
    set failed 0
    set found {}
    foreach path $::env(ST_LEFS) {
        set name [file rootname [file tail $path]]

        # OpenROAD names each library after its file and skips, with only a
        # warning, a second file of the same name.
        if {[$db findLib $name] ne "NULL"} {
            puts "ERROR $path: a LEF named $name was read already, so OpenROAD would skip this one"
            incr failed
            continue
        }
        if {[catch {read_lef -library $path} message]} {
            puts "ERROR $path: OpenROAD did not read the file ($message)"
            incr failed
            continue
        }
        set library [$db findLib $name]
        if {$library eq "NULL" || ![llength [$library getMasters]]} {
            puts "ERROR $path: no MACRO in file"
            incr failed
            continue
        }

        foreach master [$library getMasters] {
            set cell [$master getName]
            lappend found $cell
            if {$cell ni $cells} {
                puts "FAIL $cell: MACRO in $path is not in the cell list ($cells)"
                incr failed
                continue
            }
            if {[catch {check_macro $master} results]} {
                puts "ERROR $path: MACRO $cell: $results"
                incr failed
                continue
            }
            foreach result $results {
                lassign $result kind status name message
                if {$kind eq "pin"} {
                    incr checked
                }
                if {$status eq "FAIL"} {
                    incr failed
                }
                if {$status eq "FAIL" || $kind eq "cell" || $verbose} {
                    puts "$status $name: $message"
                }
            }
        }
    }

    # listed cells
    foreach cell $cells {
        if {$cell ni $found} {
            puts "FAIL $cell: no MACRO $cell in the LEF files read"
            incr failed
        }
    }

    puts "pincheck: $checked pins checked, $failed failed"
    return [expr {$failed ? 1 : 0}]
}

# Run under OpenROAD. A test suite may source the file into tclsh for the
# geometry procs, but tclsh running it as a script is refused.
if {[namespace exists ::ord]} {
    if {[catch {pincheck::main} status]} {
        puts "ERROR pincheck: $status"
        set status 1
    }
    exit $status
} elseif {[info exists ::argv0] &&
        [file normalize [info script]] eq [file normalize $::argv0]} {
    puts stderr "pincheck: the check reads LEF through OpenROAD and must run under it"
    puts stderr $pincheck::usage
    exit 2
}
