# ----------------------------------------------------------------------------
# protocol.tcl      protocol rows of a single-track bench from its outputs
# ----------------------------------------------------------------------------

namespace eval protocol {
    variable numbers {supply load transactions reset_release reset_window vtn vtp inv_lo_switch inv_hi_switch}

    # channels of the stage under test: pull-up gates of rails 0 and 1 at the
    # sender, pull-down gate at the receiver
    variable channels {
        l {v(xleft.s0) v(xleft.s1) v(xdut.a)}
        r {v(xdut.s0) v(xdut.s1) v(xright.a)}
    }

    # rail nodes at both ends of each channel, with the pull-up gate of each
    variable rails {
        l {v(ls0) v(xleft.s0) v(lr0) v(xleft.s0) v(ls1) v(xleft.s1) v(lr1) v(xleft.s1)}
        r {v(rs0) v(xdut.s0) v(rr0) v(xdut.s0) v(rs1) v(xdut.s1) v(rr1) v(xdut.s1)}
    }

    # rails and state nodes of the stage under test in the reset copy
    variable reset_rails  {v(rls0) v(rls1) v(rlr0) v(rlr1) v(rrs0) v(rrs1) v(rrr0) v(rrr1)}
    variable reset_states {v(xreset_dut.s0) v(xreset_dut.s1)}
    variable reset_active {v(xreset_dut.a)}

    # bands as fractions of the supply
    variable band   0.05
    variable margin 0.20
}

# ----------------------------------------------------------------------------
# Log reader
# ----------------------------------------------------------------------------

# log reader shared by the bench scripts
source [file join [file dirname [file normalize [info script]]] log.tcl]
namespace eval protocol { namespace import ::benchlog::lines ::benchlog::number }

# ----------------------------------------------------------------------------
# Waveform reader
# ----------------------------------------------------------------------------

# the columns of an ngspice wrdata file written with one scale (time, or
# v-sweep for a DC sweep) and vector names; returns a dict name -> list of
# samples, the scale included
proc protocol::waves {text {scale time}} {
    set rows [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    if {![llength $rows]} {
        error "the waveform file is empty"
    }
    set names [regexp -all -inline {\S+} [lindex $rows 0]]
    if {[lindex $names 0] ne $scale} {
        error "the waveform file does not start with a $scale column"
    }
    set columns [llength $names]
    set samples [lmap name $names {list}]
    set number 1
    set previous -Inf
    foreach row [lrange $rows 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $row]
        if {[llength $values] != $columns} {
            error "line $number of the waveform file holds [llength $values] values, not $columns"
        }
        foreach value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "line $number of the waveform file holds '$value', not a finite number"
            }
        }
        set time [lindex $values 0]
        if {$time <= $previous} {
            error "$scale goes back at line $number of the waveform file"
        }
        set previous $time
        set index 0
        foreach value $values {
            lset samples $index end+1 [expr {double($value)}]
            incr index
        }
    }
    if {$number < 3} {
        error "the waveform file holds fewer than two samples"
    }
    set result [dict create]
    foreach name $names column $samples {
        dict set result $name $column
    }
    return $result
}

# samples of one vector, an error when the file lacks it
proc protocol::vector {waves name} {
    if {![dict exists $waves $name]} {
        error "the waveform file holds no $name"
    }
    dict get $waves $name
}

# ----------------------------------------------------------------------------
# Intervals
# ----------------------------------------------------------------------------

# the intervals in which a vector lies above (or below) a level, with crossing
# times interpolated; an interval on at the first sample starts at {} and one
# still on at the last ends at {}
proc protocol::intervals {times values level side} {
    set result {}
    set start {}
    set on 0
    set previous_time {}
    set previous_value {}
    foreach time $times value $values {
        set now [expr {$side eq "above" ? $value > $level : $value < $level}]
        if {$previous_time eq ""} {
            if {$now} {
                set on 1
            }
        } elseif {$now != $on} {
            set crossing [expr {$previous_time + ($time - $previous_time)
                * ($level - $previous_value) / ($value - $previous_value)}]
            if {$now} {
                set start $crossing
            } else {
                lappend result [list $start $crossing]
            }
            set on $now
        }
        set previous_time $time
        set previous_value $value
    }
    if {$on} {
        lappend result [list $start {}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# No fight
# ----------------------------------------------------------------------------

# least margins in seconds of one channel over its first count transactions:
# release is the sender's pull-up off before the receiver's pull-down on,
# return the pull-down off before the sender's next pull-up on; returns
# {release return}
proc protocol::fight {times up0 up1 down supply vtn vtp count} {
    set ups {}
    foreach value {0 1} gate [list $up0 $up1] {
        foreach interval [intervals $times $gate [expr {$supply - $vtp}] below] {
            lappend ups [list {*}$interval $value]
        }
    }
    set ups [lsort -real -index 0 [lmap up $ups {
        if {[lindex $up 0] eq ""} { lset up 0 -Inf }
        set up
    }]]
    set downs [lsearch -all -inline -not -index 0 -exact [intervals $times $down $vtn above] {}]

    set release Inf
    set return Inf
    set values {}
    set counted 0
    foreach interval $downs {
        if {$counted == $count} break
        lassign $interval start stop
        if {$stop eq ""} {
            error "the pull-down that starts at [format %.6g $start] s never turns off"
        }
        set before {}
        set after {}
        foreach up $ups {
            if {[lindex $up 0] < $start} {
                set before $up
            } elseif {$after eq ""} {
                set after $up
            }
        }
        if {$before eq ""} {
            error "the pull-down that starts at [format %.6g $start] s has no pull-up before it"
        }
        if {$after eq ""} {
            error "the pull-down that starts at [format %.6g $start] s has no pull-up after it"
        }
        if {[lindex $before 1] eq ""} {
            error "the pull-up before [format %.6g $start] s never turns off"
        }

        # A pull-up already on at the first sample was set by the initial
        # conditions, not by a hand-over, so its transaction is not counted.
        if {[lindex $before 0] == -Inf} continue
        incr counted
        lappend values [lindex $before 2]
        set release [expr {min($release, $start - [lindex $before 1])}]
        set return [expr {min($return, [lindex $after 0] - $stop)}]
    }
    if {$counted < $count} {
        error "$counted transactions, fewer than $count"
    }
    if {[llength [lsort -unique $values]] != 2} {
        error "the transactions carry values {[lsort -unique $values]} only"
    }
    return [list $release $return $stop]
}

# ----------------------------------------------------------------------------
# Swing
# ----------------------------------------------------------------------------

# first time at or after start when a vector reaches a level from below (or
# above), or {} when it never does before stop
proc protocol::reaches {times values start stop level side} {
    foreach time $times value $values {
        if {$time < $start} continue
        if {$time > $stop} break
        if {$side eq "above" ? $value >= $level : $value <= $level} {
            return $time
        }
    }
    return {}
}

# least and greatest of a vector from start to stop
proc protocol::extremes {times values start stop} {
    set least Inf
    set most -Inf
    foreach time $times value $values {
        if {$time < $start} continue
        if {$time > $stop} break
        set least [expr {min($least, $value)}]
        set most [expr {max($most, $value)}]
    }
    return [list $least $most]
}

# least margins of one rail node as fractions of the supply, {band noise},
# over each high phase that starts by the end of the last counted pull-down
# and the low phase after it, up to the next rise or the end of the run:
# each phase reaches within the band of its rail, and once there the rail
# keeps the noise margin of INV_HI (high) or INV_LO (low) until the other
# side's driver turns on
proc protocol::swing {times rail up down supply vtn vtp low_switch high_switch last} {
    variable band
    variable margin
    set all [lsearch -all -inline -not -index 0 -exact [intervals $times $rail [expr {$supply / 2}] above] {}]
    set all [lsearch -all -inline -not -index 1 -exact $all {}]
    set highs {}
    set lows {}
    foreach high $all next [lrange $all 1 end] {
        if {[lindex $high 0] > $last} break
        lappend highs $high
        lappend lows [list [lindex $high 1] [expr {$next eq "" ? [lindex $times end] : [lindex $next 0]}]]
    }
    if {![llength $highs]} {
        error "the rail holds no high phase"
    }
    set ups [lmap interval [intervals $times $up [expr {$supply - $vtp}] below] {lindex $interval 0}]
    set downs [lmap interval [intervals $times $down $vtn above] {lindex $interval 0}]

    set band_least Inf
    set noise_least Inf
    foreach {phases side level switch limit starts} [list \
            $highs above [expr {(1 - $band) * $supply}] $high_switch [expr {$high_switch + $margin * $supply}] $downs \
            $lows below [expr {$band * $supply}] $low_switch [expr {$low_switch - $margin * $supply}] $ups] {
        foreach phase $phases {
            lassign $phase start stop
            lassign [extremes $times $rail $start $stop] least most
            if {$side eq "above"} {
                set band_least [expr {min($band_least, $most / $supply - (1 - $band))}]
            } else {
                set band_least [expr {min($band_least, $band - $least / $supply)}]
            }
            set held [reaches $times $rail $start $stop $level $side]
            if {$held eq ""} continue
            set release $stop
            foreach time $starts {
                if {$time > $held} {
                    set release [expr {min($release, $time)}]
                    break
                }
            }
            lassign [extremes $times $rail $held $release] least most
            if {$side eq "above"} {
                set noise_least [expr {min($noise_least, ($least - $limit) / $supply)}]
            } else {
                set noise_least [expr {min($noise_least, ($limit - $most) / $supply)}]
            }
        }
    }
    return [list $band_least $noise_least]
}

# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

# the samples just before each aggressor edge starts, and the last sample
proc protocol::quiet {aggressor} {
    set result {}
    set last [expr {[llength $aggressor] - 1}]
    for {set index 1} {$index < $last} {incr index} {
        set before [lindex $aggressor $index-1]
        set here   [lindex $aggressor $index]
        set after  [lindex $aggressor $index+1]
        if {abs($here - $before) < 1e-6 && abs($after - $here) >= 1e-6} {
            lappend result $index
        }
    }
    lappend result $last
    return $result
}

# least margins of the reset row as fractions of the supply, {rails states}, over the window
# after the release: state nodes idle and rails within the band of empty at
# every sample, or for a rail only at quiet samples and within the noise
# margin of INV_LO's switching point elsewhere
proc protocol::reset {waves supply switch release window} {
    variable reset_rails
    variable reset_states
    variable reset_active
    variable band
    variable margin
    set times [vector $waves time]
    set quiet [quiet [vector $waves v(agg)]]
    set stop [expr {$release + $window}]
    if {[lindex $times end] < $stop * (1 - 1e-9)} {
        error "the run ends at [format %.6g [lindex $times end]] s, before the reset window ends at [format %.6g $stop] s"
    }
    set inside {}
    set index 0
    foreach time $times {
        if {$time >= $release && $time <= $stop * (1 + 1e-9)} {
            lappend inside $index
        }
        incr index
    }
    set quiet_inside [lmap index $quiet {
        if {$index ni $inside} continue
        set index
    }]

    set rails Inf
    foreach name $reset_rails {
        set values [vector $waves $name]
        foreach index $inside {
            set value [lindex $values $index]
            set rails [expr {min($rails, ($switch - $margin * $supply - $value) / $supply)}]
        }
        foreach index $quiet_inside {
            set rails [expr {min($rails, $band - abs([lindex $values $index]) / $supply)}]
        }
    }
    set states Inf
    foreach name $reset_states {
        set values [vector $waves $name]
        foreach index $inside {
            set states [expr {min($states, [lindex $values $index] / $supply - (1 - $band))}]
        }
    }
    foreach name $reset_active {
        set values [vector $waves $name]
        foreach index $inside {
            set states [expr {min($states, $band - abs([lindex $values $index]) / $supply)}]
        }
    }
    return [list $rails $states]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# the figures of a log and its waveform file, as name value pairs in print
# order
proc protocol::figures {log text} {
    variable numbers
    variable channels
    variable rails
    set found [lines $log]
    foreach name $numbers {
        set $name [number $found $name]
    }
    foreach name {supply transactions reset_window vtn vtp inv_lo_switch inv_hi_switch} {
        if {[set $name] <= 0} {
            error "$name is [set $name], not above zero"
        }
    }
    if {$transactions != round($transactions)} {
        error "transactions is $transactions, not a whole number"
    }
    set waves [waves $text]
    set times [vector $waves time]

    set figures [list vtn_v $vtn vtp_v $vtp inv_lo_v $inv_lo_switch inv_hi_v $inv_hi_switch]
    lassign [reset $waves $supply $inv_lo_switch $reset_release $reset_window] reset_rails reset_states
    lappend figures reset_margin [expr {min($reset_rails, $reset_states)}] reset_rails $reset_rails reset_states $reset_states

    set least Inf
    set each {}
    set lasts [dict create]
    foreach {channel nodes} $channels {
        lassign $nodes up0 up1 down
        if {[catch {
            fight $times [vector $waves $up0] [vector $waves $up1] [vector $waves $down] \
                $supply $vtn $vtp [expr {int($transactions)}]
        } result]} {
            error "channel [string toupper $channel]: $result"
        }
        lassign $result release return last
        set least [expr {min($least, $release, $return)}]
        lappend each ${channel}_release_ps [expr {$release * 1e12}] ${channel}_return_ps [expr {$return * 1e12}]
        dict set lasts $channel $last
    }
    lappend figures fight_ps [expr {$least * 1e12}] {*}$each

    set band_least Inf
    set noise_least Inf
    foreach {channel nodes} $rails {
        set down [vector $waves [lindex [dict get $channels $channel] 2]]
        foreach {rail up} $nodes {
            if {[catch {
                swing $times [vector $waves $rail] [vector $waves $up] $down \
                    $supply $vtn $vtp $inv_lo_switch $inv_hi_switch [dict get $lasts $channel]
            } result]} {
                error "$rail: $result"
            }
            lassign $result band noise
            set band_least [expr {min($band_least, $band)}]
            set noise_least [expr {min($noise_least, $noise)}]
        }
    }
    lappend figures swing_margin [expr {min($band_least, $noise_least)}] swing_band $band_least swing_noise $noise_least
    return $figures
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc protocol::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh bench/protocol.tcl RUN_LOG WAVES"
        return 2
    }
    lassign $arguments log_path wave_path
    if {[catch {
        set texts {}
        foreach path [list $log_path $wave_path] {
            set channel [open $path r]
            lappend texts [read $channel]
            close $channel
        }
        set figures [figures {*}$texts]
    } message]} {
        puts stderr "protocol.tcl: $log_path: $message"
        return 1
    }
    foreach {name value} $figures {
        puts [format "%-20s = %.6g" $name $value]
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [protocol::main $::argv]
}
