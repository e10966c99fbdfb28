# ----------------------------------------------------------------------------
# ring.tcl      figures of one ring run from its ngspice log
# ----------------------------------------------------------------------------

namespace eval ring {
    variable numbers {supply stages transactions inverters periods idle_current fo4_first fo4_last}
    variable edges   {time_first time_last charge_first charge_last}

    # pulses of the one-token run by rails of a channel, each as node, start
    # and end: S0 low and A high of st_sstfb_1, A low and G high of st_gasp_1
    variable pulses {
        2 {s s_fall s_rise a a_rise a_fall}
        1 {a a_fall a_rise g g_rise g_fall}
    }
}

# ----------------------------------------------------------------------------
# Log reader
# ----------------------------------------------------------------------------

# log reader shared by the bench scripts
source [file join [file dirname [file normalize [info script]]] log.tcl]
namespace eval ring { namespace import ::benchlog::lines ::benchlog::value ::benchlog::number }

# rails of a channel: 1 for a single wire (st_gasp_1), whose decks print
# rails = 1, or 2 for a 1-of-2 channel, whose decks print no rails line
proc ring::rails {found} {
    if {![dict exists $found rails]} {
        return 2
    }
    set rails [number $found rails]
    if {$rails != 1 && $rails != 2} {
        error "rails is [format %g $rails], not 1 or 2"
    }
    return [expr {int($rails)}]
}

# rings of the log, each with its count of tokens of value 1, in the log's
# order; every ring must hold the run's count of tokens, and a run of 1-of-2
# rings must hold tokens of both values
proc ring::rings {found tokens rails} {
    set rings [dict create]
    foreach name [dict keys $found] {
        if {![regexp {^(\w+)_tokens$} $name -> ring]} {
            continue
        }
        set held [number $found $name]
        if {$held != $tokens} {
            error "ring $ring holds [format %g $held] tokens, not $tokens"
        }
        if {$rails == 1} {
            if {[dict exists $found ${ring}_ones]} {
                error "ring $ring of a one-wire channel holds tokens of value 1"
            }
            dict set rings $ring 0
            continue
        }
        set ones [number $found ${ring}_ones]
        if {$ones != round($ones) || $ones < 0 || $ones > $tokens} {
            error "ring $ring holds [format %g $ones] tokens of value 1, not a whole number from 0 to $tokens"
        }
        dict set rings $ring [expr {int($ones)}]
    }
    if {![dict size $rings]} {
        error "the log holds no ring"
    }
    if {$rails == 1} {
        return $rings
    }
    set ones [dict values $rings]
    if {[tcl::mathfunc::max {*}$ones] == 0} {
        error "the run holds no token of value 1"
    }
    if {[tcl::mathfunc::min {*}$ones] == $tokens} {
        error "the run holds no token of value 0"
    }
    return $rings
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# cycle in seconds and energy in joules of one ring, or {} when it stopped
# before its last counted transaction
proc ring::cycle_energy {found ring stages transactions leakage supply} {
    variable edges
    foreach edge $edges {
        set $edge [value $found ${ring}_$edge]
        if {[set $edge] eq "failed"} {
            return {}
        }
    }
    set window [expr {$time_last - $time_first}]
    if {$window <= 0} {
        error "ring $ring ends its count at [format %.6g $time_last] s, before its start at [format %.6g $time_first] s"
    }
    set charge [expr {$charge_last - $charge_first - $stages * $leakage * $window}]
    if {$charge <= 0} {
        error "ring $ring draws no charge over its count"
    }
    return [list [expr {$window / $transactions}] [expr {$charge * $supply / ($transactions * $stages)}]]
}

# the figures of the log of a run whose rings each hold tokens, as a list of
# name value pairs in print order; a figure that rests on a ring which
# stopped is left out, and verdict is then 0
proc ring::figures {tokens log} {
    variable numbers
    variable pulses
    if {![string is integer -strict $tokens] || $tokens < 1} {
        error "the token count is '$tokens', not a whole number above zero"
    }
    set found [lines $log]
    foreach name $numbers {
        set $name [number $found $name]
    }
    foreach name {supply stages transactions inverters periods} {
        if {[set $name] <= 0} {
            error "$name is [format %g [set $name]], not above zero"
        }
    }

    # rings
    set rails [rails $found]
    set rings [rings $found $tokens $rails]
    set complete 1
    set cycles {}
    set energies {}
    set each_ring {}
    foreach ring [dict keys $rings] {
        set result [cycle_energy $found $ring $stages $transactions $idle_current $supply]
        if {![llength $result]} {
            set complete 0
            continue
        }
        lassign $result cycle energy
        lappend cycles $cycle
        lappend energies $energy
        lappend each_ring ${ring}_cycle_ps [expr {$cycle * 1e12}] ${ring}_energy_fj [expr {$energy * 1e15}]
    }

    # reference
    set figures {}
    set fo4 [expr {($fo4_last - $fo4_first) / $periods / (2 * $inverters)}]
    if {$fo4 <= 0} {
        error "the reference ends its periods before it starts them"
    }
    if {$complete} {
        lappend figures cycle_ps [expr {[tcl::mathfunc::min {*}$cycles] * 1e12}]
        lappend figures energy_fj [expr {[tcl::mathfunc::max {*}$energies] * 1e15}]
        if {$tokens == 1} {
            lappend figures latency_ps [expr {[tcl::mathfunc::max {*}$cycles] / $stages * 1e12}]
        }
    }
    lappend figures fo4_ps [expr {$fo4 * 1e12}]

    # three-inverter ring of the GasP decks
    if {$rails == 1} {
        set ring3 [expr {([number $found ring3_last] - [number $found ring3_first]) / $periods}]
        if {$ring3 <= 0} {
            error "the three-inverter ring ends its periods before it starts them"
        }
        lappend figures ring3_ps [expr {$ring3 * 1e12}]
    }
    lappend figures verdict $complete

    # pulses, one-token run only
    if {$tokens == 1} {
        set times {}
        foreach {node start stop} [dict get $pulses $rails] {
            lappend times $node [value $found $start] [value $found $stop]
        }
        if {"failed" ni $times} {
            foreach {node start stop} $times {
                set width [expr {$stop - $start}]
                if {$width <= 0} {
                    error "the pulse of $node ends before it starts"
                }
                lappend figures ${node}_pulse_ps [expr {$width * 1e12}] ${node}_pulse_fo4 [expr {$width / $fo4}]
            }
        }
    }
    return [concat $figures $each_ring]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc ring::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh bench/ring.tcl TOKENS RUN_LOG"
        return 2
    }
    lassign $arguments tokens path
    benchlog::report ring.tcl [list $path] [list ring::figures $tokens]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [ring::main $::argv]
}
