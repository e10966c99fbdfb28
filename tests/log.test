# ----------------------------------------------------------------------------
# log.test      tests of the bench log reader
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set log  [file join $root tests cases protocol base_log.out]

source [file join $root bench log.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# value of vtn in a one-line log
proc vtn {text} {
    benchlog::value [benchlog::lines "vtn = $text\n"] vtn
}

# a command for report that returns fixed figures
proc fixed {args} {
    list apply {{figures text} {set figures}} $args
}

# ----------------------------------------------------------------------------
# Lines and values
# ----------------------------------------------------------------------------

test log-1.1 {name = value lines and a failed measure, names in lower case} -body {
    benchlog::lines "Vtn = 0.3\nvtp_gate            =  7.000000e-01\n meas dc inv_lo_switch when v(xprobe.m0)=v(sweep) failed!\nNo. of Data Rows : 61\n"
} -result {vtn 0.3 vtp_gate 7.000000e-01 inv_lo_switch failed}

test log-1.2 {a value in ngspice's exponent form} -body {
    vtn 3.000000e-01
} -result 0.3

test log-1.3 {a negative value without an exponent} -body {
    vtn -.25
} -result -0.25

test log-1.4 {a failed measure is a value} -body {
    benchlog::value [benchlog::lines " meas dc vtn when idn=0.731u failed!\n"] vtn
} -result failed

test log-1.5 {a failed measure is not a number} -body {
    benchlog::number [benchlog::lines " meas dc vtn when idn=0.731u failed!\n"] vtn
} -returnCodes error -result {the measure vtn failed}

test log-1.6 {no line for the name} -body {
    benchlog::value [benchlog::lines "vtp = 0.3\n"] vtn
} -returnCodes error -result {the log holds no line for vtn}

test log-1.7 {the name printed twice} -body {
    benchlog::value [benchlog::lines "vtn = 0.3\nvtn = 0.3\n"] vtn
} -returnCodes error -result {the log holds vtn 2 times}

# ----------------------------------------------------------------------------
# Values that are not finite numbers
# ----------------------------------------------------------------------------

test log-2.1 {inf} -body {
    vtn inf
} -returnCodes error -result {vtn holds 'inf', not a finite number}

test log-2.2 {-inf} -body {
    vtn -inf
} -returnCodes error -result {vtn holds '-inf', not a finite number}

test log-2.3 {nan} -body {
    vtn nan
} -returnCodes error -result {vtn holds 'nan', not a finite number}

test log-2.4 {-nan} -body {
    vtn -nan
} -returnCodes error -result {vtn holds '-nan', not a finite number}

test log-2.5 {a decimal too large for a double} -body {
    vtn 1e999
} -returnCodes error -result {vtn holds '1e999', not a finite number}

test log-2.6 {a negative decimal too large for a double} -body {
    vtn -1e999
} -returnCodes error -result {vtn holds '-1e999', not a finite number}

test log-2.7 {a hexadecimal value, which ngspice never prints} -body {
    vtn 0x10
} -returnCodes error -result {vtn holds '0x10', not a finite number}

test log-2.8 {a garbled value} -body {
    vtn 3.0O
} -returnCodes error -result {vtn holds '3.0O', not a finite number}

# ----------------------------------------------------------------------------
# Command-line report
# ----------------------------------------------------------------------------

test log-3.1 {figures are printed as name = value lines} -body {
    benchlog::report bench.tcl [list $log] [fixed margin 0.05 width_ps 161.52]
} -output "margin               = 0.05\nwidth_ps             = 161.52\n" -result 0

test log-3.2 {the command reads the text of each file} -body {
    benchlog::report bench.tcl [list $log] [list apply {{text} {
        list supply [benchlog::number [benchlog::lines $text] supply]
    }}]
} -output "supply               = 1\n" -result 0

test log-3.3 {an infinite figure prints nothing and returns 1} -body {
    benchlog::report bench.tcl [list $log] [fixed margin 0.05 reset_margin Inf]
} -output {} -errorOutput "bench.tcl: $log: the figure reset_margin is 'Inf', not a finite number\n" -result 1

test log-3.4 {a negative infinite figure prints nothing and returns 1} -body {
    benchlog::report bench.tcl [list $log] [fixed margin -Inf]
} -output {} -errorOutput "bench.tcl: $log: the figure margin is '-Inf', not a finite number\n" -result 1

test log-3.5 {a figure that is not a number at all, NaN} -body {
    benchlog::report bench.tcl [list $log] [fixed margin NaN]
} -output {} -errorOutput "bench.tcl: $log: the figure margin is 'NaN', not a finite number\n" -result 1

test log-3.6 {a figure that is not a number prints nothing and returns 1} -body {
    benchlog::report bench.tcl [list $log] [fixed margin 0.05 verdict pass]
} -output {} -errorOutput "bench.tcl: $log: the figure verdict is 'pass', not a finite number\n" -result 1

test log-3.7 {an error of the command prints nothing and returns 1} -body {
    benchlog::report bench.tcl [list $log] [list apply {{text} {error "the log holds no line for vtn"}}]
} -output {} -errorOutput "bench.tcl: $log: the log holds no line for vtn\n" -result 1

test log-3.8 {a missing file} -body {
    benchlog::report bench.tcl [list [file join $root tests cases protocol absent_log.out]] [fixed margin 0.05]
} -output {} -errorOutput "*absent_log.out: couldn't open *" -match glob -result 1

# ----------------------------------------------------------------------------
# Files of the further rings
# ----------------------------------------------------------------------------

# the further ring files named for a log of the given text
proc rings_of {text} {
    set path [exec mktemp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set result [benchlog::rings $path /run/waves]
    file delete $path
    return $result
}

test log-4.1 {three rings name two further files} -body {
    rings_of "phases = 3\n"
} -result {/run/waves_1 /run/waves_2}

test log-4.2 {one ring names none} -body {
    rings_of "phases = 1\n"
} -result {}

test log-4.3 {a hundred rings, and one more} -body {
    list [llength [rings_of "phases = 100\n"]] [rings_of "phases = 101\n"]
} -result {99 {}}

test log-4.4 {a count that is not whole, garbled or missing names none} -body {
    list [rings_of "phases = 2.5\n"] [rings_of "phases = 2O\n"] [rings_of "load = 1\n"]
} -result {{} {} {}}

test log-4.5 {a log that cannot be read names none} -body {
    benchlog::rings /nonexistent/run.log /run/waves
} -result {}

test log-4.6 {a ring count that matches the files read} -body {
    benchlog::ring_count 3.0 3 gate
} -result {}

test log-4.7 {a ring count of zero, a fraction, and one file too many or too few} -body {
    lmap arguments {{0.0 1} {2.5 2} {2.0 3} {2.0 1}} {
        catch {benchlog::ring_count {*}$arguments gate} message
        set message
    }
} -result {{phases is 0.0, not at least 1} {phases is 2.5, not a whole number} {the log gives 2 rings, and 3 gate files were read} {the log gives 2 rings, and 1 gate files were read}}

cleanupTests
