# ----------------------------------------------------------------------------
# waveform.tcl      text waveform of one ring's channel 0
# ----------------------------------------------------------------------------

# waveform reader of the protocol rows
source [file join [file dirname [file normalize [info script]]] protocol.tcl]

namespace eval waveform {
    # characters a printed row
    variable width 100
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# the printed rows of channel 0 of a ring in a channels file, one character a
# step from start to stop or the end of the run: 0 or 1 for the one rail above
# half the highest rail voltage, . for neither, X for both; for a ring of
# one-wire channels (wire 0 in a wires file), 1 for the wire above half its
# highest voltage and 0 below
proc waveform::rows {text ring step_ps start_ns stop_ns} {
    variable width
    foreach {name value} [list step $step_ps start $start_ns stop $stop_ns] {
        if {[catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "the $name is '$value', not a finite number"
        }
    }
    if {$step_ps <= 0} {
        error "the step is $step_ps ps, not above zero"
    }

    # columns
    set waves [protocol::waves $text]
    set times [protocol::vector $waves time]
    if {[dict exists $waves v(${ring}_w0)]} {
        set rails [list [dict get $waves v(${ring}_w0)]]
        set codes {0 1}
    } else {
        set rails {}
        foreach index {0 1} {
            set name v(${ring}_c0_$index)
            if {![dict exists $waves $name]} {
                error "the file holds no channel 0 of ring $ring"
            }
            lappend rails [dict get $waves $name]
        }
        set codes {. 1 0 X}
    }
    set half [expr {max(0.0, [tcl::mathfunc::max {*}[concat {*}$rails]]) / 2}]

    # window
    set first [lindex $times 0]
    set last  [lindex $times end]
    set step  [expr {$step_ps * 1e-12}]
    set start [expr {$start_ns * 1e-9}]
    set stop  [expr {min($stop_ns * 1e-9, $last)}]
    if {$start < $first || $start > $last} {
        error "the window starts at [format %.6g $start_ns] ns, outside the run from [format %.6g [expr {$first * 1e9}]] ns to [format %.6g [expr {$last * 1e9}]] ns"
    }
    if {$stop < $start} {
        error "the window ends at [format %.6g $stop_ns] ns, before it starts at [format %.6g $start_ns] ns"
    }

    # Each time is taken from its step's index, because a sum of steps
    # drifts and would drop a step that lands on the stop time.
    set count [expr {int(floor(($stop - $start) / $step + 1e-9)) + 1}]
    set final [expr {[llength $times] - 2}]
    set sample 0
    set rows {}
    set text ""
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {min($start + $index * $step, $stop)}]
        while {$sample < $final && [lindex $times $sample+1] < $time} {
            incr sample
        }
        set before [lindex $times $sample]
        set share [expr {($time - $before) / ([lindex $times $sample+1] - $before)}]
        set code 0
        foreach rail $rails {
            set early [lindex $rail $sample]
            set code [expr {2 * $code + ($early + $share * ([lindex $rail $sample+1] - $early) > $half)}]
        }
        append text [lindex $codes $code]

        if {[string length $text] == $width || $index == $count - 1} {
            set row_start [expr {$start + ($index + 1 - [string length $text]) * $step}]
            lappend rows [format "%9.3f ns  %s" [expr {$row_start * 1e9}] $text]
            set text ""
        }
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc waveform::main {arguments} {
    if {[llength $arguments] < 2 || [llength $arguments] > 5} {
        puts stderr "usage: tclsh bench/waveform.tcl CHANNELS RING \[STEP_PS \[START_NS \[STOP_NS\]\]\]"
        puts stderr "CHANNELS is the file that a ring deck of bench/ring_decks.tcl writes into its run folder."
        return 2
    }
    set defaults {10 0 1e9}
    lassign [concat $arguments [lrange $defaults [llength $arguments]-2 end]] path ring step start stop
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        rows $text $ring $step $start $stop
    } rows]} {
        puts stderr "waveform.tcl: $path: $rows"
        return 1
    }
    puts [join $rows \n]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [waveform::main $::argv]
}
