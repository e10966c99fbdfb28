# ----------------------------------------------------------------------------
# pincheck.tcl      Via1 pad and Metal2 track check of LEF pins
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. tech slice.tcl]

namespace eval pincheck {
    variable keywords {
        CLASS DIRECTION END FOREIGN MACRO OBS ORIGIN PIN POLYGON PORT RECT
        SHAPE SITE SIZE SYMMETRY USE
    }
    variable stream {}
    variable cursor 0
    variable open_blocks {}
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

proc pincheck::nm {value} {
    set scaled [expr {$value * 1000.0}]
    set whole [expr {round($scaled)}]
    if {abs($scaled - $whole) > 1e-6} {
        error "$value is not a whole number of nanometres"
    }
    return $whole
}

proc pincheck::um {nm} {
    set text [format %.4f [expr {$nm / 1000.0}]]
    return [string trimright [string trimright $text 0] .]
}

proc pincheck::is_number {word} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

proc pincheck::plan_nm {name} {
    return [nm [set ::plan::$name]]
}

# ----------------------------------------------------------------------------
# Tokens
# ----------------------------------------------------------------------------

proc pincheck::fail {line message} {
    throw [list PINCHECK $line] $message
}

proc pincheck::tokenize {path} {
    if {[catch {open $path r} channel]} {
        fail 0 "cannot read file ($channel)"
    }
    set text [read $channel]
    close $channel

    set result {}
    set number 0
    set last_line 0
    foreach line [split $text \n] {
        incr number
        foreach token [regexp -all -inline {"[^"]*"|#.*|;|[^\s;"#]+|"} $line] {
            if {[string index $token 0] eq "#"} break
            if {$token eq "\""} {
                fail $number "unterminated string"
            }
            lappend result [list $token $number]
            set last_line $number
        }
    }
    return [list $result $last_line]
}

proc pincheck::more {} {
    variable stream
    variable cursor
    return [expr {$cursor < [llength $stream]}]
}

proc pincheck::peek {} {
    variable stream
    variable cursor
    if {![more]} unterminated
    return [lindex $stream $cursor 0]
}

proc pincheck::line {} {
    variable stream
    variable cursor
    return [lindex $stream $cursor 1]
}

proc pincheck::unterminated {} {
    variable open_blocks
    if {![llength $open_blocks]} {
        fail 0 "unexpected end of file"
    }
    lassign [lindex $open_blocks end] kind name line
    fail $line "$kind $name has no END before the end of the file"
}

proc pincheck::take {} {
    variable stream
    variable cursor
    if {![more]} unterminated
    set token [lindex $stream $cursor 0]
    incr cursor
    return $token
}

# A keyword inside a statement means its semicolon is missing.
proc pincheck::statement {} {
    variable keywords
    set line [line]
    set words [list [take]]
    while {[set token [take]] ne ";"} {
        if {$token in $keywords} {
            fail $line "[lindex $words 0] has no ; before $token"
        }
        lappend words $token
    }
    return $words
}

proc pincheck::expect_words {words count line {most ""}} {
    if {$most eq ""} {
        set most $count
    }
    set found [llength $words]
    if {$found < $count || $found > $most} {
        fail $line "[lindex $words 0] has the wrong number of values in \"[join $words]\""
    }
}

proc pincheck::expect_numbers {words line} {
    foreach word [lrange $words 1 end] {
        if {![is_number $word]} {
            fail $line "[lindex $words 0] has \"$word\" where a number belongs"
        }
    }
}

proc pincheck::numbers {words line} {
    expect_numbers $words $line
    set result {}
    foreach word [lrange $words 1 end] {
        if {[catch {nm $word} value]} {
            fail $line $value
        }
        lappend result $value
    }
    return $result
}

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

proc pincheck::open_block {kind name line} {
    variable open_blocks
    lappend open_blocks [list $kind $name $line]
}

proc pincheck::close_block {} {
    variable open_blocks
    set open_blocks [lrange $open_blocks 0 end-1]
}

# END of a named block, such as END UNITS or END A.
proc pincheck::end_named {kind name} {
    set line [line]
    take
    set found [take]
    if {$found ne $name} {
        fail $line "$kind $name is closed by END $found"
    }
    close_block
}

# END of PORT or OBS carries no name. A name after it on the same line means
# a named block was closed while the PORT or OBS was still open.
proc pincheck::end_bare {kind} {
    set line [line]
    take
    if {[more] && [line] == $line} {
        fail $line "$kind is not closed before END [peek]"
    }
    close_block
}

proc pincheck::units {} {
    open_block UNITS "" [line]
    take
    while 1 {
        set line [line]
        switch -- [peek] {
            DATABASE {
                set words [statement]
                expect_words $words 3 $line
                if {[lindex $words 1] ne "MICRONS"} {
                    fail $line "DATABASE must read DATABASE MICRONS value"
                }
                expect_numbers [lrange $words 1 end] $line
            }
            END { end_named UNITS UNITS; return }
            default { fail $line "unknown statement [peek] in UNITS" }
        }
    }
}

proc pincheck::property_definitions {} {
    open_block PROPERTYDEFINITIONS "" [line]
    take
    while 1 {
        if {[peek] eq "END"} {
            end_named PROPERTYDEFINITIONS PROPERTYDEFINITIONS
            return
        }
        statement
    }
}

proc pincheck::site {} {
    set line [line]
    take
    set name [take]
    open_block SITE $name $line
    while 1 {
        set line [line]
        switch -- [peek] {
            CLASS - SIZE - SYMMETRY - PROPERTY { statement }
            END { end_named SITE $name; return }
            default { fail $line "unknown statement [peek] in SITE $name" }
        }
    }
}

proc pincheck::port {pin_name} {
    open_block PORT "of $pin_name" [line]
    take
    set layer ""
    set rects {}
    while 1 {
        set line [line]
        switch -- [peek] {
            LAYER {
                set words [statement]
                expect_words $words 2 $line
                set layer [lindex $words 1]
            }
            RECT {
                set words [statement]
                expect_words $words 5 $line
                lassign [numbers $words $line] x1 y1 x2 y2
                if {$layer eq ""} {
                    fail $line "RECT before any LAYER"
                }
                lappend rects [list $layer \
                    [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                    [expr {max($x1, $x2)}] [expr {max($y1, $y2)}] $line]
            }
            POLYGON {
                fail $line "POLYGON in pin $pin_name is not supported"
            }
            END { end_bare PORT; return $rects }
            default { fail $line "unknown statement [peek] in PORT" }
        }
    }
}

proc pincheck::obs {} {
    open_block OBS "" [line]
    take
    while 1 {
        set line [line]
        switch -- [peek] {
            LAYER - RECT - POLYGON { statement }
            END { end_bare OBS; return }
            default { fail $line "unknown statement [peek] in OBS" }
        }
    }
}

proc pincheck::pin {} {
    set line [line]
    take
    set name [take]
    open_block PIN $name $line
    set pin [dict create name $name line $line use "" rects {}]
    while 1 {
        set line [line]
        set word [peek]
        switch -glob -- $word {
            DIRECTION { expect_words [statement] 2 $line 3 }
            SHAPE - NETEXPR { expect_words [statement] 2 $line }
            PROPERTY - ANTENNA* { statement }
            USE {
                set words [statement]
                expect_words $words 2 $line
                dict set pin use [lindex $words 1]
            }
            PORT { dict lappend pin rects {*}[port $name] }
            END { end_named PIN $name; return $pin }
            PIN - MACRO { fail $line "PIN $name has no END before $word" }
            default { fail $line "unknown statement $word in PIN $name" }
        }
    }
}

proc pincheck::macro {} {
    set line [line]
    take
    set name [take]
    open_block MACRO $name $line
    set macro [dict create name $name line $line pins {}]
    while 1 {
        set line [line]
        switch -- [peek] {
            CLASS { expect_words [statement] 2 $line 3 }
            FOREIGN { expect_words [statement] 2 $line 5 }
            SYMMETRY { expect_words [statement] 2 $line 4 }
            SITE { expect_words [statement] 2 $line }
            PROPERTY { statement }
            ORIGIN {
                set words [statement]
                expect_words $words 3 $line
                dict set macro origin [numbers $words $line]
            }
            SIZE {
                set words [statement]
                expect_words $words 4 $line
                if {[lindex $words 2] ne "BY"} {
                    fail $line "SIZE must read SIZE width BY height"
                }
                dict set macro size [numbers [lreplace $words 2 2] $line]
            }
            PIN { dict lappend macro pins [pin] }
            MACRO { fail $line "MACRO $name has no END before the next MACRO" }
            OBS { obs }
            END { end_named MACRO $name; return $macro }
            default { fail $line "unknown statement [peek] in MACRO $name" }
        }
    }
}

# ----------------------------------------------------------------------------
# File
# ----------------------------------------------------------------------------

proc pincheck::parse {path} {
    variable stream
    variable cursor 0
    variable open_blocks {}
    lassign [tokenize $path] stream last_line

    set macros {}
    while {[more]} {
        set line [line]
        switch -- [peek] {
            VERSION - NAMESCASESENSITIVE - BUSBITCHARS - DIVIDERCHAR -
            NOWIREEXTENSIONATPIN {
                expect_words [statement] 2 $line
            }
            UNITS { units }
            PROPERTYDEFINITIONS { property_definitions }
            SITE { site }
            MACRO { lappend macros [macro] }
            END {
                take
                if {[set found [take]] ne "LIBRARY"} {
                    fail $line "END $found outside any block"
                }
                if {[more]} {
                    fail [line] "text after END LIBRARY"
                }
            }
            default { fail $line "unknown statement [peek]" }
        }
    }

    if {![llength $macros]} {
        fail $last_line "no MACRO in file"
    }
    return $macros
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
    set m2_pitch   [plan_nm m2_pitch]
    set m1_pitch   [plan_nm m1_pitch]
    set lo         $::plan::m1_pin_lo
    set hi         $::plan::m1_pin_hi
    set rail_space [plan_nm rail_space]
    set vss_top    [expr {[plan_nm rail_width] / 2}]
    set vdd_bottom [expr {[plan_nm height] - $vss_top}]
    set long       [expr {[plan_nm via1_cut] + 2 * [plan_nm via1_end]}]
    set short      [expr {[plan_nm via1_cut] + 2 * [plan_nm via1_side]}]
    set top_track  [expr {[plan_nm height] / $m1_pitch}]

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
# Checks
# ----------------------------------------------------------------------------

proc pincheck::macro_problems {macro} {
    set problems {}
    if {![dict exists $macro origin]} {
        lappend problems "no ORIGIN"
    } elseif {[dict get $macro origin] ne {0 0}} {
        lappend problems "ORIGIN is [join [lmap v [dict get $macro origin] {um $v}]], not 0 0"
    }

    if {![dict exists $macro size]} {
        lappend problems "no SIZE"
        return $problems
    }
    lassign [dict get $macro size] width height
    set site [plan_nm site_width]
    if {$width <= 0 || $width % $site != 0} {
        lappend problems "SIZE width [um $width] is not a multiple of [um $site]"
    }
    if {$height != [plan_nm height]} {
        lappend problems "SIZE height [um $height] is not the row height [um [plan_nm height]]"
    }
    return $problems
}

proc pincheck::check_pin {pin tracks} {
    set grid     [plan_nm grid]
    set m2_pitch [plan_nm m2_pitch]
    set problems {}

    foreach rect [dict get $pin rects] {
        lassign $rect layer x1 y1 x2 y2 line
        foreach value [list $x1 $y1 $x2 $y2] {
            if {$value % $grid != 0} {
                lappend problems "RECT at line $line is off the [um $grid] grid"
                break
            }
        }
        if {$x1 == $x2 || $y1 == $y2} {
            lappend problems "RECT at line $line has no area"
        }
    }
    if {[llength $problems]} {
        return [list 0 $problems]
    }

    set metal1 {}
    set metal2 {}
    foreach rect [dict get $pin rects] {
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
proc pincheck::check_macro {macro} {
    set cell [dict get $macro name]
    set problems [macro_problems $macro]
    set signals {}
    foreach pin [dict get $macro pins] {
        if {[dict get $pin use] ni {POWER GROUND}} {
            lappend signals $pin
        }
    }

    if {![llength $signals]} {
        if {[llength $problems]} {
            return [list [list cell FAIL $cell [join $problems {; }]]]
        }
        return [list [list cell PASS $cell "no signal pins"]]
    }

    set results {}
    foreach pin $signals {
        set name $cell/[dict get $pin name]
        if {[llength $problems]} {
            lappend results [list pin FAIL $name [join $problems {; }]]
            continue
        }
        set tracks [expr {[lindex [dict get $macro size] 0] / [plan_nm m2_pitch]}]
        lassign [check_pin $pin $tracks] good messages
        lappend results [list pin [expr {$good ? "PASS" : "FAIL"}] $name [join $messages {; }]]
    }
    return $results
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc pincheck::main {arguments} {
    set verbose 0
    set files {}
    foreach argument $arguments {
        if {$argument eq "-v"} {
            set verbose 1
        } elseif {[string match -* $argument]} {
            puts stderr "pincheck: unknown option $argument"
            set files {}
            break
        } else {
            lappend files $argument
        }
    }
    if {![llength $files]} {
        puts stderr "usage: tclsh pincheck.tcl \[-v\] FILE.lef ..."
        return 2
    }

    set checked 0
    set failed 0
    foreach path $files {
        if {[catch {parse $path} macros options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "PINCHECK" && [lindex $code 1] > 0} {
                puts "ERROR $path:[lindex $code 1]: $macros"
            } else {
                puts "ERROR $path: $macros"
            }
            incr failed
            continue
        }

        foreach macro $macros {
            if {[catch {check_macro $macro} results]} {
                puts "ERROR $path: MACRO [dict get $macro name]: $results"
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

    puts "pincheck: $checked pins checked, $failed failed"
    return [expr {$failed ? 1 : 0}]
}

if {[info exists ::argv0] &&
        [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [pincheck::main $::argv]
}
