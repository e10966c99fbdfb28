# ----------------------------------------------------------------------------
# ring.test      tests of the ring decks and their figures
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set cases     [file join $root tests cases ring]
set fixtures  [file join $root tests fixtures ring]
set tclsh     [info nameofexecutable]
set post      [file join $root bench ring.tcl]
set generator [file join $root bench ring_decks.tcl]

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

proc case {name} {
    read_text [file join $::cases $name.out]
}

# a log of signoff's run
proc fixture {name} {
    read_text [file join $::fixtures $name.out]
}

# a log with each named line replaced by "name = value"
proc variant {log args} {
    foreach {name value} $args {
        set log [regsub -line "^${name}\\s*=.*\$" $log "$name = $value"]
    }
    return $log
}

# the three-token log turned into a log of another count
proc count_log {word tokens {log {}}} {
    if {$log eq ""} {
        set log [case three]
    }
    set log [string map [list three_ $word\_] $log]
    variant $log ${word}_tokens $tokens
}

# figures of a log as a dict, rounded to four decimals, in print order
proc rounded {tokens log keys} {
    set figures [ring::figures $tokens $log]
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

# min or max of the [[spec]] row of signoff/stlib.toml that takes FIGURE
proc limit {figure side} {
    set inside 0
    foreach line [split [read_text [file join $::root signoff stlib.toml]] \n] {
        if {[string index $line 0] eq "\["} {
            set inside [expr {[string trim $line] eq "\[\[spec\]\]"}]
            set row [dict create]
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line -> key value]} {
            dict set row $key $value
            if {[dict exists $row figure] && [dict get $row figure] eq $figure
                    && [dict exists $row $side]} {
                return [dict get $row $side]
            }
        }
    }
    error "signoff/stlib.toml has no $side for $figure"
}

# how far a figure of a log lies past the limit of bench's row, in the
# figure's unit
proc past {tokens log bench name side} {
    set value [dict get [ring::figures $tokens $log] $name]
    set bar [limit $bench.$name $side]
    format %.3f [expr {$side eq "max" ? $value - $bar : $bar - $value}]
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

# a log whose line for name is a failed measure, as ngspice prints it
proc failing {log name} {
    set text "Error: measure  $name  when(WHEN) : out of interval\n meas tran $name when x_sum=6.000000e-01 rise=2.400000e+01 failed!"
    regsub -line "^${name}\\s*=.*\$" $log $text
}

set all_figures {cycle_ps energy_fj latency_ps fo4_ps verdict s_pulse_ps s_pulse_fo4 a_pulse_ps a_pulse_fo4}

# ----------------------------------------------------------------------------
# Figures of a log
# ----------------------------------------------------------------------------

test ring-1.1 {a log of signoff's one-token run at tt gives every figure} -body {
    rounded 1 [fixture good_one] $all_figures
} -result {cycle_ps 1436.2843 energy_fj 80.8023 latency_ps 186.3353 fo4_ps 66.3183 verdict 1.0000 s_pulse_ps 233.0920 s_pulse_fo4 3.5147 a_pulse_ps 187.7300 a_pulse_fo4 2.8307}

test ring-1.2 {a log of signoff's three-token run at tt gives its figures} -body {
    rounded 3 [fixture good_three] $all_figures
} -result {cycle_ps 647.7777 energy_fj 78.9195 latency_ps absent fo4_ps 66.3182 verdict 1.0000 s_pulse_ps absent s_pulse_fo4 absent a_pulse_ps absent a_pulse_fo4 absent}

test ring-1.3 {the figures of a one-token log with round numbers} -body {
    rounded 1 [case one] $all_figures
} -result {cycle_ps 1620.0000 energy_fj 60.0000 latency_ps 200.0000 fo4_ps 80.0000 verdict 1.0000 s_pulse_ps 160.0000 s_pulse_fo4 2.0000 a_pulse_ps 160.0000 a_pulse_fo4 2.0000}

test ring-1.4 {each one-token ring's own cycle and energy} -body {
    rounded 1 [case one] {one0_cycle_ps one0_energy_fj one1_cycle_ps one1_energy_fj}
} -result {one0_cycle_ps 1800.0000 one0_energy_fj 60.0000 one1_cycle_ps 1620.0000 one1_energy_fj 55.0000}

test ring-1.5 {a three-token log gives no latency and no pulses} -body {
    rounded 3 [case three] $all_figures
} -result {cycle_ps 360.0000 energy_fj 45.0000 latency_ps absent fo4_ps 80.0000 verdict 1.0000 s_pulse_ps absent s_pulse_fo4 absent a_pulse_ps absent a_pulse_fo4 absent}

test ring-1.6 {two- and four-token logs} -body {
    concat [rounded 2 [count_log two 2] {cycle_ps energy_fj two_cycle_ps}] \
        [rounded 4 [count_log four 4] {cycle_ps energy_fj four_cycle_ps}]
} -result {cycle_ps 360.0000 energy_fj 45.0000 two_cycle_ps 360.0000 cycle_ps 360.0000 energy_fj 45.0000 four_cycle_ps 360.0000}

test ring-1.7 {leakage over the window is taken off the energy} -body {
    rounded 3 [variant [case three] idle_current 0] energy_fj
} -result {energy_fj 45.4320}

# ----------------------------------------------------------------------------
# Least and greatest over the one-token rings
# ----------------------------------------------------------------------------

test ring-2.1 {cycle is the lesser, here of value 1} -body {
    rounded 1 [case one] {cycle_ps one0_cycle_ps one1_cycle_ps}
} -result {cycle_ps 1620.0000 one0_cycle_ps 1800.0000 one1_cycle_ps 1620.0000}

test ring-2.2 {cycle is the lesser, here of value 0} -body {
    rounded 1 [variant [case one] one1_time_last 8.2e-09] {cycle_ps one0_cycle_ps one1_cycle_ps}
} -result {cycle_ps 1800.0000 one0_cycle_ps 1800.0000 one1_cycle_ps 1900.0000}

test ring-2.3 {latency is the greater, here of value 0} -body {
    rounded 1 [case one] latency_ps
} -result {latency_ps 200.0000}

test ring-2.4 {latency is the greater, here of value 1} -body {
    rounded 1 [variant [case one] one1_time_last 8.2e-09] latency_ps
} -result {latency_ps 211.1111}

test ring-2.5 {energy is the greater, here of value 0} -body {
    rounded 1 [case one] {energy_fj one0_energy_fj one1_energy_fj}
} -result {energy_fj 60.0000 one0_energy_fj 60.0000 one1_energy_fj 55.0000}

test ring-2.6 {energy is the greater, here of value 1} -body {
    rounded 1 [variant [case one] one1_charge_last 2.50624e-12] {energy_fj one0_energy_fj one1_energy_fj}
} -result {energy_fj 65.0000 one0_energy_fj 60.0000 one1_energy_fj 65.0000}

# ----------------------------------------------------------------------------
# Rings that stop
# ----------------------------------------------------------------------------

test ring-3.1 {a three-token ring that stops gives verdict 0 and no cycle or energy} -body {
    rounded 3 [failing [case three] three_time_last] {cycle_ps energy_fj fo4_ps verdict three_cycle_ps}
} -result {cycle_ps absent energy_fj absent fo4_ps 80.0000 verdict 0.0000 three_cycle_ps absent}

test ring-3.2 {a one-token ring that stops takes the latency too, and leaves the other ring} -body {
    rounded 1 [failing [case one] one0_charge_last] {cycle_ps energy_fj latency_ps verdict one1_cycle_ps s_pulse_ps}
} -result {cycle_ps absent energy_fj absent latency_ps absent verdict 0.0000 one1_cycle_ps 1620.0000 s_pulse_ps 160.0000}

test ring-3.3 {a pulse that never ends leaves out the pulse figures alone} -body {
    rounded 1 [failing [case one] s_rise] {cycle_ps verdict s_pulse_ps a_pulse_ps}
} -result {cycle_ps 1620.0000 verdict 1.0000 s_pulse_ps absent a_pulse_ps absent}

# ----------------------------------------------------------------------------
# Just past each limit
# ----------------------------------------------------------------------------

test ring-4.1 {a three-token cycle just over its limit} -body {
    past 3 [variant [case three] three_time_last 2.651e-08] ring_sstfb_three cycle_ps max
} -result 0.500

test ring-4.2 {a latency just over its limit} -body {
    past 1 [variant [case one] one0_time_last 1.05185e-08] ring_sstfb_one latency_ps max
} -result 0.500

test ring-4.3 {a one-token energy just over its limit} -body {
    past 1 [variant [case one] one0_charge_last 2.87335e-12] ring_sstfb_one energy_fj max
} -result 0.100

test ring-4.4 {a two-, three- and four-token energy just over its limit} -body {
    set log [variant [case three] three_charge_last 1.35798e-11]
    list [past 2 [count_log two 2 $log] ring_sstfb_two energy_fj max] \
        [past 3 $log ring_sstfb_three energy_fj max] \
        [past 4 [count_log four 4 $log] ring_sstfb_four energy_fj max]
} -result {0.100 0.100 0.100}

test ring-4.5 {an FO4 just under its limit} -body {
    past 1 [variant [case one] fo4_last 6.95e-09] ring_sstfb_one fo4_ps min
} -result 0.500

test ring-4.6 {an FO4 just over its limit} -body {
    past 1 [variant [case one] fo4_last 1.455e-08] ring_sstfb_one fo4_ps max
} -result 0.500

test ring-4.7 {a ring that stops falls short of its run's verdict limit} -body {
    set log [failing [case three] three_time_last]
    list [past 1 [failing [case one] one1_time_last] ring_sstfb_one verdict min] \
        [past 2 [count_log two 2 $log] ring_sstfb_two verdict min] \
        [past 3 $log ring_sstfb_three verdict min] \
        [past 4 [count_log four 4 $log] ring_sstfb_four verdict min]
} -result {1.000 1.000 1.000 1.000}

# ----------------------------------------------------------------------------
# Logs that can't be read
# ----------------------------------------------------------------------------

test ring-5.1 {an empty log} -body {
    ring::figures 3 [case empty]
} -returnCodes error -result {the log holds no line for supply}

test ring-5.2 {a measure missing without a failure} -body {
    ring::figures 3 [regsub -line {^three_time_last.*\n} [case three] ""]
} -returnCodes error -result {the log holds no line for three_time_last}

test ring-5.3 {a garbled number} -body {
    ring::figures 3 [case garbled]
} -returnCodes error -result {three_time_last holds '1.07O000e-08', not a finite number}

test ring-5.4 {a value that is nan} -body {
    ring::figures 3 [variant [case three] three_charge_last nan]
} -returnCodes error -result {three_charge_last holds 'nan', not a finite number}

test ring-5.5 {a measure printed twice} -body {
    ring::figures 3 "[case three]three_time_first = 3.5e-09\n"
} -returnCodes error -result {the log holds three_time_first 2 times}

test ring-5.6 {a failed measure that no ring can cause} -body {
    ring::figures 3 [failing [case three] fo4_last]
} -returnCodes error -result {the measure fo4_last failed}

test ring-5.7 {a count that ends before it starts} -body {
    ring::figures 3 [variant [case three] three_time_last 1e-9]
} -returnCodes error -result {ring three ends its count at 1e-09 s, before its start at 3.5e-09 s}

test ring-5.8 {a ring that draws no charge over its count} -body {
    ring::figures 3 [variant [case three] idle_current 0 three_charge_last 1.35e-12]
} -returnCodes error -result {ring three draws no charge over its count}

test ring-5.9 {periods = 0} -body {
    ring::figures 3 [variant [case three] periods 0]
} -returnCodes error -result {periods is 0, not above zero}

test ring-5.10 {an FO4 reference whose end precedes its start} -body {
    ring::figures 3 [variant [case three] fo4_last 5e-10]
} -returnCodes error -result {the reference ends its periods before it starts them}

test ring-5.11 {an S0 pulse that ends before it starts} -body {
    ring::figures 1 [variant [case one] s_rise 1.1e-09]
} -returnCodes error -result {the pulse of s ends before it starts}

test ring-5.12 {an A pulse that ends before it starts} -body {
    ring::figures 1 [variant [case one] a_fall 1.2e-09]
} -returnCodes error -result {the pulse of a ends before it starts}

test ring-5.13 {a one-token log without its pulse measures} -body {
    ring::figures 1 [regsub -line {^s_fall.*\n} [case one] ""]
} -returnCodes error -result {the log holds no line for s_fall}

# ----------------------------------------------------------------------------
# Token counts
# ----------------------------------------------------------------------------

test ring-6.1 {a ring of 1.5 tokens} -body {
    ring::figures 3 [variant [case three] three_tokens 1.5]
} -returnCodes error -result {ring three holds 1.5 tokens, not 3}

test ring-6.2 {a ring of 0 tokens} -body {
    ring::figures 3 [variant [case three] three_tokens 0]
} -returnCodes error -result {ring three holds 0 tokens, not 3}

test ring-6.3 {a token count of 1.5 asked for} -body {
    ring::figures 1.5 [case three]
} -returnCodes error -result {the token count is '1.5', not a whole number above zero}

test ring-6.4 {a token count of 0 asked for} -body {
    ring::figures 0 [case three]
} -returnCodes error -result {the token count is '0', not a whole number above zero}

test ring-6.5 {a log of another count than asked for} -body {
    ring::figures 2 [case three]
} -returnCodes error -result {ring three holds 3 tokens, not 2}

test ring-6.6 {a one-token log that also holds a two-token ring} -body {
    ring::figures 1 "[case one]two_tokens = 2\ntwo_ones = 1\n"
} -returnCodes error -result {ring two holds 2 tokens, not 1}

test ring-6.7 {a log with no ring} -body {
    ring::figures 3 [regsub -line {^three_tokens.*\n} [case three] ""]
} -returnCodes error -result {the log holds no ring}

test ring-6.8 {a count of tokens of value 1 that is not whole} -body {
    ring::figures 3 [variant [case three] three_ones 1.5]
} -returnCodes error -result {ring three holds 1.5 tokens of value 1, not a whole number from 0 to 3}

test ring-6.9 {more tokens of value 1 than tokens} -body {
    ring::figures 3 [variant [case three] three_ones 4]
} -returnCodes error -result {ring three holds 4 tokens of value 1, not a whole number from 0 to 3}

test ring-6.10 {a ring with no count of tokens of value 1} -body {
    ring::figures 3 [regsub -line {^three_ones.*\n} [case three] ""]
} -returnCodes error -result {the log holds no line for three_ones}

test ring-6.11 {a run of tokens of value 0 alone} -body {
    ring::figures 3 [variant [case three] three_ones 0]
} -returnCodes error -result {the run holds no token of value 1}

test ring-6.12 {a run of tokens of value 1 alone} -body {
    ring::figures 3 [variant [case three] three_ones 3]
} -returnCodes error -result {the run holds no token of value 0}

test ring-6.13 {a one-token run of two rings of value 1} -body {
    ring::figures 1 [variant [case one] one0_ones 1]
} -returnCodes error -result {the run holds no token of value 0}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

test ring-7.1 {the committed decks are the generator's output} -body {
    set folder [exec mktemp -d]
    exec $tclsh $generator $folder
    set differ {}
    foreach word {one two three four} {
        set name ring_sstfb_$word.sp
        if {[read_text [file join $folder $name]] ne [read_text [file join $root bench $name]]} {
            lappend differ $name
        }
    }
    file delete -force $folder
    set differ
} -result {}

# each ring's announced tokens against the levels that its .ic places
proc placed {word} {
    set deck [read_text [file join $::root bench ring_sstfb_$word.sp]]
    set deck [string map [list "\n+" ""] $deck]
    set result {}
    foreach {line ring tokens} [regexp -all -inline -line {^echo (\w+)_tokens = (\d+)$} $deck] {
        regexp -line "^echo ${ring}_ones = (\\d+)\$" $deck -> ones
        set high [regexp -all -inline "v\\(${ring}_c(\\d)_(\\d)\\)=\\{vdd\\}" $deck]
        set channels {}
        set held 0
        foreach {level channel rail} $high {
            lappend channels $channel
            incr held $rail
        }
        set distinct [llength [lsort -unique $channels]]
        lappend result $ring [expr {$tokens == [llength $channels] && $distinct == $tokens && $held == $ones}] $tokens $ones
    }
    return $result
}

test ring-7.2 {each deck's .ic places the tokens its log announces, of both values} -body {
    concat [placed one] [placed two] [placed three] [placed four]
} -result {one0 1 1 0 one1 1 1 1 two 1 2 1 three 1 3 1 four 1 4 2}

test ring-7.3 {each bench's reader is given its deck's token count} -body {
    set config [read_text [file join $root signoff stlib.toml]]
    set result {}
    foreach {word tokens} {one 1 two 2 three 3 four 4} {
        lappend result $word [regexp "name = \"ring_sstfb_$word\"\\s*\ndeck = \"bench/ring_sstfb_$word.sp\"\\s*\npost = \"tclsh bench/ring.tcl $tokens " $config]
    }
    set result
} -result {one 1 two 1 three 1 four 1}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test ring-8.1 {the script prints the figures of a log} -body {
    lassign [script 3 [file join $cases three.out]] status output message
    list $status [split $output \n] $message
} -result {0 {{cycle_ps             = 360} {energy_fj            = 45} {fo4_ps               = 80} {verdict              = 1} {three_cycle_ps       = 360} {three_energy_fj      = 45}} {}}

test ring-8.2 {a ring that stops prints verdict 0 and exits with 0} -body {
    set path [exec mktemp]
    set channel [open $path w]
    puts $channel [failing [case three] three_time_last]
    close $channel
    lassign [script 3 $path] status output message
    file delete $path
    list $status $output $message
} -result {0 {fo4_ps               = 80
verdict              = 0} {}}

test ring-8.3 {a garbled log prints nothing and exits with 1} -body {
    script 3 [file join $cases garbled.out]
} -match glob -result {1 {} {ring.tcl: */garbled.out: three_time_last holds '1.07O000e-08', not a finite number}}

test ring-8.4 {a missing log} -body {
    script 3 [file join $cases absent.out]
} -match glob -result {1 {} {ring.tcl: */absent.out: couldn't open *}}

test ring-8.5 {a token count that is not whole} -body {
    script 1.5 [file join $cases three.out]
} -match glob -result {1 {} {ring.tcl: */three.out: the token count is '1.5', not a whole number above zero}}

test ring-8.6 {no token count} -body {
    script [file join $cases three.out]
} -result {2 {} {usage: tclsh bench/ring.tcl TOKENS RUN_LOG}}

test ring-8.7 {no log named} -body {
    script
} -result {2 {} {usage: tclsh bench/ring.tcl TOKENS RUN_LOG}}

# ----------------------------------------------------------------------------
# GasP rings: figures
# ----------------------------------------------------------------------------

set gasp_figures {cycle_ps energy_fj latency_ps fo4_ps ring3_ps verdict a_pulse_ps a_pulse_fo4 g_pulse_ps g_pulse_fo4}

# the four-token GasP log turned into a log of another count
proc gasp_log {word tokens {log {}}} {
    if {$log eq ""} {
        set log [case gasp_four]
    }
    set log [string map [list four_ $word\_] $log]
    variant $log ${word}_tokens $tokens
}

# a one-token GasP log with a second ring that starts its count where the
# first does
proc second_ring {log time_last charge_last} {
    append log "spare_tokens = 1\n" \
        "spare_time_first    =  2.000000e-09\n" \
        "spare_time_last     =  $time_last\n" \
        "spare_charge_first  =  1.000000e-12\n" \
        "spare_charge_last   =  $charge_last\n"
}

test ring-9.1 {a one-token GasP log with round numbers gives every figure} -body {
    rounded 1 [case gasp_one] $gasp_figures
} -result {cycle_ps 1350.0000 energy_fj 120.0000 latency_ps 150.0000 fo4_ps 80.0000 ring3_ps 192.0000 verdict 1.0000 a_pulse_ps 240.0000 a_pulse_fo4 3.0000 g_pulse_ps 280.0000 g_pulse_fo4 3.5000}

test ring-9.2 {a four-token GasP log gives no latency and no pulses} -body {
    rounded 4 [case gasp_four] $gasp_figures
} -result {cycle_ps 360.0000 energy_fj 100.0000 latency_ps absent fo4_ps 80.0000 ring3_ps 192.0000 verdict 1.0000 a_pulse_ps absent a_pulse_fo4 absent g_pulse_ps absent g_pulse_fo4 absent}

test ring-9.3 {two- and three-token GasP logs} -body {
    concat [rounded 2 [gasp_log two 2] {cycle_ps energy_fj ring3_ps two_cycle_ps}] \
        [rounded 3 [gasp_log three 3] {cycle_ps energy_fj ring3_ps three_cycle_ps}]
} -result {cycle_ps 360.0000 energy_fj 100.0000 ring3_ps 192.0000 two_cycle_ps 360.0000 cycle_ps 360.0000 energy_fj 100.0000 ring3_ps 192.0000 three_cycle_ps 360.0000}

test ring-9.4 {leakage over the window is taken off the GasP energy} -body {
    rounded 4 [variant [case gasp_four] idle_current 0] energy_fj
} -result {energy_fj 100.4320}

test ring-9.5 {a GasP log of another count than asked for} -body {
    ring::figures 2 [case gasp_four]
} -returnCodes error -result {ring four holds 4 tokens, not 2}

test ring-9.6 {cycle the lesser, latency and energy the greater, here of the second ring} -body {
    rounded 1 [second_ring [case gasp_one] 6.500000e-09 3.515500e-12] \
        {cycle_ps latency_ps energy_fj one_cycle_ps spare_cycle_ps spare_energy_fj}
} -result {cycle_ps 1350.0000 latency_ps 166.6667 energy_fj 120.0000 one_cycle_ps 1350.0000 spare_cycle_ps 1500.0000 spare_energy_fj 110.0000}

test ring-9.7 {cycle the lesser, latency and energy the greater, here of the first ring} -body {
    rounded 1 [second_ring [case gasp_one] 5.600000e-09 3.957400e-12] \
        {cycle_ps latency_ps energy_fj one_cycle_ps spare_cycle_ps spare_energy_fj}
} -result {cycle_ps 1200.0000 latency_ps 150.0000 energy_fj 130.0000 one_cycle_ps 1350.0000 spare_cycle_ps 1200.0000 spare_energy_fj 130.0000}

test ring-9.8 {a log of signoff's one-token GasP run at ss gives every figure} -body {
    rounded 1 [fixture good_gasp_one] $gasp_figures
} -result {cycle_ps 2592.9287 energy_fj 111.8004 latency_ps 288.1032 fo4_ps 104.4905 ring3_ps 224.8901 verdict 1.0000 a_pulse_ps 424.1030 a_pulse_fo4 4.0588 g_pulse_ps 457.0820 g_pulse_fo4 4.3744}

test ring-9.9 {a log of signoff's four-token GasP run at ss gives its figures} -body {
    rounded 4 [fixture good_gasp_four] $gasp_figures
} -result {cycle_ps 695.2702 energy_fj 103.0027 latency_ps absent fo4_ps 104.4906 ring3_ps 224.8883 verdict 1.0000 a_pulse_ps absent a_pulse_fo4 absent g_pulse_ps absent g_pulse_fo4 absent}

# ----------------------------------------------------------------------------
# GasP rings: rings that stop and logs that can't be read
# ----------------------------------------------------------------------------

test ring-10.1 {a GasP ring that stops gives verdict 0 and keeps the references and pulses} -body {
    rounded 1 [failing [case gasp_one] one_time_last] $gasp_figures
} -result {cycle_ps absent energy_fj absent latency_ps absent fo4_ps 80.0000 ring3_ps 192.0000 verdict 0.0000 a_pulse_ps 240.0000 a_pulse_fo4 3.0000 g_pulse_ps 280.0000 g_pulse_fo4 3.5000}

test ring-10.2 {a G pulse that never ends leaves out the pulse figures alone} -body {
    rounded 1 [failing [case gasp_one] g_fall] {cycle_ps verdict a_pulse_ps g_pulse_ps}
} -result {cycle_ps 1350.0000 verdict 1.0000 a_pulse_ps absent g_pulse_ps absent}

test ring-10.3 {an A pulse that ends before it starts} -body {
    ring::figures 1 [variant [case gasp_one] a_rise 1.5e-09]
} -returnCodes error -result {the pulse of a ends before it starts}

test ring-10.4 {a G pulse that ends before it starts} -body {
    ring::figures 1 [variant [case gasp_one] g_fall 1.7e-09]
} -returnCodes error -result {the pulse of g ends before it starts}

test ring-10.5 {a one-token GasP log without its G measures} -body {
    ring::figures 1 [regsub -line {^g_rise.*\n} [case gasp_one] ""]
} -returnCodes error -result {the log holds no line for g_rise}

test ring-10.6 {a GasP log without the end of the three-inverter ring} -body {
    ring::figures 4 [regsub -line {^ring3_last.*\n} [case gasp_four] ""]
} -returnCodes error -result {the log holds no line for ring3_last}

test ring-10.7 {a GasP log without the start of the three-inverter ring} -body {
    ring::figures 1 [regsub -line {^ring3_first.*\n} [case gasp_one] ""]
} -returnCodes error -result {the log holds no line for ring3_first}

test ring-10.8 {a three-inverter ring whose measure failed} -body {
    ring::figures 4 [failing [case gasp_four] ring3_last]
} -returnCodes error -result {the measure ring3_last failed}

test ring-10.9 {a three-inverter ring of zero period} -body {
    ring::figures 4 [variant [case gasp_four] ring3_last 2.0e-10]
} -returnCodes error -result {the three-inverter ring ends its periods before it starts them}

test ring-10.10 {a three-inverter ring of negative period} -body {
    ring::figures 4 [variant [case gasp_four] ring3_last 1.0e-10]
} -returnCodes error -result {the three-inverter ring ends its periods before it starts them}

test ring-10.11 {a garbled three-inverter ring} -body {
    ring::figures 4 [variant [case gasp_four] ring3_first 2.0O0e-10]
} -returnCodes error -result {ring3_first holds '2.0O0e-10', not a finite number}

test ring-10.12 {a garbled GasP log} -body {
    ring::figures 4 [case gasp_garbled]
} -returnCodes error -result {four_time_last holds '8.7O0000e-09', not a finite number}

# ----------------------------------------------------------------------------
# GasP rings: just past each limit
# ----------------------------------------------------------------------------

test ring-10.13 {a four-token GasP cycle just over its limit} -body {
    past 4 [variant [case gasp_four] four_time_last 1.681e-08] ring_gasp_four cycle_ps max
} -result 0.500

test ring-10.14 {a GasP latency just over its limit} -body {
    past 1 [variant [case gasp_one] one_time_last 1.05725e-08] ring_gasp_one latency_ps max
} -result 0.500

test ring-10.15 {a one-token GasP energy just over its limit} -body {
    past 1 [variant [case gasp_one] one_charge_last 4.4362e-12] ring_gasp_one energy_fj max
} -result 0.100

test ring-10.16 {a two- and three-token GasP energy just over its limit} -body {
    set log [variant [case gasp_four] four_charge_last 2.57298e-11]
    list [past 2 [gasp_log two 2 $log] ring_gasp_two energy_fj max] \
        [past 3 [gasp_log three 3 $log] ring_gasp_three energy_fj max]
} -result {0.100 0.100}

test ring-10.17 {a four-token GasP energy just over its limit} -body {
    past 4 [variant [case gasp_four] four_charge_last 2.40798e-11] ring_gasp_four energy_fj max
} -result 0.100

test ring-10.18 {a GasP run's FO4 just under its limit} -body {
    past 1 [variant [case gasp_one] fo4_last 6.95e-09] ring_gasp_one fo4_ps min
} -result 0.500

test ring-10.19 {a GasP run's FO4 just over its limit} -body {
    past 1 [variant [case gasp_one] fo4_last 1.455e-08] ring_gasp_one fo4_ps max
} -result 0.500

test ring-10.20 {a GasP ring that stops falls short of its run's verdict limit} -body {
    set log [failing [case gasp_four] four_time_last]
    list [past 1 [failing [case gasp_one] one_time_last] ring_gasp_one verdict min] \
        [past 2 [gasp_log two 2 $log] ring_gasp_two verdict min] \
        [past 3 [gasp_log three 3 $log] ring_gasp_three verdict min] \
        [past 4 $log ring_gasp_four verdict min]
} -result {1.000 1.000 1.000 1.000}

# ----------------------------------------------------------------------------
# Rails of a channel
# ----------------------------------------------------------------------------

test ring-11.1 {a GasP log without its rails line is read as 1-of-2 and fails} -body {
    ring::figures 4 [regsub -line {^rails.*\n} [case gasp_four] ""]
} -returnCodes error -result {the log holds no line for four_ones}

test ring-11.2 {a GasP ring that announces tokens of value 1} -body {
    ring::figures 4 "[case gasp_four]four_ones = 0\n"
} -returnCodes error -result {ring four of a one-wire channel holds tokens of value 1}

test ring-11.3 {a 1-of-2 log that claims one rail a channel} -body {
    ring::figures 3 "rails = 1\n[case three]"
} -returnCodes error -result {ring three of a one-wire channel holds tokens of value 1}

test ring-11.4 {three rails a channel} -body {
    ring::figures 4 [variant [case gasp_four] rails 3]
} -returnCodes error -result {rails is 3, not 1 or 2}

test ring-11.5 {1.5 rails a channel} -body {
    ring::figures 4 [variant [case gasp_four] rails 1.5]
} -returnCodes error -result {rails is 1.5, not 1 or 2}

test ring-11.6 {a garbled rails line} -body {
    ring::figures 4 [variant [case gasp_four] rails 1x]
} -returnCodes error -result {rails holds '1x', not a finite number}

test ring-11.7 {a 1-of-2 log that names its two rails gives the same figures} -body {
    string equal [ring::figures 3 "rails = 2\n[case three]"] [ring::figures 3 [case three]]
} -result 1

test ring-11.8 {a 1-of-2 run that names its two rails still needs tokens of value 1} -body {
    ring::figures 3 "rails = 2\n[variant [case three] three_ones 0]"
} -returnCodes error -result {the run holds no token of value 1}

test ring-11.9 {a 1-of-2 run that names its two rails still needs tokens of value 0} -body {
    ring::figures 3 "rails = 2\n[variant [case three] three_ones 3]"
} -returnCodes error -result {the run holds no token of value 0}

test ring-11.10 {a 1-of-2 log needs no three-inverter ring} -body {
    rounded 3 "[case three]ring3_first = 2e-10\n" {cycle_ps ring3_ps}
} -result {cycle_ps 360.0000 ring3_ps absent}

# ----------------------------------------------------------------------------
# GasP decks
# ----------------------------------------------------------------------------

test ring-12.1 {the committed GasP decks are the generator's output} -body {
    set folder [exec mktemp -d]
    exec $tclsh $generator $folder
    set differ {}
    foreach word {one two three four} {
        set name ring_gasp_$word.sp
        if {[read_text [file join $folder $name]] ne [read_text [file join $root bench $name]]} {
            lappend differ $name
        }
    }
    file delete -force $folder
    set differ
} -result {}

# each GasP deck's announced tokens and rails against the wires its .ic
# holds low and high
proc gasp_placed {word} {
    set deck [read_text [file join $::root bench ring_gasp_$word.sp]]
    set deck [string map [list "\n+" ""] $deck]
    regexp -line {^echo rails = (\d+)$} $deck -> rails
    regexp -line {^echo (\w+)_tokens = (\d+)$} $deck -> ring tokens
    set low [llength [regexp -all -inline "v\\(${ring}_w\\d\\)=0" $deck]]
    set high [llength [regexp -all -inline "v\\(${ring}_w\\d\\)=\\{vdd\\}" $deck]]
    list $ring $rails $tokens $low $high
}

test ring-12.2 {each GasP deck's .ic holds low the wires of the tokens it announces} -body {
    concat [gasp_placed one] [gasp_placed two] [gasp_placed three] [gasp_placed four]
} -result {one 1 1 1 8 two 1 2 2 7 three 1 3 3 6 four 1 4 4 5}

test ring-12.3 {every G of every GasP ring drives the latch load} -body {
    set result {}
    foreach word {one two three four} {
        set deck [read_text [file join $root bench ring_gasp_$word.sp]]
        set stages [regexp -all -line "^X${word}_(\\d)\\s+\\S+\\s+\\S+\\s+${word}_g\\1\\s" $deck]
        set loads [regexp -all -line "^C${word}_g(\\d)\\s+${word}_g\\1\\s+0\\s+24\\.3f\$" $deck]
        lappend result $word $stages $loads
    }
    set result
} -result {one 9 9 two 9 9 three 9 9 four 9 9}

test ring-12.4 {the three-inverter ring of each GasP deck: each inverter drives the next and no other element} -body {
    set result {}
    foreach word {one two three four} {
        set deck [read_text [file join $root bench ring_gasp_$word.sp]]
        set pairs [regexp -all -inline -line {^Xring3_\d\s+(\S+)\s+(\S+)\s+vdd\s+0\s+sg13g2_inv_1$} $deck]
        set others 0
        foreach line [split [string range $deck 0 [string first \n.control $deck]] \n] {
            if {[regexp {^[A-Za-z]} $line] && ![regexp {^(Xring3_|Bring3|Cring3)} $line]
                    && [regexp {\mring3_\d\M} $line]} {
                incr others
            }
        }
        lappend result $word [lmap {line output input} $pairs {list $input $output}] $others
    }
    set result
} -result {one {{ring3_0 ring3_1} {ring3_1 ring3_2} {ring3_2 ring3_0}} 0 two {{ring3_0 ring3_1} {ring3_1 ring3_2} {ring3_2 ring3_0}} 0 three {{ring3_0 ring3_1} {ring3_1 ring3_2} {ring3_2 ring3_0}} 0 four {{ring3_0 ring3_1} {ring3_1 ring3_2} {ring3_2 ring3_0}} 0}

test ring-12.5 {each GasP bench's reader is given its deck's token count} -body {
    set config [read_text [file join $root signoff stlib.toml]]
    set result {}
    foreach {word tokens} {one 1 two 2 three 3 four 4} {
        lappend result $word [regexp "name = \"ring_gasp_$word\"\\s*\ndeck = \"bench/ring_gasp_$word.sp\"\\s*\npost = \"tclsh bench/ring.tcl $tokens " $config]
    }
    set result
} -result {one 1 two 1 three 1 four 1}

# ----------------------------------------------------------------------------
# GasP command line
# ----------------------------------------------------------------------------

test ring-13.1 {the script prints the figures of a GasP log} -body {
    lassign [script 4 [file join $cases gasp_four.out]] status output message
    list $status [split $output \n] $message
} -result {0 {{cycle_ps             = 360} {energy_fj            = 100} {fo4_ps               = 80} {ring3_ps             = 192} {verdict              = 1} {four_cycle_ps        = 360} {four_energy_fj       = 100}} {}}

test ring-13.2 {a garbled GasP log prints nothing and exits with 1} -body {
    script 4 [file join $cases gasp_garbled.out]
} -match glob -result {1 {} {ring.tcl: */gasp_garbled.out: four_time_last holds '8.7O0000e-09', not a finite number}}

test ring-13.3 {a missing GasP log} -body {
    script 4 [file join $cases gasp_absent.out]
} -match glob -result {1 {} {ring.tcl: */gasp_absent.out: couldn't open *}}

test ring-13.4 {a GasP log without its three-inverter ring prints nothing and exits with 1} -body {
    set path [exec mktemp]
    set channel [open $path w]
    puts $channel [regsub -line {^ring3_last.*\n} [case gasp_four] ""]
    close $channel
    set result [script 4 $path]
    file delete $path
    set result
} -match glob -result {1 {} {ring.tcl: *: the log holds no line for ring3_last}}

cleanupTests
