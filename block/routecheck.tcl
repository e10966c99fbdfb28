# ----------------------------------------------------------------------------
# routecheck.tcl      detailed-route violations and pin access of a block
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] tech slice.tcl]

namespace eval routecheck {
    variable usage [join {
        "usage: ST_ODB=ROUTED.odb ST_DRC=REPORT.rpt openroad -no_init -no_splash -exit block/routecheck.tcl"
        "ST_DRC is the report that detailed_route -output_drc wrote for the same run."
    } \n]
    variable failures {}
}

proc routecheck::plural {number noun} {
    return "$number $noun[expr {$number == 1 ? {} : {s}}]"
}

proc routecheck::fail {message} {
    variable failures
    lappend failures $message
    puts "FAIL $message"
}

# ----------------------------------------------------------------------------
# Violation report
# ----------------------------------------------------------------------------

# The router writes three lines for each violation and nothing else, so an
# empty report means no violation. Any other line, or a violation cut short,
# is returned as a problem and never read past.
proc routecheck::parse_report {text} {
    set number {(-?[0-9]+(?:\.[0-9]+)?)}
    set bbox "^\\s+bbox = \\(\\s*$number,\\s*$number\\s*\\) - \\(\\s*$number,\\s*$number\\s*\\) on Layer (\\S+)\$"

    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    set violations {}
    set problems {}
    set expect type
    set current {}
    set index 0
    foreach line $lines {
        incr index
        switch -- $expect {
            type {
                if {[regexp {^violation type: (\S.*)$} $line -> type]} {
                    set current [dict create type [string trim $type] line $index]
                    set expect srcs
                    continue
                }
            }
            srcs {
                if {[regexp {^\s+srcs:(.*)$} $line -> sources]} {
                    dict set current sources [string trim $sources]
                    set expect bbox
                    continue
                }
            }
            bbox {
                if {[regexp $bbox $line -> x1 y1 x2 y2 layer]} {
                    dict set current box [list $x1 $y1 $x2 $y2]
                    dict set current layer $layer
                    lappend violations $current
                    set expect type
                    continue
                }
            }
        }
        set wanted [dict get {type "violation type:" srcs "srcs:" bbox "bbox = ... on Layer"} $expect]
        lappend problems "line $index is not understood (expected '$wanted'): '[string range $line 0 79]'"
        return [list $violations $problems]
    }
    if {$expect ne "type"} {
        lappend problems "the report ends inside the violation of line [dict get $current line]"
    }
    return [list $violations $problems]
}

proc routecheck::describe {violation} {
    lassign [dict get $violation box] x1 y1 x2 y2
    set sources [dict get $violation sources]
    if {$sources eq ""} {
        set sources "no source named"
    }
    return "[dict get $violation type] on [dict get $violation layer] at ($x1, $y1) - ($x2, $y2), $sources"
}

proc routecheck::read_report {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {![file isfile $path]} {
        error "$path: not a file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Routed database
# ----------------------------------------------------------------------------

proc routecheck::marker_count {block} {
    foreach category [$block getMarkerCategories] {
        if {[$category getName] eq "DRC"} {
            return [$category getMarkerCount]
        }
    }
    return ""
}

# Return the pins of signal nets that have no preferred access point, and
# the number of pins checked.
proc routecheck::pins_without_access {block} {
    set checked 0
    set missing {}
    foreach instance [$block getInsts] {
        foreach iterm [$instance getITerms] {
            if {[$iterm getSigType] in {POWER GROUND}} continue
            if {[$iterm getNet] eq "NULL"} continue
            incr checked
            if {![llength [$iterm getPrefAccessPoints]]} {
                set master [[$instance getMaster] getName]
                lappend missing "[$instance getName]/[[$iterm getMTerm] getName] ($master)"
            }
        }
    }
    return [list $checked $missing]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc routecheck::refuse {message} {
    variable usage
    puts stderr "routecheck: $message"
    puts stderr $usage
    return -code return 2
}

proc routecheck::main {} {
    variable failures

    if {[catch {plan::check_kit} message]} {
        puts stderr "routecheck: $message"
        return 2
    }
    foreach name {ST_ODB ST_DRC} {
        if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
            refuse "$name is not set"
        }
    }
    set database [string trim $::env(ST_ODB)]
    set report [string trim $::env(ST_DRC)]
    set violations {}
    set read 0
    set state "report not read"

    # report
    if {[catch {read_report $report} text]} {
        fail "report $text"
    } else {
        lassign [parse_report $text] violations problems
        foreach problem $problems {
            fail "report $report: $problem"
        }
        if {[llength $problems]} {
            set state "report not understood"
        } else {
            set read 1
            set state [plural [llength $violations] violation]
        }
        set number 0
        foreach violation $violations {
            fail "violation [incr number]: [describe $violation]"
        }
    }

    # database
    set checked 0
    if {![file isfile $database]} {
        fail "database $database: no such file"
    } elseif {[catch {read_db $database} message]} {
        fail "database $database: OpenROAD did not read it ($message)"
    } elseif {[set block [ord::get_db_block]] eq "NULL"} {
        fail "database $database: no block"
    } else {
        set markers [marker_count $block]
        if {$markers eq ""} {
            fail "database $database: no DRC markers, so detailed_route did not finish on it"
        } elseif {$read && $markers != [llength $violations]} {
            fail "database $database: [plural $markers {DRC marker}], but the report lists [plural [llength $violations] violation]"
        }
        lassign [pins_without_access $block] checked missing
        if {!$checked} {
            fail "database $database: no instance pin on a signal net"
        }
        foreach pin $missing {
            fail "pin $pin: no access point"
        }
    }

    set total [llength $failures]
    set verdict [expr {$total ? "FAIL" : "PASS"}]
    puts "routecheck: $verdict, $state, [plural $checked {signal pin}] checked, $total failed"
    return [expr {$total ? 1 : 0}]
}

# Run under OpenROAD. A test suite may source the file into tclsh for the
# report reader, but tclsh running it as a script is refused.
if {[namespace exists ::ord]} {
    if {[catch {routecheck::main} status]} {
        puts "FAIL routecheck stopped: $status"
        puts "routecheck: FAIL, the check did not finish"
        set status 1
    }
    exit $status
} elseif {[info exists ::argv0] &&
        [file normalize [info script]] eq [file normalize $::argv0]} {
    puts stderr "routecheck: the check reads the database through OpenROAD and must run under it"
    puts stderr $routecheck::usage
    exit 2
}
