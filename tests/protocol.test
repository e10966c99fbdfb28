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

# log, waveform file and aligned copy's waveform file of a case, the last
# being the base case's when the case has none of its own
proc paths {name} {
    set aligned [file join $::cases ${name}_aligned.out]
    if {![file exists $aligned]} {
        set aligned [file join $::cases base_aligned.out]
    }
    list [file join $::cases ${name}_log.out] [file join $::cases ${name}_waves.out] $aligned
}

# figures of a case, as a dict
proc figures {name} {
    lassign [paths $name] log waves aligned
    protocol::figures [read_text $log] [read_text $waves] [read_text $aligned]
}

# counted transactions of channel L of a case, as the hold and pulse-width
# rows take them
proc left_transactions {name count} {
    lassign [paths $name] log waves
    set waves [protocol::waves [read_text $waves]]
    lassign [dict get $::protocol::channels l] up0 up1 down
    protocol::transactions [protocol::vector $waves time] [protocol::vector $waves $up0] \
        [protocol::vector $waves $up1] [protocol::vector $waves $down] 1.0 0.3 0.3 $count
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

test protocol-4.4 {exactly the stated count of transactions, the last one on each channel counted} -body {
    rounded count_exact {fight_ps l_return_ps r_return_ps}
} -result {fight_ps 110.0000 l_return_ps 110.0000 r_return_ps 110.0000}

test protocol-4.5 {one transaction fewer than the stated count} -body {
    figures count_short
} -returnCodes error -result {channel L: 3 transactions, fewer than 4}

test protocol-4.6 {a count of 6.5} -body {
    figures count_fraction
} -returnCodes error -result {transactions is 6.5, not a whole number}

test protocol-4.7 {a pull-up that never turns off} -body {
    figures up_never_off
} -returnCodes error -result {channel L: the pull-up before 2.75e-09 s never turns off}

test protocol-4.8 {a pull-down that never turns off} -body {
    figures down_never_off
} -returnCodes error -result {channel L: the pull-down that starts at 2.75e-09 s never turns off}

test protocol-4.9 {a rail with no high phase} -body {
    figures no_high
} -returnCodes error -result {v(ls0): the rail holds no high phase}

test protocol-4.10 {vtn = 0} -body {
    figures vtn_zero
} -returnCodes error -result {vtn is 0.0, not above zero}

test protocol-4.11 {a reset release before the run starts} -body {
    figures release_before
} -returnCodes error -result {the reset release at -1e-09 s comes before the run starts at 0 s}

test protocol-4.12 {a reset release after the run ends} -body {
    figures release_after
} -returnCodes error -result {the run ends at 5e-09 s, before the reset window ends at 1e-08 s}

test protocol-4.13 {a reset window between two samples} -body {
    figures window_between
} -returnCodes error -result {no sample lies in the reset window from 1.15e-09 s to 1.151e-09 s}

test protocol-4.14 {a time before the first sample} -body {
    protocol::span {0 1e-9 2e-9} {0 1 0} -1e-10 1e-9
} -returnCodes error -result {-1e-10 s lies outside the run}

test protocol-4.15 {a time after the last sample} -body {
    protocol::span {0 1e-9 2e-9} {0 1 0} 1e-9 2.1e-9
} -returnCodes error -result {2.1e-09 s lies outside the run}

test protocol-4.16 {a window at both ends of the run} -body {
    protocol::span {0 1e-9 2e-9} {0 1 0.5} 0 2e-9
} -result {0 1}

test protocol-4.17 {the hold and pulse-width rows take exactly the stated count} -body {
    lmap transaction [left_transactions count_exact 3] {dict get $transaction value}
} -result {0 1 0}

test protocol-4.18 {the hold and pulse-width rows with one transaction fewer than the stated count} -body {
    left_transactions count_short 4
} -returnCodes error -result {3 transactions, fewer than 4}

test protocol-4.19 {the hold and pulse-width rows with a pull-up that never turns off} -body {
    left_transactions up_never_off 2
} -returnCodes error -result {the pull-up before 2.75e-09 s never turns off}

test protocol-4.20 {the hold and pulse-width rows with a pull-down that never turns off} -body {
    left_transactions down_never_off 2
} -returnCodes error -result {the pull-down that starts at 2.75e-09 s never turns off}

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

test protocol-5.10 {a waveform file with one sample} -body {
    figures one_sample
} -returnCodes error -result {the waveform file holds fewer than two samples}

test protocol-5.11 {a sample too large for a double} -body {
    figures overflow
} -returnCodes error -result {line 38 of the waveform file holds '1e999', not a finite number}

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
    lassign [paths base] log waves aligned
    script $log [file join $::cases absent_waves.out] $aligned
} -match glob -result {1 {} {protocol.tcl: */base_log.out: couldn't open *}}

test protocol-6.4 {a missing log} -body {
    lassign [paths base] log waves aligned
    script [file join $::cases absent_log.out] $waves $aligned
} -match glob -result {1 {} {protocol.tcl: */absent_log.out: couldn't open *}}

test protocol-6.5 {no files named} -body {
    script
} -result {2 {} {usage: tclsh bench/protocol.tcl RUN_LOG WAVES ALIGNED}}

test protocol-6.6 {a missing waveform file of the aligned copy} -body {
    lassign [paths base] log waves
    script $log $waves [file join $::cases absent_aligned.out]
} -match glob -result {1 {} {protocol.tcl: */base_log.out: couldn't open *}}

test protocol-6.7 {the script prints the hold and pulse-width figures} -body {
    lassign [script {*}[paths base]] status output message
    list $status [lrange [split $output \n] end-14 end] $message
} -match glob -result {0 {{hold_margin          = 0.3} {hold_ring            = 0} {pw_active_ps         = 290} {pw_active_ring       = 0} {pw_active_up_ps      = 430} {pw_active_down_ps    = 290} {pw_inactive_ps       = 590} {pw_inactive_ring     = 0} {pw_inactive_up_ps    = 1720} {pw_inactive_down_ps  = 590} {pw_inactive_noise    = 0.2} {pw_inactive_noise_ring = 0} {pw_active_noise      = 0.3} {aligned_skew_ps      = *e-13} {rings                = 1}} {}}

# ----------------------------------------------------------------------------
# Hold and pulse widths of a case with round numbers
# ----------------------------------------------------------------------------

test protocol-7.1 {hold: the receiver's end from the pull-up's end to the capture} -body {
    rounded base {hold_margin}
} -result {hold_margin 0.3000}

test protocol-7.2 {pulse width active: pulse end after the far end passes 90% of its swing} -body {
    rounded base {pw_active_ps pw_active_up_ps pw_active_down_ps}
} -result {pw_active_ps 290.0000 pw_active_up_ps 430.0000 pw_active_down_ps 290.0000}

test protocol-7.3 {pulse width active: far ends with edges aligned to the pulse ends} -body {
    rounded base {pw_active_noise aligned_skew_ps}
} -result {pw_active_noise 0.3000 aligned_skew_ps 0.0000}

test protocol-7.4 {pulse width inactive: the last of the pull-up's window ends at the end of the run} -body {
    rounded base {pw_inactive_ps pw_inactive_up_ps pw_inactive_down_ps}
} -result {pw_inactive_ps 590.0000 pw_inactive_up_ps 1720.0000 pw_inactive_down_ps 590.0000}

test protocol-7.5 {pulse width inactive: each window opens at 10% or 90% of the swing} -body {
    rounded base {pw_inactive_noise}
} -result {pw_inactive_noise 0.2000}

test protocol-7.6 {hold: a dip at the sender's end is not judged} -body {
    rounded hold_sender {hold_margin}
} -result {hold_margin 0.3000}

test protocol-7.7 {pulse width active: the main copy's rails are not judged for noise} -body {
    rounded active_noise_main {hold_margin pw_active_noise}
} -result {hold_margin 0.0500 pw_active_noise 0.3000}

test protocol-7.8 {a far end that does not finish in its transaction counts from the next crossing} -body {
    rounded active_never {pw_active_up_ps pw_inactive_down_ps}
} -result {pw_active_up_ps -2570.0000 pw_inactive_down_ps -2410.0000}

test protocol-7.9 {a low rail is held until its own rail's next pull-up} -body {
    rounded inactive_noise_own_rail {pw_inactive_noise}
} -result {pw_inactive_noise 0.0500}

test protocol-7.10 {a capture inside its pull-up needs no rising edge} -body {
    rounded aligned_capture_inside {aligned_skew_ps}
} -result {aligned_skew_ps 0.0000}

test protocol-7.11 {an edge 9 ps late is aligned} -body {
    rounded aligned_inside {aligned_skew_ps}
} -result {aligned_skew_ps 9.0000}

# ----------------------------------------------------------------------------
# Least of hold and pulse widths over transactions, channels, rails, drivers
# ----------------------------------------------------------------------------

test protocol-8.1 {hold is the least, here at the first transaction and rail 0} -body {
    rounded hold_first {hold_margin}
} -result {hold_margin 0.0500}

test protocol-8.2 {hold is the least, here at the later transaction and rail 1} -body {
    rounded hold_later {hold_margin}
} -result {hold_margin 0.0500}

test protocol-8.3 {hold is the least, here on channel R} -body {
    rounded hold_right {hold_margin}
} -result {hold_margin 0.0500}

test protocol-8.4 {pulse width active is the least, here of the first pull-down on L} -body {
    rounded active_first {pw_active_ps pw_active_down_ps}
} -result {pw_active_ps 130.0000 pw_active_down_ps 130.0000}

test protocol-8.5 {pulse width active is the least, here of the later pull-down on L} -body {
    rounded active_later {pw_active_ps pw_active_down_ps}
} -result {pw_active_ps 110.0000 pw_active_down_ps 110.0000}

test protocol-8.6 {pulse width active is the least, here of a pull-up} -body {
    rounded active_up {pw_active_ps pw_active_up_ps pw_active_down_ps}
} -result {pw_active_ps 230.0000 pw_active_up_ps 230.0000 pw_active_down_ps 290.0000}

test protocol-8.7 {aligned noise is the least, here of a high rail, the first transaction} -body {
    rounded active_noise_high {pw_active_noise}
} -result {pw_active_noise 0.0500}

test protocol-8.8 {aligned noise is the least, here of a low rail, the later transaction} -body {
    rounded active_noise_low {pw_active_noise}
} -result {pw_active_noise 0.0500}

test protocol-8.9 {aligned noise is the least, here on channel R} -body {
    rounded active_noise_right {pw_active_noise}
} -result {pw_active_noise 0.0500}

test protocol-8.10 {pulse width inactive is the least, here of a pull-up} -body {
    rounded inactive_up {pw_inactive_ps pw_inactive_up_ps pw_inactive_down_ps}
} -result {pw_inactive_ps 540.0000 pw_inactive_up_ps 540.0000 pw_inactive_down_ps 590.0000}

test protocol-8.11 {pulse width inactive is the least, here of the later pull-down on L} -body {
    rounded inactive_later {pw_inactive_ps pw_inactive_down_ps}
} -result {pw_inactive_ps 510.0000 pw_inactive_down_ps 510.0000}

test protocol-8.12 {pulse width inactive is the least, here on channel R} -body {
    rounded inactive_right {pw_inactive_ps pw_inactive_down_ps}
} -result {pw_inactive_ps 530.0000 pw_inactive_down_ps 530.0000}

test protocol-8.13 {inactive noise is the least, here of a high rail, the first transaction} -body {
    rounded inactive_noise_high {pw_inactive_noise}
} -result {pw_inactive_noise 0.0500}

test protocol-8.14 {inactive noise is the least, here of a low rail, the later transaction} -body {
    rounded inactive_noise_low {pw_inactive_noise}
} -result {pw_inactive_noise 0.0500}

test protocol-8.15 {inactive noise is the least, here on channel R} -body {
    rounded inactive_noise_right {pw_inactive_noise}
} -result {pw_inactive_noise 0.0500}

# ----------------------------------------------------------------------------
# Hold and pulse widths just past each limit
# ----------------------------------------------------------------------------

test protocol-9.1 {a held rail just past the noise margin before its capture} -body {
    past hold_past hold_margin
} -result 0.0010

test protocol-9.2 {a pull-down that ends 1 ps before the far end passes 10%} -body {
    past active_down_past pw_active_ps
} -result 1.0000

test protocol-9.3 {a pull-up that ends 1 ps before the far end passes 90%} -body {
    past active_up_past pw_active_ps
} -result 1.0000

test protocol-9.4 {a far end just past the noise margin after an aligned fall} -body {
    past active_noise_past pw_active_noise
} -result 0.0010

test protocol-9.5 {a far end just past the noise margin after an aligned rise} -body {
    past active_noise_low_past pw_active_noise
} -result 0.0010

test protocol-9.6 {a capture 1 ps before the receiver's end passes 90%} -body {
    past inactive_down_past pw_inactive_ps
} -result 1.0000

test protocol-9.7 {a next pull-up 1 ps before the sender's end passes 10%} -body {
    past inactive_up_past pw_inactive_ps
} -result 1.0000

test protocol-9.8 {a finished high rail just past the noise margin} -body {
    past inactive_noise_past pw_inactive_noise
} -result 0.0010

test protocol-9.9 {a finished low rail just past the noise margin} -body {
    past inactive_noise_low_past pw_inactive_noise
} -result 0.0010

# ----------------------------------------------------------------------------
# Aligned copies that can't be judged or read
# ----------------------------------------------------------------------------

test protocol-10.1 {an aligned edge 11 ps late} -body {
    figures aligned_late
} -returnCodes error -result {aligned copy, channel L: v(agg_l0) starts to fall 11 ps late for the pull-up pulse that ends at 1.07e-09 s, more than 10 ps}

test protocol-10.2 {an aligned edge 11 ps early} -body {
    figures aligned_early
} -returnCodes error -result {aligned copy, channel R: v(agg_r1) starts to rise 11 ps early for the pull-down pulse that ends at 2.07e-09 s, more than 10 ps}

test protocol-10.3 {a pulse end without its aligned edge} -body {
    figures aligned_no_rise
} -returnCodes error -result {aligned copy, channel R: v(agg_r1) starts to rise 2.9e+03 ps late for the pull-down pulse that ends at 2.07e-09 s, more than 10 ps}

test protocol-10.4 {an aligned copy without an aggressor} -body {
    figures aligned_missing_vector
} -returnCodes error -result {aligned copy, channel R: the waveform file holds no v(agg_r1)}

test protocol-10.5 {a garbled sample of the aligned copy} -body {
    figures aligned_garbled
} -returnCodes error -result {aligned copy: line 44 of the waveform file holds '1.0O', not a finite number}

test protocol-10.6 {an empty waveform file of the aligned copy} -body {
    figures aligned_empty
} -returnCodes error -result {aligned copy: the waveform file is empty}

test protocol-10.7 {an aligned copy with one sample} -body {
    figures aligned_one_sample
} -returnCodes error -result {aligned copy: the waveform file holds fewer than two samples}

# ----------------------------------------------------------------------------
# Bench deck against the size table
# ----------------------------------------------------------------------------

# value of a size in cells/st_sstfb_1/sizes.tcl
proc size {name} {
    set text [read_text [file join $::root cells st_sstfb_1 sizes.tcl]]
    if {![regexp -line "^set\\s+$name\\s+(\\S+)\\s*$" $text -> value]} {
        error "sizes.tcl has no $name"
    }
    return $value
}

# width of a threshold device and the current at which the deck measures it
proc threshold_device {device current} {
    set text [read_text [file join $::root bench protocol_sstfb.sp]]
    regexp -line "^$device\\s.*\\sw=(\\S+)u\\s" $text -> width
    regexp -line "^meas dc \\S+ when $current=(\\S+)u" $text -> target
    list $width $target
}

test protocol-11.1 {the pull-down's threshold device has the driver's width and 100 nA W/L} -body {
    lassign [threshold_device XVtn idn] width target
    list [expr {$width == [size wn_drive]}] [format %.3f [expr {0.1 * $width / 0.13}]] $target
} -result [list 1 [format %.3f [expr {0.1 * [size wn_drive] / 0.13}]] [format %.3f [expr {0.1 * [size wn_drive] / 0.13}]]]

test protocol-11.2 {the pull-up's threshold device has the driver's width and 100 nA W/L} -body {
    lassign [threshold_device XVtp idp] width target
    list [expr {$width == [size wp_drive]}] [format %.3f [expr {0.1 * $width / 0.13}]] $target
} -result [list 1 [format %.3f [expr {0.1 * [size wp_drive] / 0.13}]] [format %.3f [expr {0.1 * [size wp_drive] / 0.13}]]]

test protocol-11.3 {a size missing from the size table} -body {
    size wn_none
} -returnCodes error -result {sizes.tcl has no wn_none}

# ----------------------------------------------------------------------------
# Rings of the greatest load
# ----------------------------------------------------------------------------

# the waveform file of a case as ring INDEX of the bench writes it, every
# column but the scale under the ring's instance
proc as_ring {name index} {
    set text [read_text [file join $::cases ${name}_waves.out]]
    set lines [split $text \n]
    set header [regsub -all {v\(} [lindex $lines 0] "v(xphase$index."]
    join [list $header {*}[lrange $lines 1 end]] \n
}

# figures of a log with the given ring count, the first ring from one case
# and the further rings from others
proc ring_figures {phases first args} {
    lassign [paths $first] log waves aligned
    set log [string map [list "phases = 1" "phases = $phases"] [read_text $log]]
    set further {}
    set index 0
    foreach name $args {
        lappend further [as_ring $name [incr index]]
    }
    protocol::figures $log [read_text $waves] [read_text $aligned] {*}$further
}

proc pick {figures keys} {
    set result {}
    foreach key $keys {
        set value [dict get $figures $key]
        if {![string is integer $value]} {
            set value [format %.4f $value]
        }
        lappend result $key $value
    }
    return $result
}

test protocol-12.1 {a further ring whose rail peaks just under 95% of VDD sets the swing row} -body {
    pick [ring_figures 2 base swing_band_past] {swing_margin swing_ring rings}
} -result [list swing_margin [format %.4f [expr {-[past swing_band_past swing_margin]}]] swing_ring 1 rings 2]

test protocol-12.2 {the same rings in the other order} -body {
    lassign [paths base] log
    set log [string map {"phases = 1" "phases = 2"} [read_text $log]]
    set waves [read_text [file join $cases swing_band_past_waves.out]]
    pick [protocol::figures $log $waves [read_text [file join $cases base_aligned.out]] [as_ring base 1]] \
        {swing_margin swing_ring}
} -result [list swing_margin [format %.4f [expr {-[past swing_band_past swing_margin]}]] swing_ring 0]

test protocol-12.3 {the pull-down 1 ps early on the third ring sets the no-fight row} -body {
    pick [ring_figures 3 base base fight_past] {fight_ps fight_ring}
} -result {fight_ps -1.0000 fight_ring 2}

test protocol-12.4 {rings that agree give the first ring's figures} -body {
    set one [figures base]
    set three [ring_figures 3 base base base]
    set differing {}
    dict for {name value} $one {
        if {$value != [dict get $three $name]} {
            lappend differing $name
        }
    }
    list $differing [dict get $three rings]
} -result {rings 3}

test protocol-12.5 {least over rings: unequal values in both orders, and a tie} -body {
    list [protocol::least_over {{fight_ps 2 other 5} {fight_ps 1 other 6}}] \
        [protocol::least_over {{fight_ps 1 other 6} {fight_ps 2 other 5}}] \
        [protocol::least_over {{fight_ps 1} {fight_ps 1}}]
} -result {{fight_ps 1 fight_ring 1 other 5} {fight_ps 1 fight_ring 0 other 5} {fight_ps 1 fight_ring 0}}

test protocol-12.6 {a ring that lacks a figure} -body {
    protocol::least_over {{fight_ps 2 other 5} {fight_ps 1}}
} -returnCodes error -result {ring 1 gives no other}

test protocol-12.7 {the log gives two rings and one file is read} -body {
    ring_figures 2 base
} -returnCodes error -result {the log gives 2 rings, and 1 waveform files were read}

test protocol-12.8 {the log gives one ring and two files are read} -body {
    ring_figures 1 base base
} -returnCodes error -result {the log gives 1 rings, and 2 waveform files were read}

test protocol-12.9 {a ring count that is not whole, or below one} -body {
    list [catch {ring_figures 1.5 base} one] $one [catch {ring_figures 0 base} two] $two
} -result {1 {phases is 1.5, not a whole number} 1 {phases is 0.0, not at least 1}}

test protocol-12.10 {a log without a ring count} -body {
    lassign [paths base] log waves aligned
    protocol::figures [string map {"phases = 1\n" ""} [read_text $log]] [read_text $waves] [read_text $aligned]
} -returnCodes error -result {the log holds no line for phases}

test protocol-12.11 {a further ring's column without its instance} -body {
    lassign [paths base] log waves aligned
    set log [string map {"phases = 1" "phases = 2"} [read_text $log]]
    protocol::figures $log [read_text $waves] [read_text $aligned] [read_text $waves]
} -returnCodes error -result {ring 1: the column v(agg) is not of xphase1}

test protocol-12.12 {a further ring's file of another instance} -body {
    lassign [paths base] log waves aligned
    set log [string map {"phases = 1" "phases = 2"} [read_text $log]]
    protocol::figures $log [read_text $waves] [read_text $aligned] [as_ring base 2]
} -returnCodes error -match glob -result {ring 1: the column v(xphase2.*) is not of xphase1}

test protocol-12.13 {a garbled further ring} -body {
    ring_figures 2 base garbled
} -returnCodes error -match glob -result {ring 1: line * of the waveform file holds *}

test protocol-12.14 {a column named twice once its instance is read off} -body {
    protocol::ring [dict create time {0 1} v(xphase0.ls0) {0 1} v(ls0) {1 0}] xphase0 0
} -returnCodes error -result {the waveform file holds v(ls0) twice}

test protocol-12.15 {the script reads the further rings beside the first ring's file} -setup {
    set folder [exec mktemp -d]
    lassign [paths base] log waves aligned
    set channel [open $folder/run.log w]
    puts -nonewline $channel [string map {"phases = 1" "phases = 3"} [read_text $log]]
    close $channel
    file copy $waves $folder/waves
    foreach index {1 2} {
        set channel [open $folder/waves_$index w]
        puts -nonewline $channel [as_ring [expr {$index == 2 ? "swing_band_past" : "base"}] $index]
        close $channel
    }
} -body {
    lassign [script $folder/run.log $folder/waves $aligned] status output message
    list $status [lsearch -all -inline -regexp [split $output \n] {^(swing_ring|rings) }] $message
} -cleanup {
    file delete -force $folder
} -result {0 {{swing_ring           = 2} {rings                = 3}} {}}

test protocol-12.16 {the script with a further ring's file missing} -setup {
    set folder [exec mktemp -d]
    lassign [paths base] log waves aligned
    set channel [open $folder/run.log w]
    puts -nonewline $channel [string map {"phases = 1" "phases = 2"} [read_text $log]]
    close $channel
    file copy $waves $folder/waves
} -body {
    lassign [script $folder/run.log $folder/waves $aligned] status output message
    list $status $output [string match "*waves_1*no such file*" $message]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

# ten aggressor starts, 0.19 ns apart from 0.50 ns, cover the 1.9 ns period
test protocol-12.17 {the deck's aggressors start a tenth of their period apart} -body {
    set deck [read_text [file join $root bench protocol_sstfb.sp]]
    set starts {}
    set periods {}
    foreach {-> start period} [regexp -all -inline -line {^Vagg\d*\s+\S+\s+0\s+pulse\(0 \{vdd\} (\S+)n 125p 125p 0.825n (\S+)n\)} $deck] {
        lappend starts $start
        lappend periods $period
    }
    set steps [lmap later [lrange $starts 1 end] earlier [lrange $starts 0 end-1] {format %.2f [expr {$later - $earlier}]}]
    list [llength $starts] [lsort -unique $periods] [lsort -unique $steps] [lindex $starts 0] \
        [regexp {phase_count = \{load > 0 \? 10 : 1\}} $deck]
} -result {10 1.9 0.19 0.5 1}

cleanupTests
