# ----------------------------------------------------------------------------
# protocol_gasp.test      tests of the GasP reset row's reader
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases protocol_gasp]
set tclsh [info nameofexecutable]
set post  [file join $root bench protocol_gasp.tcl]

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

# log and waveform file of a case, each the base case's when the case has
# none of its own
proc paths {name} {
    set result {}
    foreach kind {log waves} {
        set path [file join $::cases ${name}_$kind.out]
        if {![file exists $path]} {
            set path [file join $::cases base_$kind.out]
        }
        lappend result $path
    }
    return $result
}

# figures of a case, as a dict
proc figures {name} {
    lassign [paths $name] log waves
    protocol_gasp::figures [read_text $log] [read_text $waves]
}

# figures rounded to four decimals
proc rounded {name keys} {
    set figures [figures $name]
    set result {}
    foreach key $keys {
        lappend result $key [format %.4f [dict get $figures $key]]
    }
    return $result
}

# the limit of the [[spec]] row of signoff/stlib.toml that takes
# protocol_gasp.NAME, as {min value} or {max value}
proc limit {name} {
    set inside 0
    foreach line [split [read_text [file join $::root signoff stlib.toml]] \n] {
        if {[string index $line 0] eq "\["} {
            set inside [expr {[string trim $line] eq "\[\[spec\]\]"}]
            set row [dict create]
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line -> key value]} {
            dict set row $key $value
            if {[dict exists $row figure] && [dict get $row figure] eq "protocol_gasp.$name"} {
                foreach bound {min max} {
                    if {[dict exists $row $bound]} {
                        return [list $bound [dict get $row $bound]]
                    }
                }
            }
        }
    }
    error "signoff/stlib.toml has no limit for protocol_gasp.$name"
}

# how far a figure of a case lies past its limit
proc past {case name} {
    lassign [limit $name] bound value
    set figure [dict get [figures $case] $name]
    format %.4f [expr {$bound eq "min" ? $value - $figure : $figure - $value}]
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

set parts {reset_margin reset_wires reset_noise reset_nand reset_enable reset_transactions}

# ----------------------------------------------------------------------------
# Figures of a case with round numbers
# ----------------------------------------------------------------------------

test gasp-1.1 {switching points as the log prints them} -body {
    rounded base {lb_switch_v rb_switch_v}
} -result {lb_switch_v 0.6000 rb_switch_v 0.5000}

test gasp-1.2 {every part of the reset row} -body {
    rounded base $parts
} -result {reset_margin 0.0500 reset_wires 0.0500 reset_noise 0.1000 reset_nand 0.0500 reset_enable 0.0500 reset_transactions 0.0000}

test gasp-1.3 {a wire above VDD at a quiet sample is outside the band} -body {
    rounded wires_over {reset_wires}
} -result {reset_wires 0.0200}

test gasp-1.4 {a G below VSS is outside the band} -body {
    rounded enable_under {reset_enable}
} -result {reset_enable 0.0100}

test gasp-1.5 {a wire received at an R pin alone is judged against RB's switching point} -body {
    rounded noise_right_pin {reset_noise}
} -result {reset_noise 0.0500}

test gasp-1.6 {a dip after the window is not judged} -body {
    rounded after_window $parts
} -result {reset_margin 0.0500 reset_wires 0.0500 reset_noise 0.1000 reset_nand 0.0500 reset_enable 0.0500 reset_transactions 0.0000}

test gasp-1.7 {A just above half of VDD is no transaction} -body {
    rounded transaction_inside {reset_nand reset_transactions}
} -result {reset_nand -0.4490 reset_transactions 0.0000}

# ----------------------------------------------------------------------------
# Least over wires, samples, receivers, stages and parts
# ----------------------------------------------------------------------------

test gasp-2.1 {wires: the least is the first quiet sample's} -body {
    rounded wires_first {reset_margin reset_wires}
} -result {reset_margin 0.0200 reset_wires 0.0200}

test gasp-2.2 {wires: the least is the later quiet sample's} -body {
    rounded wires_later {reset_margin reset_wires}
} -result {reset_margin 0.0200 reset_wires 0.0200}

test gasp-2.3 {noise: the least is the L wire's} -body {
    rounded noise_first {reset_noise}
} -result {reset_noise 0.0300}

test gasp-2.4 {noise: the least is the R wire's} -body {
    rounded noise_later {reset_noise}
} -result {reset_noise 0.0300}

test gasp-2.5 {noise: a wire received by both inverters takes LB's higher switching point} -body {
    rounded noise_shared {reset_noise}
} -result {reset_noise -0.0500}

test gasp-2.6 {noise: a wire received by both inverters takes RB's higher switching point} -body {
    rounded noise_shared_swapped {reset_noise}
} -result {reset_noise -0.0500}

test gasp-2.7 {A: the least is the left stage's} -body {
    rounded nand_first {reset_margin reset_nand}
} -result {reset_margin 0.0200 reset_nand 0.0200}

test gasp-2.8 {A: the least is the right stage's} -body {
    rounded nand_later {reset_margin reset_nand}
} -result {reset_margin 0.0200 reset_nand 0.0200}

test gasp-2.9 {G: the least is the stage under test's} -body {
    rounded enable_first {reset_margin reset_enable}
} -result {reset_margin 0.0200 reset_enable 0.0200}

test gasp-2.10 {G: the least is the left stage's} -body {
    rounded enable_later {reset_margin reset_enable}
} -result {reset_margin 0.0200 reset_enable 0.0200}

test gasp-2.11 {the row's margin is the least part, here the noise margin} -body {
    rounded noise_least {reset_margin reset_wires reset_noise}
} -result {reset_margin 0.0100 reset_wires 0.0500 reset_noise 0.0100}

# ----------------------------------------------------------------------------
# Just past each limit
# ----------------------------------------------------------------------------

test gasp-3.1 {a quiet wire just below 95% of VDD} -body {
    past wires_past reset_margin
} -result 0.0010

test gasp-3.2 {a quiet wire just above 105% of VDD} -body {
    past wires_over_past reset_margin
} -result 0.0010

test gasp-3.3 {an L wire just past the noise margin of LB} -body {
    past noise_past reset_margin
} -result 0.0010

test gasp-3.4 {an R wire just past the noise margin of RB} -body {
    past noise_right_past reset_margin
} -result 0.0010

test gasp-3.5 {the abutted wire just past the higher noise margin} -body {
    past noise_shared_past reset_margin
} -result 0.0010

test gasp-3.6 {A just below 95% of VDD} -body {
    past nand_past reset_margin
} -result 0.0010

test gasp-3.7 {G just above 5% of VDD} -body {
    past enable_past reset_margin
} -result 0.0010

test gasp-3.8 {A just below half of VDD is one transaction} -body {
    past transaction_past reset_transactions
} -result 1.0000

# ----------------------------------------------------------------------------
# Transactions
# ----------------------------------------------------------------------------

test gasp-4.1 {an A still active at the release is a transaction} -body {
    rounded transaction_at_release {reset_nand reset_transactions}
} -result {reset_nand -0.9500 reset_transactions 1.0000}

test gasp-4.2 {one transaction on each of two stages} -body {
    dict get [figures transaction_two] reset_transactions
} -result 2

test gasp-4.3 {two transactions on one stage} -body {
    dict get [figures transaction_same] reset_transactions
} -result 2

test gasp-4.4 {a transaction that starts in the window and ends after it} -body {
    dict get [figures transaction_across_end] reset_transactions
} -result 1

test gasp-4.5 {an A that falls in the window and stays low to the end of the run} -body {
    dict get [figures transaction_to_end] reset_transactions
} -result 1

# ----------------------------------------------------------------------------
# Runs that can't be judged
# ----------------------------------------------------------------------------

test gasp-5.1 {a reset release before the run starts} -body {
    figures release_before
} -returnCodes error -result {the reset release at -1e-09 s comes before the run starts at 0 s}

test gasp-5.2 {a reset release after the run ends} -body {
    figures release_after
} -returnCodes error -result {the run ends at 6e-09 s, before the reset window ends at 1.1e-08 s}

test gasp-5.3 {a window that ends after the run} -body {
    figures window_past_run
} -returnCodes error -result {the run ends at 6e-09 s, before the reset window ends at 6.5e-09 s}

test gasp-5.4 {a window between two samples} -body {
    figures window_between
} -returnCodes error -result {no sample lies in the reset window from 1.3e-09 s to 1.301e-09 s}

test gasp-5.5 {an aggressor with no edge in the window} -body {
    figures no_quiet
} -returnCodes error -result {no quiet sample lies in the reset window from 1e-09 s to 5e-09 s}

test gasp-5.6 {a supply of 0} -body {
    figures supply_zero
} -returnCodes error -result {supply is 0.0, not above zero}

test gasp-5.7 {a window of 0} -body {
    figures window_zero
} -returnCodes error -result {reset_window is 0.0, not above zero}

test gasp-5.8 {a switching point of 0} -body {
    figures switch_zero
} -returnCodes error -result {lb_switch is 0.0, not between zero and the supply}

test gasp-5.9 {a switching point at the supply} -body {
    figures switch_supply
} -returnCodes error -result {rb_switch is 1.0, not between zero and the supply}

test gasp-5.10 {a margin of an unknown side} -body {
    protocol::least_margin {1 0.9} {0 1} 1.0 0.5 beside
} -returnCodes error -result {unknown side beside}

# ----------------------------------------------------------------------------
# Outputs that can't be read
# ----------------------------------------------------------------------------

test gasp-6.1 {an empty log} -body {
    figures empty_log
} -returnCodes error -result {the log holds no line for supply}

test gasp-6.2 {a garbled switching point} -body {
    figures garbled_log
} -returnCodes error -result {lb_switch holds '6.0000O0e-01', not a finite number}

test gasp-6.3 {a failed measure} -body {
    figures failed_measure
} -returnCodes error -result {the measure rb_switch failed}

test gasp-6.4 {a value printed twice} -body {
    figures twice
} -returnCodes error -result {the log holds lb_switch 2 times}

test gasp-6.5 {an empty waveform file} -body {
    figures empty_waves
} -returnCodes error -result {the waveform file is empty}

test gasp-6.6 {a waveform file without a vector} -body {
    figures missing_vector
} -returnCodes error -result {the waveform file holds no v(rg_right)}

test gasp-6.7 {a garbled sample} -body {
    figures garbled
} -returnCodes error -result {line 19 of the waveform file holds '1.O', not a finite number}

test gasp-6.8 {a short row} -body {
    figures short_row
} -returnCodes error -result {line 21 of the waveform file holds 12 values, not 13}

test gasp-6.9 {a waveform file with one sample} -body {
    figures one_sample
} -returnCodes error -result {the waveform file holds fewer than two samples}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test gasp-7.1 {the script prints the figures} -body {
    script {*}[paths base]
} -result {0 {lb_switch_v          = 0.6
rb_switch_v          = 0.5
reset_margin         = 0.05
reset_wires          = 0.05
reset_noise          = 0.1
reset_nand           = 0.05
reset_enable         = 0.05
reset_transactions   = 0} {}}

test gasp-7.2 {a garbled waveform file prints nothing and exits with 1} -body {
    lassign [paths garbled] log waves
    script $log $waves
} -match glob -result {1 {} {protocol_gasp.tcl: */base_log.out: line 19 of the waveform file holds '1.O', not a finite number}}

test gasp-7.3 {a missing log} -body {
    lassign [paths base] log waves
    script [file join $::cases absent_log.out] $waves
} -match glob -result {1 {} {protocol_gasp.tcl: */absent_log.out: couldn't open *}}

test gasp-7.4 {a missing waveform file} -body {
    lassign [paths base] log waves
    script $log [file join $::cases absent_waves.out]
} -match glob -result {1 {} {protocol_gasp.tcl: */base_log.out: couldn't open *}}

test gasp-7.5 {a garbled log prints nothing and exits with 1} -body {
    script {*}[paths garbled_log]
} -match glob -result {1 {} {protocol_gasp.tcl: */garbled_log_log.out: lb_switch holds '6.0000O0e-01', not a finite number}}

test gasp-7.6 {no files named} -body {
    script
} -result {2 {} {usage: tclsh bench/protocol_gasp.tcl RUN_LOG WAVES}}

cleanupTests
