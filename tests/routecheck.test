# ----------------------------------------------------------------------------
# routecheck.test      tests of the route check
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root block routecheck.tcl]
set cases   [file join $root tests cases routecheck]
set pdk     /opt/pdk
if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
    set pdk $::env(PDK_ROOT)
}

source $script

set scratch [exec mktemp -d]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Run a command, return its exit status and output lines, and keep the
# lines in ::lines.
proc run_command {command} {
    set channel [open |[concat $command [list 2>@1]] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "error: $message"}]
    }
    set ::lines [split [string trimright $output \n] \n]
    return [list $status $::lines]
}

# Run the check under OpenROAD on a database of the scratch folder and a
# report of the cases, or on the paths given with -odb and -drc.
proc run_check {database report args} {
    set environment [dict create \
        ST_ODB [file join $::scratch $database] \
        ST_DRC [file join $::cases $report]]
    foreach {option value} $args {
        switch -- $option {
            -odb   { dict set environment ST_ODB $value }
            -drc   { dict set environment ST_DRC $value }
            -kit   { dict set environment KIT $value }
            -unset { dict unset environment $value }
            default { error "run_check: unknown option $option" }
        }
    }
    set command [list env -u ST_ODB -u ST_DRC -u KIT]
    dict for {name value} $environment {
        lappend command $name=$value
    }
    lappend command openroad -no_init -no_splash -exit $::script
    return [run_command $command]
}

# Exit status, last line, and whether any FAIL line matches the pattern.
proc outcome {pattern args} {
    lassign [run_check {*}$args] status lines
    set failures [lsearch -all -inline -regexp $lines {^FAIL }]
    return [list $status [lindex $lines end] [expr {[lsearch -regexp $failures $pattern] >= 0}]]
}

proc failures {} {
    return [llength [lsearch -all -regexp $::lines {^FAIL }]]
}

# ----------------------------------------------------------------------------
# Case databases
# ----------------------------------------------------------------------------

# Built once for the file: the two-buffer case before detailed routing,
# after it, and after it with one pin's access points removed.
lassign [run_command [list env PDK_ROOT=$pdk ST_OUT=$scratch \
    openroad -no_init -no_splash -exit [file join $cases build.tcl]]] built build_lines
set databases {unrouted.odb clean.odb unreachable.odb clean.rpt noblock.odb nosignal.odb}

test routecheck-0.1 {case databases built} -body {
    list $built [lmap name $databases {file exists [file join $scratch $name]}]
} -result {0 {1 1 1 1 1 1}}

# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

test routecheck-1.1 {report with zero violations passes} -body {
    outcome {} clean.odb zero_violations.rpt
} -result {0 {routecheck: PASS, 0 violations, 4 signal pins checked, 0 failed} 0}

test routecheck-1.2 {the router's own report of the case passes} -body {
    lindex [run_check clean.odb {} -drc [file join $scratch clean.rpt]] 0
} -result 0

test routecheck-1.3 {report with one violation fails} -body {
    list {*}[outcome {^FAIL violation 1: Short on Metal2 at \(8\.1400, 5\.0000\) - \(8\.3400, 5\.2000\), net:middle net:out$} \
                 clean.odb one_violation.rpt] \
         [failures]
} -result {1 {routecheck: FAIL, 1 violation, 4 signal pins checked, 2 failed} 1 2}

test routecheck-1.4 {report that disagrees with the database's markers} -body {
    lindex [outcome {: 0 DRC markers, but the report lists 1 violation$} clean.odb one_violation.rpt] 2
} -result 1

# ----------------------------------------------------------------------------
# Pin access
# ----------------------------------------------------------------------------

test routecheck-2.1 {pin with no access point fails} -body {
    list {*}[outcome {^FAIL pin load/A \(case_buf\): no access point$} unreachable.odb zero_violations.rpt] \
         [failures]
} -result {1 {routecheck: FAIL, 0 violations, 4 signal pins checked, 1 failed} 1 1}

test routecheck-2.2 {database from before detailed routing fails} -body {
    list {*}[outcome {: no DRC markers, so detailed_route did not finish on it$} unrouted.odb zero_violations.rpt] \
         [failures]
} -result {1 {routecheck: FAIL, 0 violations, 4 signal pins checked, 5 failed} 1 5}

test routecheck-2.3 {database with no block fails} -body {
    list {*}[outcome {^FAIL database .*noblock\.odb: no block$} noblock.odb zero_violations.rpt] \
         [failures]
} -result {1 {routecheck: FAIL, 0 violations, 0 signal pins checked, 1 failed} 1 1}

test routecheck-2.4 {block with no pin on a signal net fails} -body {
    list {*}[outcome {^FAIL database .*nosignal\.odb: no instance pin on a signal net$} nosignal.odb zero_violations.rpt] \
         [failures]
} -result {1 {routecheck: FAIL, 0 violations, 0 signal pins checked, 1 failed} 1 1}

# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------

test routecheck-3.1 {missing report fails} -body {
    outcome {^FAIL report .*absent\.rpt: no such file$} clean.odb absent.rpt
} -result {1 {routecheck: FAIL, report not read, 4 signal pins checked, 1 failed} 1}

test routecheck-3.2 {violation without its box fails} -body {
    outcome {^FAIL report .*garbled\.rpt: line 3 is not understood \(expected 'bbox = \.\.\. on Layer'\)} \
        clean.odb garbled.rpt
} -result {1 {routecheck: FAIL, report not understood, 4 signal pins checked, 1 failed} 1}

test routecheck-3.3 {report cut off inside a violation fails} -body {
    outcome {^FAIL report .*truncated\.rpt: the report ends inside the violation of line 1$} \
        clean.odb truncated.rpt
} -result {1 {routecheck: FAIL, report not understood, 4 signal pins checked, 1 failed} 1}

test routecheck-3.4 {line of another format fails} -body {
    outcome {^FAIL report .*unknown_line\.rpt: line 1 is not understood \(expected 'violation type:'\)} \
        clean.odb unknown_line.rpt
} -result {1 {routecheck: FAIL, report not understood, 4 signal pins checked, 1 failed} 1}

test routecheck-3.5 {missing database fails} -body {
    outcome {^FAIL database .*absent\.odb: no such file$} absent.odb zero_violations.rpt
} -result {1 {routecheck: FAIL, 0 violations, 0 signal pins checked, 1 failed} 1}

test routecheck-3.6 {file that is no database fails} -body {
    outcome {^FAIL database .*cells\.lef: OpenROAD did not read it} \
        {} zero_violations.rpt -odb [file join $cases cells.lef]
} -result {1 {routecheck: FAIL, 0 violations, 0 signal pins checked, 1 failed} 1}

test routecheck-3.7 {report folder in place of a file fails} -body {
    outcome {^FAIL report .*routecheck: not a file$} clean.odb {} -drc $cases
} -result {1 {routecheck: FAIL, report not read, 4 signal pins checked, 1 failed} 1}

test routecheck-3.8 {no report named} -body {
    lindex [run_check clean.odb {} -unset ST_DRC] 0
} -result 2

test routecheck-3.9 {run by tclsh instead of OpenROAD} -body {
    list [lindex [run_command [list [info nameofexecutable] $script]] 0] \
         [expr {[lsearch -regexp $::lines {must run under it}] >= 0}]
} -result {2 1}

test routecheck-3.10 {a kit other than ihp-sg13g2} -body {
    lassign [run_check clean.odb zero_violations.rpt -kit nokit] status lines
    list $status $lines
} -result {2 {{routecheck: kit 'nokit' is not supported; the library is drawn for ihp-sg13g2 only}}}

test routecheck-3.11 {the kit named ihp-sg13g2 passes} -body {
    lindex [run_check clean.odb zero_violations.rpt -kit ihp-sg13g2] 0
} -result 0

# ----------------------------------------------------------------------------
# Report reader
# ----------------------------------------------------------------------------

test routecheck-4.1 {empty text holds no violation} -body {
    routecheck::parse_report ""
} -result {{} {}}

test routecheck-4.2 {violations in order} -body {
    set text "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = (1.0000, 2.0000) - (3.0000, 4.0000) on Layer Metal2\n"
    append text "violation type: Metal3 spacing\n\tsrcs: \n\tbbox = (-1.5, 0) - (0.5, 0.2) on Layer Metal3\n"
    lassign [routecheck::parse_report $text] violations problems
    list [lmap violation $violations {routecheck::describe $violation}] $problems
} -result {{{Short on Metal2 at (1.0000, 2.0000) - (3.0000, 4.0000), net:a net:b} {Metal3 spacing on Metal3 at (-1.5, 0) - (0.5, 0.2), no source named}} {}}

test routecheck-4.3 {blank line between violations} -body {
    set text "violation type: Short\n\tsrcs: net:a\n\tbbox = (1, 2) - (3, 4) on Layer Metal2\n\n"
    lindex [routecheck::parse_report $text] 1
} -result {{line 4 is not understood (expected 'violation type:'): ''}}

test routecheck-4.4 {box with a word in place of a number} -body {
    set text "violation type: Short\n\tsrcs: net:a\n\tbbox = (1, wide) - (3, 4) on Layer Metal2\n"
    llength [lindex [routecheck::parse_report $text] 1]
} -result 1

file delete -force $scratch
cleanupTests
