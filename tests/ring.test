# ----------------------------------------------------------------------------
# ring.test      tests of the ring bench's figures
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases ring]
set tclsh [info nameofexecutable]
set post  [file join $root bench ring.tcl]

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

# figures of a case log, as a dict
proc figures {name} {
    ring::figures [read_text [file join $::cases $name.out]]
}

# figures rounded to four decimals, in print order
proc rounded {name {keys {cycle_ps energy_fj latency_ps fo4_ps verdict}}} {
    set figures [figures $name]
    set result {}
    foreach key $keys {
        if {[dict exists $figures $key]} {
            lappend result $key [format %.4f [dict get $figures $key]]
        } else {
            lappend result $key absent
        }
    }
    return $result
}

# min or max of the [[spec]] row of signoff/stlib.toml that takes
# ring_sstfb.NAME
proc limit {name side} {
    set inside 0
    foreach line [split [read_text [file join $::root signoff stlib.toml]] \n] {
        if {[string index $line 0] eq "\["} {
            set inside [expr {[string trim $line] eq "\[\[spec\]\]"}]
            set row [dict create]
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line -> key value]} {
            dict set row $key $value
            if {[dict exists $row figure] && [dict get $row figure] eq "ring_sstfb.$name"
                    && [dict exists $row $side]} {
                return [dict get $row $side]
            }
        }
    }
    error "signoff/stlib.toml has no $side for ring_sstfb.$name"
}

# how far a figure of a case lies past the limit, in the figure's unit
proc past {case name side} {
    set value [dict get [figures $case] $name]
    set bar [limit $name $side]
    format %.3f [expr {$side eq "max" ? $value - $bar : $bar - $value}]
}

# exit status, standard output and standard error of the script on a log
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
# Figures of a log
# ----------------------------------------------------------------------------

test ring-1.1 {a log of signoff's run at tt gives every figure} -body {
    rounded good {cycle_ps energy_fj latency_ps fo4_ps verdict s_pulse_ps a_pulse_ps}
} -result {cycle_ps 643.1694 energy_fj 73.7547 latency_ps 174.4929 fo4_ps 66.3183 verdict 1.0000 s_pulse_ps 270.8430 a_pulse_ps 261.8300}

test ring-1.2 {the figures of a log with round numbers} -body {
    rounded base {cycle_ps energy_fj latency_ps fo4_ps verdict s_pulse_ps s_pulse_fo4 a_pulse_ps a_pulse_fo4}
} -result {cycle_ps 360.0000 energy_fj 45.0000 latency_ps 104.0000 fo4_ps 80.0000 verdict 1.0000 s_pulse_ps 160.0000 s_pulse_fo4 2.0000 a_pulse_ps 160.0000 a_pulse_fo4 2.0000}

test ring-1.3 {each ring's own cycle and energy} -body {
    rounded base {one0_cycle_ps one1_cycle_ps two_cycle_ps three_cycle_ps four_cycle_ps four_energy_fj}
} -result {one0_cycle_ps 900.0000 one1_cycle_ps 936.0000 two_cycle_ps 470.0000 three_cycle_ps 360.0000 four_cycle_ps 450.0000 four_energy_fj 45.0000}

test ring-1.4 {leakage over the window is taken off the energy} -body {
    set log [read_text [file join $cases base.out]]
    set without [regsub -line {^idle_current\s*=\s*\S+} $log "idle_current = 0"]
    format %.4f [dict get [ring::figures $without] one0_energy_fj]
} -result 43.0800

# ----------------------------------------------------------------------------
# Least and worst over token counts
# ----------------------------------------------------------------------------

test ring-2.1 {cycle is the least, here at three tokens} -body {
    rounded base {cycle_ps three_cycle_ps four_cycle_ps}
} -result {cycle_ps 360.0000 three_cycle_ps 360.0000 four_cycle_ps 450.0000}

test ring-2.2 {cycle is the least, here at four tokens} -body {
    rounded cycle_four_least {cycle_ps three_cycle_ps four_cycle_ps}
} -result {cycle_ps 350.0000 three_cycle_ps 470.0000 four_cycle_ps 350.0000}

test ring-2.3 {energy is the greatest, here at four tokens} -body {
    rounded base {energy_fj three_energy_fj four_energy_fj}
} -result {energy_fj 45.0000 three_energy_fj 44.5000 four_energy_fj 45.0000}

test ring-2.4 {energy is the greatest, here at three tokens} -body {
    rounded energy_three_worst {energy_fj three_energy_fj four_energy_fj}
} -result {energy_fj 47.0000 three_energy_fj 47.0000 four_energy_fj 44.0000}

test ring-2.5 {latency is the greater one-token period, here of value 1} -body {
    rounded base {latency_ps one0_cycle_ps one1_cycle_ps}
} -result {latency_ps 104.0000 one0_cycle_ps 900.0000 one1_cycle_ps 936.0000}

test ring-2.6 {latency is the greater one-token period, here of value 0} -body {
    rounded latency_one0_worst {latency_ps one0_cycle_ps one1_cycle_ps}
} -result {latency_ps 105.0000 one0_cycle_ps 945.0000 one1_cycle_ps 900.0000}

# ----------------------------------------------------------------------------
# Rings that stop
# ----------------------------------------------------------------------------

test ring-3.1 {a four-token ring that stops gives verdict 0 and no cycle or energy} -body {
    rounded stopped_four {cycle_ps energy_fj latency_ps verdict four_cycle_ps}
} -result {cycle_ps absent energy_fj absent latency_ps 104.0000 verdict 0.0000 four_cycle_ps absent}

test ring-3.2 {a one-token ring that stops gives no latency either} -body {
    rounded stopped_one0 {cycle_ps energy_fj latency_ps verdict one1_cycle_ps}
} -result {cycle_ps absent energy_fj absent latency_ps absent verdict 0.0000 one1_cycle_ps 936.0000}

test ring-3.3 {a pulse that never ends leaves out the pulse figures alone} -body {
    rounded pulse_failed {cycle_ps verdict s_pulse_ps a_pulse_ps}
} -result {cycle_ps 360.0000 verdict 1.0000 s_pulse_ps absent a_pulse_ps absent}

# ----------------------------------------------------------------------------
# Just past each limit
# ----------------------------------------------------------------------------

test ring-4.1 {a cycle just over its limit} -body {
    past cycle_past cycle_ps max
} -result 0.500

test ring-4.2 {a latency just over its limit} -body {
    past latency_past latency_ps max
} -result 0.500

test ring-4.3 {an energy just over its limit} -body {
    past energy_past energy_fj max
} -result 0.100

test ring-4.4 {an FO4 just under its limit} -body {
    past fo4_below fo4_ps min
} -result 0.500

test ring-4.5 {an FO4 just over its limit} -body {
    past fo4_above fo4_ps max
} -result 0.500

test ring-4.6 {a ring that stops falls short of the verdict's limit} -body {
    past stopped_four verdict min
} -result 1.000

# ----------------------------------------------------------------------------
# Logs that can't be read
# ----------------------------------------------------------------------------

test ring-5.1 {an empty log} -body {
    figures empty
} -returnCodes error -result {the log holds no line for supply}

test ring-5.2 {a measure missing without a failure} -body {
    figures missing_line
} -returnCodes error -result {the log holds no line for three_time_last}

test ring-5.3 {a garbled number} -body {
    figures garbled
} -returnCodes error -result {three_time_last holds '8.5e-0O9', not a finite number}

test ring-5.4 {a value that is nan} -body {
    figures nan
} -returnCodes error -result {four_charge_last holds 'nan', not a finite number}

test ring-5.5 {a measure printed twice} -body {
    figures twice
} -returnCodes error -result {the log holds three_time_first 2 times}

test ring-5.6 {a log without the four-token ring} -body {
    figures no_four
} -returnCodes error -result {the log holds rings of {1 2 3} tokens, not of each count {1 2 3 4}}

test ring-5.7 {a failed measure that no ring can cause} -body {
    set log [read_text [file join $cases base.out]]
    set log [regsub -line {^fo4_last\s*=.*$} $log " meas tran fo4_last when v(fo4_0)=6.000000e-01 rise=12 failed!"]
    ring::figures $log
} -returnCodes error -result {the measure fo4_last failed}

test ring-5.8 {a count that ends before it starts} -body {
    set log [read_text [file join $cases base.out]]
    set log [regsub -line {^two_time_last\s*=.*$} $log "two_time_last = 1e-9"]
    ring::figures $log
} -returnCodes error -result {ring two ends its count at 1e-09 s, before its start at 3e-09 s}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test ring-6.1 {the script prints the figures of a log} -body {
    lassign [script [file join $cases base.out]] status output message
    list $status [lrange [split $output \n] 0 4] $message
} -result {0 {{cycle_ps             = 360} {energy_fj            = 45} {latency_ps           = 104} {fo4_ps               = 80} {verdict              = 1}} {}}

test ring-6.2 {a ring that stops prints verdict 0 and exits with 0} -body {
    lassign [script [file join $cases stopped_four.out]] status output message
    list $status [lsearch -inline -all [split $output \n] {verdict *}] [lsearch -all [split $output \n] {cycle_ps *}]
} -result {0 {{verdict              = 0}} {}}

test ring-6.3 {a garbled log prints nothing and exits with 1} -body {
    script [file join $cases garbled.out]
} -match glob -result {1 {} {ring.tcl: */garbled.out: three_time_last holds '8.5e-0O9', not a finite number}}

test ring-6.4 {a missing log} -body {
    script [file join $cases absent.out]
} -match glob -result {1 {} {ring.tcl: */absent.out: couldn't open *}}

test ring-6.5 {no log named} -body {
    script
} -result {2 {} {usage: tclsh bench/ring.tcl RUN_LOG}}

cleanupTests
