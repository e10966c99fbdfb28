# ----------------------------------------------------------------------------
# floats.test      tests of the never-floats row
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases floats]
set tclsh [info nameofexecutable]
set post  [file join $root bench floats.tcl]

source $post

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# log, gate waveform file, table file and size table of a case
proc paths {name {sizes sizes}} {
    list [file join $::cases ${name}_log.out] [file join $::cases ${name}_gates.out] \
        [file join $::cases ${name}_tables.out] [file join $::cases $sizes.out]
}

# figures of a case, as a dict
proc figures {name {sizes sizes}} {
    lassign [paths $name $sizes] log gates tables sizes_path
    floats::figures [read_text $log] [read_text $gates] [read_text $tables] $sizes_path
}

# figures rounded to four decimals
proc rounded {name keys {sizes sizes}} {
    set figures [figures $name $sizes]
    set result {}
    foreach key $keys {
        lappend result $key [format %.4f [dict get $figures $key]]
    }
    return $result
}

# min of the [[spec]] row of signoff/stlib.toml that takes protocol_sstfb.NAME
proc limit {name} {
    set inside 0
    foreach line [split [read_text [file join $::root signoff stlib.toml]] \n] {
        if {[string index $line 0] eq "\["} {
            set inside [expr {[string trim $line] eq "\[\[spec\]\]"}]
            set row [dict create]
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line -> key value]} {
            dict set row $key $value
            if {[dict exists $row figure] && [dict get $row figure] eq "protocol_sstfb.$name"
                    && [dict exists $row min]} {
                return [dict get $row min]
            }
        }
    }
    error "signoff/stlib.toml has no min for protocol_sstfb.$name"
}

# how far a figure of a case lies under its limit
proc past {case name} {
    format %.4f [expr {[limit $name] - [dict get [figures $case] $name]}]
}

# exit status, standard output and standard error of the script
proc script {args} {
    set printed [exec mktemp]
    set errors [exec mktemp]
    set status 0
    if {[catch {exec $::tclsh $::post {*}$args > $printed 2> $errors} message options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $message}]
    }
    set output [string trimright [read_text $printed] \n]
    set message [string trim [read_text $errors]]
    file delete $printed $errors
    return [list $status $output $message]
}

# ----------------------------------------------------------------------------
# Figures of a case with round numbers
# ----------------------------------------------------------------------------

test floats-1.1 {every rail held at 40 uS} -body {
    rounded base {floats_us floats_l0_us floats_l1_us floats_r0_us floats_r1_us}
} -result {floats_us 40.0000 floats_l0_us 40.0000 floats_l1_us 40.0000 floats_r0_us 40.0000 floats_r1_us 40.0000}

test floats-1.2 {the window starts where the left sender's pull-up turns on} -body {
    rounded base {floats_start_ns}
} -result {floats_start_ns 0.5300}

test floats-1.3 {leakage of a rail held low, 5.4 nA over 50 mV} -body {
    rounded base {floats_leakage_us}
} -result {floats_leakage_us 0.1080}

test floats-1.4 {the sizes come from the size table} -body {
    rounded base {floats_us floats_leakage_us} sizes_narrow
} -result {floats_us 20.0000 floats_leakage_us 0.0840}

test floats-1.5 {a partly open pull-up adds to the hold-low} -body {
    rounded pull_up {floats_us floats_l0_us floats_at_ns}
} -result {floats_us 35.0000 floats_l0_us 35.0000 floats_at_ns 2.0000}

test floats-1.6 {the resets at both ends add to the hold-low} -body {
    rounded resets {floats_us floats_l0_us floats_l1_us floats_r0_us}
} -result {floats_us 37.5000 floats_l0_us 37.5000 floats_l1_us 40.0000 floats_r0_us 40.0000}

test floats-1.7 {a dip before the first transaction is not counted} -body {
    rounded before_start {floats_us floats_l0_us}
} -result {floats_us 40.0000 floats_l0_us 40.0000}

test floats-1.8 {a dip after the first transaction is counted} -body {
    rounded after_start {floats_us floats_l0_us floats_at_ns}
} -result {floats_us 10.0000 floats_l0_us 10.0000 floats_at_ns 0.7500}

# ----------------------------------------------------------------------------
# Least over rails, channels, ends and samples
# ----------------------------------------------------------------------------

test floats-2.1 {least on rail 0} -body {
    rounded rail0_least {floats_us floats_l0_us floats_l1_us floats_at_ns}
} -result {floats_us 30.0000 floats_l0_us 30.0000 floats_l1_us 35.0000 floats_at_ns 1.5000}

test floats-2.2 {least on rail 1} -body {
    rounded rail1_least {floats_us floats_l0_us floats_l1_us floats_at_ns}
} -result {floats_us 30.0000 floats_l0_us 35.0000 floats_l1_us 30.0000 floats_at_ns 2.5000}

test floats-2.3 {least on channel L} -body {
    rounded left_least {floats_us floats_l0_us floats_r0_us floats_at_ns}
} -result {floats_us 30.0000 floats_l0_us 30.0000 floats_r0_us 35.0000 floats_at_ns 1.5000}

test floats-2.4 {least on channel R} -body {
    rounded right_least {floats_us floats_l0_us floats_r0_us floats_at_ns}
} -result {floats_us 30.0000 floats_l0_us 35.0000 floats_r0_us 30.0000 floats_at_ns 2.5000}

test floats-2.5 {least at a sender's hold-low} -body {
    rounded sender_least {floats_us floats_r0_us floats_r1_us floats_at_ns}
} -result {floats_us 30.0000 floats_r0_us 30.0000 floats_r1_us 35.0000 floats_at_ns 1.5000}

test floats-2.6 {least at a receiver's hold-high} -body {
    rounded receiver_least {floats_us floats_r0_us floats_r1_us floats_at_ns}
} -result {floats_us 30.0000 floats_r0_us 35.0000 floats_r1_us 30.0000 floats_at_ns 2.5000}

test floats-2.7 {least at the earlier sample} -body {
    rounded early_least {floats_us floats_l0_us floats_at_ns}
} -result {floats_us 30.0000 floats_l0_us 30.0000 floats_at_ns 1.5000}

test floats-2.8 {least at the later sample} -body {
    rounded late_least {floats_us floats_l0_us floats_at_ns}
} -result {floats_us 30.0000 floats_l0_us 30.0000 floats_at_ns 3.5000}

test floats-2.9 {both ends count, 20 uS at the sender and 6 uS at the receiver} -body {
    rounded ends_sender {floats_us floats_l0_us floats_l1_us}
} -result {floats_us 26.0000 floats_l0_us 26.0000 floats_l1_us 40.0000}

test floats-2.10 {both ends count, 6 uS at the sender and 20 uS at the receiver} -body {
    rounded ends_receiver {floats_us floats_l0_us floats_l1_us}
} -result {floats_us 26.0000 floats_l0_us 26.0000 floats_l1_us 40.0000}

test floats-2.11 {leakage of a rail held high is the greater} -body {
    rounded leakage_high_worst {floats_leakage_us}
} -result {floats_leakage_us 0.1440}

# ----------------------------------------------------------------------------
# Just either side of the limit
# ----------------------------------------------------------------------------

test floats-3.1 {a rail 0.01 uS above the least conductance} -body {
    past limit_met floats_us
} -result -0.0100

test floats-3.2 {a rail 0.01 uS below the least conductance} -body {
    past limit_past floats_us
} -result 0.0100

# ----------------------------------------------------------------------------
# Runs and files that can't be judged
# ----------------------------------------------------------------------------

test floats-4.1 {no sender's pull-up turns on} -body {
    figures no_start
} -returnCodes error -result {gates: no sender's pull-up turns on after the first sample}

test floats-4.2 {an empty table file} -body {
    figures empty_tables
} -returnCodes error -result {tables: the waveform file is empty}

test floats-4.3 {a table without a column} -body {
    figures missing_column
} -returnCodes error -result {tables: the waveform file holds no p_long}

test floats-4.4 {a gate waveform file without a vector} -body {
    figures missing_vector
} -returnCodes error -result {gates: the waveform file holds no v(xright.m1)}

test floats-4.5 {a garbled gate sample} -body {
    figures garbled_gates
} -returnCodes error -result {gates: line 12 of the waveform file holds '1.0O', not a finite number}

test floats-4.6 {a garbled table value} -body {
    figures garbled_tables
} -returnCodes error -result {tables: line 3 of the waveform file holds '2e-O5', not a finite number}

test floats-4.7 {a gate sweep that stops short of the supply} -body {
    figures short_sweep
} -returnCodes error -result {tables: the gate sweep runs from 0 V to 0.9 V, not from 0 V to the supply of 1 V}

test floats-4.8 {a gate sweep that starts above 0 V} -body {
    figures late_sweep
} -returnCodes error -result {tables: the gate sweep runs from 0.1 V to 1 V, not from 0 V to the supply of 1 V}

test floats-4.9 {a negative conductance} -body {
    figures negative_table
} -returnCodes error -result {tables: p_long is -0.0001 at a gate of 0 V, below zero}

test floats-4.10 {a table written against time} -body {
    figures time_tables
} -returnCodes error -result {tables: the waveform file does not start with a v-sweep column}

test floats-4.11 {a log without the long table length} -body {
    figures no_table_long
} -returnCodes error -result {the log holds no line for table_long}

test floats-4.12 {a garbled long table length} -body {
    figures garbled_log
} -returnCodes error -result {table_long holds '0.4O', not a finite number}

test floats-4.13 {a size missing from the size table} -body {
    figures base sizes_no_rst
} -returnCodes error -match glob -result {size table */sizes_no_rst.out has no value for wn_rst}

test floats-4.14 {a size table that runs a command} -body {
    figures base sizes_unsafe
} -returnCodes error -match glob -result {size table */sizes_unsafe.out cannot be read: invalid command name "exec"}

test floats-4.15 {no size table} -body {
    figures base sizes_absent
} -returnCodes error -match glob -result {size table */sizes_absent.out is missing}

test floats-4.16 {long table devices that differ from l_hold} -body {
    figures base sizes_long
} -returnCodes error -result {the long table devices are 0.4 um long, not l_hold = 0.5 um}

test floats-4.17 {vtp = 0} -body {
    figures vtp_zero
} -returnCodes error -result {vtp is 0.0, not above zero}

test floats-4.18 {a negative supply} -body {
    figures negative_supply
} -returnCodes error -result {supply is -1.0, not above zero}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test floats-5.1 {the script prints the figures} -body {
    lassign [script {*}[paths base]] status output message
    list $status [lrange [split $output \n] 0 1] $message
} -result {0 {{floats_us            = 40} {floats_l0_us         = 40}} {}}

test floats-5.2 {a missing table file prints nothing and exits with 1} -body {
    lassign [paths base] log gates tables sizes
    script $log $gates [file join $::cases absent_tables.out] $sizes
} -match glob -result {1 {} {floats.tcl: */base_log.out: couldn't open *absent_tables.out*}}

test floats-5.3 {a garbled gate waveform file prints nothing and exits with 1} -body {
    script {*}[paths garbled_gates]
} -match glob -result {1 {} {floats.tcl: */garbled_gates_log.out: gates: line 12 of the waveform file holds '1.0O', not a finite number}}

test floats-5.4 {no files named} -body {
    script
} -result {2 {} {usage: tclsh bench/floats.tcl RUN_LOG GATES TABLES SIZES}}

# ----------------------------------------------------------------------------
# Rings of the greatest load
# ----------------------------------------------------------------------------

# the gate waveform file of a case as ring INDEX of the bench writes it
proc as_ring {name index} {
    set lines [split [read_text [file join $::cases ${name}_gates.out]] \n]
    set header [regsub -all {v\(} [lindex $lines 0] "v(xphase$index."]
    join [list $header {*}[lrange $lines 1 end]] \n
}

# rounded figures of a log with the given ring count over the cases' rings
proc ring_figures {phases first further keys} {
    lassign [paths $first] log gates tables sizes_path
    set log [string map [list "phases = 1" "phases = $phases"] [read_text $log]]
    set texts {}
    set index 0
    foreach name $further {
        lappend texts [as_ring $name [incr index]]
    }
    set figures [floats::figures $log [read_text $gates] [read_text $tables] $sizes_path {*}$texts]
    set result {}
    foreach key $keys {
        lappend result $key [format %.4f [dict get $figures $key]]
    }
    return $result
}

test floats-6.1 {a further ring with the least rail} -body {
    ring_figures 2 base rail0_least {floats_us floats_l0_us floats_l1_us floats_ring floats_at_ns}
} -result {floats_us 30.0000 floats_l0_us 30.0000 floats_l1_us 35.0000 floats_ring 1.0000 floats_at_ns 1.5000}

test floats-6.2 {the same rings in the other order} -body {
    ring_figures 2 rail0_least {base} {floats_us floats_l0_us floats_l1_us floats_ring}
} -result {floats_us 30.0000 floats_l0_us 30.0000 floats_l1_us 35.0000 floats_ring 0.0000}

test floats-6.3 {each rail's least from its own ring} -body {
    ring_figures 3 base {rail0_least rail1_least} {floats_us floats_l0_us floats_l1_us floats_ring floats_at_ns}
} -result {floats_us 30.0000 floats_l0_us 30.0000 floats_l1_us 30.0000 floats_ring 1.0000 floats_at_ns 1.5000}

test floats-6.4 {the log gives two rings and one gate file is read} -body {
    ring_figures 2 base {} {floats_us}
} -returnCodes error -result {the log gives 2 rings, and 1 gate files were read}

test floats-6.5 {a ring count that is not whole} -body {
    ring_figures 2.5 base {base} {floats_us}
} -returnCodes error -result {phases is 2.5, not a whole number}

test floats-6.6 {a further ring's column without its instance} -body {
    lassign [paths base] log gates tables sizes_path
    set log [string map {"phases = 1" "phases = 2"} [read_text $log]]
    floats::figures $log [read_text $gates] [read_text $tables] $sizes_path [read_text $gates]
} -returnCodes error -match glob -result {gates_1: the column v(x*) is not of xphase1}

test floats-6.7 {the script reads the further rings beside the first ring's file} -setup {
    set folder [exec mktemp -d]
    lassign [paths base] log gates tables sizes
    set channel [open $folder/run.log w]
    puts -nonewline $channel [string map {"phases = 1" "phases = 2"} [read_text $log]]
    close $channel
    file copy $gates $folder/gates
    set channel [open $folder/gates_1 w]
    puts -nonewline $channel [as_ring rail1_least 1]
    close $channel
} -body {
    lassign [script $folder/run.log $folder/gates $tables $sizes] status output message
    list $status [lsearch -all -inline -regexp [split $output \n] {^floats_(us|ring) }] $message
} -cleanup {
    file delete -force $folder
} -result {0 {{floats_us            = 30} {floats_ring          = 1}} {}}

cleanupTests
