# ----------------------------------------------------------------------------
# waveform.test      tests of the ring waveform printer
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases waveform]
set tclsh  [info nameofexecutable]
set script [file join $root bench waveform.tcl]

source $script

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# rows of a case file, step in ps and window in ns
proc rows {name ring {step 10} {start 0} {stop 1e9}} {
    waveform::rows [read_text [file join $::cases $name.out]] $ring $step $start $stop
}

# exit status, standard output and standard error of the script
proc script {args} {
    set printed [exec mktemp]
    set errors [exec mktemp]
    set status 0
    if {[catch {exec $::tclsh $::script {*}$args > $printed 2> $errors} message options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $message}]
    }
    set output [string trimright [read_text $printed] \n]
    set message [string trim [read_text $errors]]
    file delete $printed $errors
    return [list $status $output $message]
}

# ----------------------------------------------------------------------------
# Rows of a case with round times
# ----------------------------------------------------------------------------

test waveform-1.1 {the whole run, a full row of 100 steps and the step at its end} -body {
    rows channels three
} -result [list \
    "    0.000 ns  [string repeat . 21][string repeat 0 20][string repeat . 20][string repeat 1 20][string repeat X 10][string repeat . 9]" \
    "    1.000 ns  ."]

test waveform-1.2 {the rails of another ring in the same file} -body {
    rows channels two 50
} -result [list "    0.000 ns  [string repeat 0 11][string repeat 1 10]"]

test waveform-1.3 {a window inside the run} -body {
    rows channels three 50 0.2 0.45
} -result [list "    0.200 ns  .0000."]

test waveform-1.4 {a step that lands on the stop time is printed, though the window is 3.9999999999999996 steps} -body {
    rows channels three 50 0.1 0.3
} -result [list "    0.100 ns  ...00"]

test waveform-1.5 {a stop after the run ends at the last sample} -body {
    string equal [rows channels three 10 0 5] [rows channels three]
} -result 1

test waveform-1.6 {a window of one step} -body {
    rows channels three 10 0.3 0.3
} -result [list "    0.300 ns  0"]

# ----------------------------------------------------------------------------
# Wire 0 of a one-wire ring
# ----------------------------------------------------------------------------

test waveform-4.1 {the whole run of a wire, 1 above half its highest voltage} -body {
    rows wires one
} -result [list \
    "    0.000 ns  [string repeat 0 21][string repeat 1 40][string repeat 0 39]" \
    "    1.000 ns  0"]

test waveform-4.2 {a wire that overshoots the supply, in the same file} -body {
    rows wires four
} -result [list \
    "    0.000 ns  [string repeat 0 11][string repeat 1 20][string repeat 0 20][string repeat 1 20][string repeat 0 29]" \
    "    1.000 ns  0"]

test waveform-4.3 {a window inside the run of a wire} -body {
    rows wires four 50 0.1 0.35
} -result [list "    0.100 ns  011110"]

test waveform-4.4 {a one-wire ring the file does not hold} -body {
    rows wires five
} -returnCodes error -result {the file holds no channel 0 of ring five}

test waveform-4.5 {the script prints the rows of a wire} -body {
    script [file join $::cases wires.out] four 50 0.1 0.35
} -result {0 {    0.100 ns  011110} {}}

# ----------------------------------------------------------------------------
# Arguments and files that can't be printed
# ----------------------------------------------------------------------------

test waveform-2.1 {a step of 0} -body {
    rows channels three 0
} -returnCodes error -result {the step is 0 ps, not above zero}

test waveform-2.2 {a negative step} -body {
    rows channels three -10
} -returnCodes error -result {the step is -10 ps, not above zero}

test waveform-2.3 {a step that is not a number} -body {
    rows channels three 1O
} -returnCodes error -result {the step is '1O', not a finite number}

test waveform-2.4 {an infinite stop} -body {
    rows channels three 10 0 Inf
} -returnCodes error -result {the stop is 'Inf', not a finite number}

test waveform-2.5 {a window that ends before it starts} -body {
    rows channels three 10 0.6 0.4
} -returnCodes error -result {the window ends at 0.4 ns, before it starts at 0.6 ns}

test waveform-2.6 {a window that starts after the run} -body {
    rows channels three 10 2
} -returnCodes error -result {the window starts at 2 ns, outside the run from 0 ns to 1 ns}

test waveform-2.7 {a window that starts before the run} -body {
    rows channels three 10 -0.1
} -returnCodes error -result {the window starts at -0.1 ns, outside the run from 0 ns to 1 ns}

test waveform-2.8 {a ring the file does not hold} -body {
    rows channels five
} -returnCodes error -result {the file holds no channel 0 of ring five}

test waveform-2.9 {a garbled row, in another ring's column} -body {
    rows garbled three
} -returnCodes error -result {line 5 of the waveform file holds '1.2O000000000e+00', not a finite number}

test waveform-2.10 {a short row} -body {
    rows short_row three
} -returnCodes error -result {line 9 of the waveform file holds 4 values, not 5}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test waveform-3.1 {the script prints the rows} -body {
    script [file join $::cases channels.out] three 50 0.2 0.45
} -result {0 {    0.200 ns  .0000.} {}}

test waveform-3.2 {a step of 0 prints nothing and exits with 1} -body {
    script [file join $::cases channels.out] three 0
} -match glob -result {1 {} {waveform.tcl: */channels.out: the step is 0 ps, not above zero}}

test waveform-3.3 {a garbled row prints nothing and exits with 1} -body {
    script [file join $::cases garbled.out] three
} -match glob -result {1 {} {waveform.tcl: */garbled.out: line 5 of the waveform file holds '1.2O000000000e+00', not a finite number}}

test waveform-3.4 {a missing file} -body {
    script [file join $::cases absent.out] three
} -match glob -result {1 {} {waveform.tcl: */absent.out: couldn't open *}}

test waveform-3.5 {no ring named} -body {
    script [file join $::cases channels.out]
} -result {2 {} {usage: tclsh bench/waveform.tcl CHANNELS RING [STEP_PS [START_NS [STOP_NS]]]
CHANNELS is the file that a ring deck of bench/ring_decks.tcl writes into its run folder.}}

cleanupTests
