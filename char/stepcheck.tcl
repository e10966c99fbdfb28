# ----------------------------------------------------------------------------
# stepcheck.tcl      one arc's tables at two maximum time steps
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {corners cells deck ngspice measure} {
    source [file join $root char $file.tcl]
}

namespace eval stepcheck {
    variable limits signoff/stlib.limits.toml
    variable runs   build/char/stepcheck
    variable fine   1e-12
}

proc stepcheck::fail {message} {
    puts stderr "stepcheck: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Greatest difference of two tables
# ----------------------------------------------------------------------------

# returns {difference_ps i j coarse_ns fine_ns}
proc stepcheck::greatest {coarse fine} {
    if {![llength $coarse] || [llength $coarse] != [llength $fine]} {
        error "tables of the two steps differ in size"
    }
    foreach row_coarse $coarse row_fine $fine {
        if {[llength $row_coarse] != [llength $row_fine]} {
            error "tables of the two steps differ in size"
        }
        foreach value [concat $row_coarse $row_fine] {
            if {![string is double -strict $value]} {
                error "table entry '$value' is not a number"
            }
        }
    }

    set result {-1 0 0 0 0}
    set i 0
    foreach row_coarse $coarse row_fine $fine {
        set j 0
        foreach a $row_coarse b $row_fine {
            set difference [expr {abs($a - $b) * 1e3}]
            if {$difference > [lindex $result 0]} {
                set result [list $difference $i $j $a $b]
            }
            incr j
        }
        incr i
    }
    return $result
}

proc stepcheck::picoseconds {step} {
    return "[format %.4g [expr {$step * 1e12}]] ps"
}

proc stepcheck::report {label coarse fine steps} {
    lassign [greatest $coarse $fine] difference i j a b
    lassign $steps step_coarse step_fine
    puts [format "%-6s %8.3f ps  at t%d_%d (slew %.4g ns, load %.4g pF)  %.4f ns at %s, %.4f ns at %s" \
        $label $difference $i $j [lindex $measure::slews $i] [lindex $measure::loads $j] \
        $a [picoseconds $step_coarse] $b [picoseconds $step_fine]]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc stepcheck::main {argv} {
    global root
    variable limits
    variable runs
    variable fine

    if {[llength $argv] != 3} {
        fail "usage: tclsh char/stepcheck.tcl CELL ARC_INDEX CORNER"
    }
    lassign $argv cell index name
    if {[catch {plan::kit_folder} message]} {
        fail $message
    }
    if {[catch {corners::find [corners::read [file join $root $limits]] $name} corner]} {
        fail $corner
    }
    if {[catch {cells::describe $cell} description]} {
        fail $description
    }
    set arcs [dict get $description arcs]
    if {![string is integer -strict $index] || $index < 0 || $index >= [llength $arcs]} {
        fail "$cell has arcs 0 to [expr {[llength $arcs] - 1}], not '$index'"
    }
    set arc [lindex $arcs $index]
    set netlist [file join $root build extracted $cell.spice]

    # two decks of the same arc
    set coarse $deck::step_max
    set base [file join $root $runs ${cell}_${name}_arc$index]
    set jobs {}
    foreach step [list $coarse $fine] {
        set deck::step_max $step
        if {[catch {deck::arc $cell $description $arc $corner $netlist $measure::slews $measure::loads} made]} {
            fail $made
        }
        lassign $made text t_edge
        lappend jobs [list [file join $base max[string map {" " ""} [picoseconds $step]]] $text]
    }
    set deck::step_max $coarse

    # Each run is timed around its own run_all, one at a time, because the
    # pool's own timer stops when ngspice lets go of the pipe at its start.
    set logs [dict create]
    set seconds {}
    foreach job $jobs {
        set started [clock milliseconds]
        if {[catch {ngspice::run_all [list $job] 1} log]} {
            fail $log
        }
        lappend seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        set logs [dict merge $logs $log]
    }

    # tables of both runs
    set expected [dict create]
    for {set i 0} {$i < [llength $measure::slews]} {incr i} {
        for {set j 0} {$j < [llength $measure::loads]} {incr j} {
            dict set expected t${i}_$j 7
        }
    }
    set tables {}
    foreach job $jobs {
        set folder [lindex $job 0]
        set where "$cell at $name, arc $index, [file tail $folder]"
        if {[catch {
            set found [ngspice::results [dict get $logs $folder] $expected $where]
            measure::arc_tables $found $arc $corner $t_edge
        } result]} {
            fail $result
        }
        lappend tables $result
    }
    lassign $tables coarse_tables fine_tables
    lassign $seconds coarse_seconds fine_seconds

    # greatest differences and run times
    set when [dict get $arc when]
    puts "stepcheck: $cell arc $index ([dict get $arc name][expr {$when eq "" ? "" : " when $when"}]) at $name"
    set steps [list $coarse $fine]
    report delay [dict get $coarse_tables delay] [dict get $fine_tables delay] $steps
    report slew  [dict get $coarse_tables slew]  [dict get $fine_tables slew]  $steps
    puts [format "time   %8.1f s   at a %s maximum step" $coarse_seconds [picoseconds $coarse]]
    puts [format "time   %8.1f s   at a %s maximum step" $fine_seconds [picoseconds $fine]]
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    cd $root
    stepcheck::main $argv
}
