# ----------------------------------------------------------------------------
# protocol.test      tests of the protocol bench's rows
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases protocol]
set tclsh [info nameofexecutable]
set post  [file join $root bench protocol.tcl]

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

# log and waveform file of a case
proc paths {name} {
    list [file join $::cases ${name}_log.out] [file join $::cases ${name}_waves.out]
}

# figures of a case, as a dict
proc figures {name} {
    lassign [paths $name] log waves
    protocol::figures [read_text $log] [read_text $waves]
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

test protocol-1.1 {thresholds as the log prints them} -body {
    rounded base {vtn_v vtp_v inv_lo_v inv_hi_v}
} -result {vtn_v 0.3000 vtp_v 0.3000 inv_lo_v 0.5000 inv_hi_v 0.5000}

test protocol-1.2 {reset margins} -body {
    rounded base {reset_margin reset_rails reset_states}
} -result {reset_margin 0.0500 reset_rails 0.0500 reset_states 0.0500}

test protocol-1.3 {no-fight margins of each channel and hand-over} -body {
    rounded base {fight_ps l_release_ps l_return_ps r_release_ps r_return_ps}
} -result {fight_ps 160.0000 l_release_ps 160.0000 l_return_ps 360.0000 r_release_ps 200.0000 r_return_ps 360.0000}

test protocol-1.4 {swing margins} -body {
    rounded base {swing_margin swing_band swing_noise}
} -result {swing_margin 0.0500 swing_band 0.0500 swing_noise 0.3000}

test protocol-1.5 {a dip after the receiver's pull-down turns on is not a held rail} -body {
    rounded swing_after_release {swing_margin swing_noise}
} -result {swing_margin 0.0500 swing_noise 0.3000}

test protocol-1.6 {a rail that falls late in reset but is empty at the release} -body {
    rounded reset_late {reset_margin}
} -result {reset_margin 0.0500}

# ----------------------------------------------------------------------------
# Least over transactions, hand-overs, channels and nodes
# ----------------------------------------------------------------------------

test protocol-1.7 {a hand-over from the initial conditions is not counted} -body {
    rounded fight_start {fight_ps r_release_ps r_return_ps}
} -result {fight_ps 160.0000 r_release_ps 200.0000 r_return_ps 360.0000}

test protocol-2.1 {no fight is the least, here at the first transaction} -body {
    rounded base {fight_ps l_release_ps}
} -result {fight_ps 160.0000 l_release_ps 160.0000}

test protocol-2.2 {no fight is the least, here at the second transaction} -body {
    rounded fight_second {fight_ps l_release_ps}
} -result {fight_ps 140.0000 l_release_ps 140.0000}

test protocol-2.3 {no fight is the least, here at the return of L} -body {
    rounded fight_return {fight_ps l_release_ps l_return_ps}
} -result {fight_ps 100.0000 l_release_ps 160.0000 l_return_ps 100.0000}

test protocol-2.4 {no fight is the least, here on channel R} -body {
    rounded fight_right {fight_ps l_release_ps r_release_ps}
} -result {fight_ps 120.0000 l_release_ps 160.0000 r_release_ps 120.0000}

test protocol-2.5 {reset is the least, here of a rail} -body {
    rounded reset_rail_least {reset_margin reset_rails reset_states}
} -result {reset_margin 0.0200 reset_rails 0.0200 reset_states 0.0500}

test protocol-2.6 {reset is the least, here of a state node} -body {
    rounded reset_state_least {reset_margin reset_rails reset_states}
} -result {reset_margin 0.0200 reset_rails 0.0500 reset_states 0.0200}

test protocol-2.7 {reset is the least, here of A with a rail nearer} -body {
    rounded reset_active_least {reset_margin reset_rails reset_states}
} -result {reset_margin 0.0100 reset_rails 0.0200 reset_states 0.0100}

test protocol-2.8 {a coupled bump inside the noise margin does not count against the band} -body {
    rounded base {reset_rails}
} -result {reset_rails 0.0500}

test protocol-2.9 {swing is the least, here of a rail of L} -body {
    rounded swing_left_least {swing_margin swing_band}
} -result {swing_margin 0.0200 swing_band 0.0200}

test protocol-2.10 {swing is the least, here of a rail of R} -body {
    rounded swing_right_least {swing_margin swing_band}
} -result {swing_margin 0.0200 swing_band 0.0200}

test protocol-2.11 {swing is the least, here of the noise margin} -body {
    rounded swing_noise_least {swing_margin swing_band swing_noise}
} -result {swing_margin 0.0200 swing_band 0.0500 swing_noise 0.0200}

# ----------------------------------------------------------------------------
# Just past each limit
# ----------------------------------------------------------------------------

test protocol-3.1 {the pull-down turns on 1 ps before the pull-up is off} -body {
    past fight_past fight_ps
} -result 1.0000

test protocol-3.2 {the next pull-up turns on 1 ps before the pull-down is off} -body {
    past fight_return_past fight_ps
} -result 1.0000

test protocol-3.3 {a quiet rail just past 5% of VDD after reset} -body {
    past reset_band_past reset_margin
} -result 0.0010

test protocol-3.4 {a disturbed rail just past the noise margin of INV_LO} -body {
    past reset_noise_past reset_margin
} -result 0.0010

test protocol-3.5 {a state node just below 95% of VDD after reset} -body {
    past reset_state_past reset_margin
} -result 0.0010

test protocol-3.6 {A just above 5% of VDD after reset} -body {
    past reset_active_past reset_margin
} -result 0.0010

test protocol-3.7 {a rail off the band at the sample before an aggressor edge} -body {
    past reset_quiet_bump reset_margin
} -result 0.0100

test protocol-3.8 {a rail that peaks just under 95% of VDD} -body {
    past swing_band_past swing_margin
} -result 0.0010

test protocol-3.9 {a rail that stays just over 5% of VDD when low} -body {
    past swing_low_band_past swing_margin
} -result 0.0010

test protocol-3.10 {a held high rail just past the noise margin of INV_HI} -body {
    past swing_noise_past swing_margin
} -result 0.0010

test protocol-3.11 {a held low rail just past the noise margin of INV_LO} -body {
    past swing_low_noise_past swing_margin
} -result 0.0010

# ----------------------------------------------------------------------------
# Runs that can't be judged
# ----------------------------------------------------------------------------

test protocol-4.1 {more transactions asked than the run completes} -body {
    figures few
} -returnCodes error -result {channel L: the pull-down that starts at 4.23e-09 s has no pull-up after it}

test protocol-4.2 {transactions of one value only} -body {
    figures one_value
} -returnCodes error -result {channel L: the transactions carry values {0} only}

test protocol-4.3 {a run that ends inside the reset window} -body {
    figures window_long
} -returnCodes error -result {the run ends at 5e-09 s, before the reset window ends at 6e-09 s}

# ----------------------------------------------------------------------------
# Outputs that can't be read
# ----------------------------------------------------------------------------

test protocol-5.1 {an empty log} -body {
    figures empty_log
} -returnCodes error -result {the log holds no line for supply}

test protocol-5.2 {a garbled threshold} -body {
    figures garbled_log
} -returnCodes error -result {vtn holds '3.0000O0e-01', not a finite number}

test protocol-5.3 {a failed measure} -body {
    figures failed_measure
} -returnCodes error -result {the measure inv_lo_switch failed}

test protocol-5.4 {a value printed twice} -body {
    figures twice
} -returnCodes error -result {the log holds vtn 2 times}

test protocol-5.5 {an empty waveform file} -body {
    figures empty_waves
} -returnCodes error -result {the waveform file is empty}

test protocol-5.6 {a waveform file without a vector} -body {
    figures missing_vector
} -returnCodes error -result {channel R: the waveform file holds no v(xright.a)}

test protocol-5.7 {a garbled sample} -body {
    figures garbled
} -returnCodes error -result {line 38 of the waveform file holds '1.0O', not a finite number}

test protocol-5.8 {a short row} -body {
    figures short_row
} -returnCodes error -result {line 47 of the waveform file holds 26 values, not 27}

test protocol-5.9 {time that goes back} -body {
    figures time_back
} -returnCodes error -result {time goes back at line 47 of the waveform file}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test protocol-6.1 {the script prints the figures} -body {
    lassign [script {*}[paths base]] status output message
    list $status [lrange [split $output \n] 4 5] $message
} -result {0 {{reset_margin         = 0.05} {reset_rails          = 0.05}} {}}

test protocol-6.2 {a garbled waveform file prints nothing and exits with 1} -body {
    script {*}[paths garbled]
} -match glob -result {1 {} {protocol.tcl: */garbled_log.out: line 38 of the waveform file holds '1.0O', not a finite number}}

test protocol-6.3 {a missing waveform file} -body {
    lassign [paths base] log
    script $log [file join $::cases absent_waves.out]
} -match glob -result {1 {} {protocol.tcl: */base_log.out: couldn't open *}}

test protocol-6.4 {a missing log} -body {
    lassign [paths base] log waves
    script [file join $::cases absent_log.out] $waves
} -match glob -result {1 {} {protocol.tcl: */absent_log.out: couldn't open *}}

test protocol-6.5 {no files named} -body {
    script
} -result {2 {} {usage: tclsh bench/protocol.tcl RUN_LOG WAVES}}

cleanupTests
