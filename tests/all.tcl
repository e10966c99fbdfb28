# ----------------------------------------------------------------------------
# all.tcl      runs every test file and tallies the results
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]

# ----------------------------------------------------------------------------
# Known misses
# ----------------------------------------------------------------------------

proc read_misses {path} {
    set channel [open $path r]
    set misses [dict create]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

# ----------------------------------------------------------------------------
# One test file
# ----------------------------------------------------------------------------

# Source the file in its own interpreter and return {name outcome} pairs.
# The test command is wrapped so that every test reports its own outcome,
# because tcltest keeps only totals.
proc run_file {path misses} {
    set child [interp create]
    $child hide exit
    $child eval [list set ::argv {}]
    $child eval [list set ::results {}]
    $child eval [list set ::testdir [file dirname $path]]
    $child eval [list set ::misses $misses]
    $child eval {
        package require tcltest 2
        ::tcltest::configure -testdir $::testdir
        rename ::tcltest::test ::tcltest::OriginalTest

        # A listed miss prints its failure under a line that names it as
        # listed, so the dump is not read as a failure of the run.
        proc ::tcltest::listed {name args} {
            set saved [::tcltest::outputChannel]
            close [file tempfile path]
            ::tcltest::outputChannel $path
            set code [catch {uplevel 2 [list ::tcltest::OriginalTest $name {*}$args]} result options]
            ::tcltest::outputChannel $saved
            set channel [open $path r]
            set dump [read $channel]
            close $channel
            file delete $path
            if {$dump ne ""} {
                puts $saved "==== listed miss $name, which does not fail the run: [dict get $::misses $name]"
                puts -nonewline $saved $dump
            }
            return -options $options $result
        }

        proc ::tcltest::test {name args} {
            variable numTests
            set before [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
            if {[dict exists $::misses $name]} {
                set code [catch {::tcltest::listed $name {*}$args} result options]
            } else {
                set code [catch {uplevel 1 [list ::tcltest::OriginalTest $name {*}$args]} result options]
            }
            lassign $before passed failed skipped
            if {$numTests(Failed) > $failed} {
                lappend ::results [list $name failed]
            } elseif {$numTests(Passed) > $passed} {
                lappend ::results [list $name passed]
            } elseif {$numTests(Skipped) > $skipped} {
                lappend ::results [list $name skipped]
            } else {
                lappend ::results [list $name undecided]
            }
            return -options $options $result
        }
    }

    set directory [pwd]
    set file [file tail $path]
    if {[catch {$child eval [list source $path]} message]} {
        puts "$file: error at top level: $message"
        set results [$child eval {set ::results}]
        lappend results [list $file "error at top level"]
    } else {
        set results [$child eval {set ::results}]
        if {![llength $results]} {
            lappend results [list $file "no tests"]
        }
    }
    cd $directory
    interp delete $child
    return $results
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

set patterns {}
foreach {option value} $argv {
    if {$option ne "-file" || $value eq ""} {
        puts stderr "usage: tclsh tests/all.tcl \[-file PATTERN\] ..."
        exit 2
    }
    lappend patterns $value
}
if {![llength $patterns]} {
    set patterns {*.test}
}

set files {}
foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    foreach pattern $patterns {
        if {[string match $pattern [file tail $path]]} {
            lappend files $path
            break
        }
    }
}

if {[catch {read_misses [file join $here misses]} misses]} {
    puts "cannot read the list of misses: $misses"
    puts "0 passed, 1 failed"
    exit 1
}

# ----------------------------------------------------------------------------
# Run and tally
# ----------------------------------------------------------------------------

set passed 0
set failed 0
set unlisted {}
set listed {}
set fixed {}
if {![llength $files]} {
    puts "no test file matches [join $patterns]"
    lappend unlisted "no test files"
    incr failed
}

foreach path $files {
    foreach result [run_file $path $misses] {
        lassign $result name outcome
        if {$outcome eq "passed"} {
            incr passed
            if {[dict exists $misses $name]} {
                lappend fixed $name
            }
        } else {
            incr failed
            if {[dict exists $misses $name]} {
                lappend listed "$name $outcome, [dict get $misses $name]"
            } else {
                lappend unlisted "$name $outcome"
            }
        }
    }
}

if {[llength $unlisted]} {
    puts "failed:"
    foreach line $unlisted { puts "  $line" }
}
if {[llength $listed] || [llength $fixed]} {
    puts "listed misses:"
    foreach line $listed { puts "  $line" }
    foreach name $fixed { puts "  $name passes now and must leave tests/misses" }
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] ? 1 : 0}]
