# ----------------------------------------------------------------------------
# protocol.tcl      protocol rows of a single-track bench from its outputs
# ----------------------------------------------------------------------------

namespace eval protocol {
    variable numbers {supply load transactions reset_release reset_window vtn vtp inv_lo_switch inv_hi_switch phases}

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

        # A decimal that overflows a double reads as Inf, so the value is
        # checked after conversion as well as by its form.
        foreach value $values {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]
                    || abs(double($value)) == Inf} {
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

# the columns of one ring's waveform file under the names of the stages
# alone, v(PREFIX.NODE) read as v(NODE); where strict, every column but the
# scale must carry the prefix
proc protocol::ring {waves prefix strict {scale time}} {
    set result [dict create]
    dict for {name values} $waves {
        set head "v($prefix."
        if {[string first $head $name] == 0 && [string index $name end] eq ")"} {
            set name "v([string range $name [string length $head] end]"
        } elseif {$strict && $name ne $scale} {
            error "the column $name is not of $prefix"
        }
        if {[dict exists $result $name]} {
            error "the waveform file holds $name twice"
        }
        dict set result $name $values
    }
    return $result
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

# the on intervals of a channel's drivers: the pull-ups of rails 0 and 1 as
# {on off value} sorted by their start, one on at the first sample starting
# at -Inf, and the pull-downs that start within the run as {on off}; returns
# {ups downs}
proc protocol::drives {times up0 up1 down supply vtn vtp} {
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
    list $ups $downs
}

# least margins in seconds of one channel over its first count transactions:
# release is the sender's pull-up off before the receiver's pull-down on,
# return the pull-down off before the sender's next pull-up on; returns
# {release return last}, where last is the time the last counted pull-down
# turns off
proc protocol::fight {times up0 up1 down supply vtn vtp count} {
    lassign [drives $times $up0 $up1 $down $supply $vtn $vtp] ups downs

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
# Hold and pulse widths
# ----------------------------------------------------------------------------

namespace eval protocol {
    # sender's and receiver's ends of rails 0 and 1 of each channel
    variable ends {
        l {v(ls0) v(lr0) v(ls1) v(lr1)}
        r {v(rs0) v(rr0) v(rs1) v(rr1)}
    }

    # the copy with aligned aggressors: driver gates as in channels, then the
    # sender's end, receiver's end and aggressor of rails 0 and 1
    variable aligned_channels {
        l {v(xpulse_left.s0) v(xpulse_left.s1) v(xpulse_dut.a)}
        r {v(xpulse_dut.s0) v(xpulse_dut.s1) v(xpulse_right.a)}
    }
    variable aligned_rails {
        l {v(pls0) v(plr0) v(agg_l0) v(pls1) v(plr1) v(agg_l1)}
        r {v(prs0) v(prr0) v(agg_r0) v(prs1) v(prr1) v(agg_r1)}
    }

    # a swing has finished, and an edge starts or ends, this fraction of the
    # supply from its rail; an aligned edge starts this close to its pulse end
    variable finish    0.10
    variable alignment 10e-12
}

# value of a vector at a time inside the run, interpolated between samples
proc protocol::level {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "[format %.6g $time] s lies outside the run"
    }
    set index [lsearch -bisect -real $times $time]
    set before [lindex $times $index]
    if {$before == $time} {
        return [lindex $values $index]
    }
    set after [lindex $times $index+1]
    set early [lindex $values $index]
    set late  [lindex $values $index+1]
    return [expr {$early + ($late - $early) * ($time - $before) / ($after - $before)}]
}

# least and greatest of a vector over a window, with its ends interpolated;
# a window that ends before it starts is its end alone
proc protocol::span {times values start stop} {
    if {$stop < $start} {
        set start $stop
    }
    set least Inf
    set most -Inf
    foreach time [list $start $stop] {
        set value [level $times $values $time]
        set least [expr {min($least, $value)}]
        set most [expr {max($most, $value)}]
    }
    lassign [extremes $times $values $start $stop] inner_least inner_most
    return [list [expr {min($least, $inner_least)}] [expr {max($most, $inner_most)}]]
}

# first time from start to stop when a vector crosses a level upward (above)
# or downward (below), interpolated, or {} when it does not
proc protocol::crossing {times values start stop level side} {
    foreach interval [intervals $times $values $level $side] {
        set time [lindex $interval 0]
        if {$time eq "" || $time < $start} continue
        if {$time > $stop} break
        return $time
    }
    return {}
}

# counted transactions of one channel, paired as in fight: each a dict of the
# value, the pull-up's on and off, the pull-down's on and off, and the next
# pull-up of the same rail ({} when the run holds none)
proc protocol::transactions {times up0 up1 down supply vtn vtp count} {
    lassign [drives $times $up0 $up1 $down $supply $vtn $vtp] ups downs

    set result {}
    foreach interval $downs {
        if {[llength $result] == $count} break
        lassign $interval down_on down_off
        if {$down_off eq ""} {
            error "the pull-down that starts at [format %.6g $down_on] s never turns off"
        }
        set before {}
        foreach up $ups {
            if {[lindex $up 0] < $down_on} {
                set before $up
            }
        }
        if {$before eq ""} {
            error "the pull-down that starts at [format %.6g $down_on] s has no pull-up before it"
        }
        lassign $before up_on up_off value
        if {$up_off eq ""} {
            error "the pull-up before [format %.6g $down_on] s never turns off"
        }
        if {$up_on == -Inf} continue
        set next {}
        foreach up $ups {
            if {[lindex $up 2] == $value && [lindex $up 0] > $up_on} {
                set next [lindex $up 0]
                break
            }
        }
        lappend result [dict create value $value up_on $up_on up_off $up_off \
            down_on $down_on down_off $down_off next_up $next]
    }
    if {[llength $result] < $count} {
        error "[llength $result] transactions, fewer than $count"
    }
    set values [lsort -unique [lmap transaction $result {dict get $transaction value}]]
    if {[llength $values] != 2} {
        error "the transactions carry values {$values} only"
    }
    return $result
}

# start of the first full edge of an aggressor whose first 10% of swing is
# passed at or after a time, found by extending its 10% to 90% segment to
# the whole swing; falling for below, rising for above, {} when none
proc protocol::edge {times values after side supply} {
    variable finish
    set near [expr {$finish * $supply}]
    set far [expr {(1 - $finish) * $supply}]
    if {$side eq "below"} {
        lassign [list $far $near] first_level second_level
    } else {
        lassign [list $near $far] first_level second_level
    }
    set first [crossing $times $values $after Inf $first_level $side]
    if {$first eq ""} {
        return {}
    }
    set second [crossing $times $values $first Inf $second_level $side]
    if {$second eq ""} {
        return {}
    }
    return [expr {$first - ($second - $first) * $finish / (1 - 2 * $finish)}]
}

# distance from a pulse end to the start of its aligned edge, an error when
# the edge is missing or starts further away than the alignment allows
proc protocol::aligned {times values name pulse end side supply} {
    variable alignment
    set motion [expr {$side eq "below" ? "fall" : "rise"}]
    set start [edge $times $values [expr {$end - $alignment}] $side $supply]
    if {$start eq ""} {
        error "$name does not $motion after the $pulse pulse that ends at [format %.6g $end] s"
    }
    set lag [expr {$start - $end}]
    if {abs($lag) > $alignment} {
        set word [expr {$lag > 0 ? "late" : "early"}]
        error "$name starts to $motion [format %.3g [expr {abs($lag) * 1e12}]] ps $word for the $pulse pulse that ends at [format %.6g $end] s, more than [format %.3g [expr {$alignment * 1e12}]] ps"
    }
    return [expr {abs($lag)}]
}

# figures of the hold and pulse-width rows of one ring with the free-running
# aggressor, as name value pairs in print order; times in seconds are
# printed in picoseconds and margins as fractions of the supply
proc protocol::timing {waves supply vtn vtp low_switch high_switch count} {
    variable channels
    variable ends
    variable margin
    variable finish
    set high_limit [expr {$high_switch + $margin * $supply}]
    set low_limit [expr {$low_switch - $margin * $supply}]

    # main copy, free-running aggressor
    set times [vector $waves time]
    set hold Inf
    set active_up Inf
    set active_down Inf
    set inactive_up Inf
    set inactive_down Inf
    set inactive_noise Inf
    foreach {channel nodes} $channels {
        if {[catch {
            lassign $nodes up0 up1 down
            set counted [transactions $times [vector $waves $up0] [vector $waves $up1] \
                [vector $waves $down] $supply $vtn $vtp $count]
            foreach transaction $counted {
                foreach key {value up_on up_off down_on down_off next_up} {
                    set $key [dict get $transaction $key]
                }
                lassign [lrange [dict get $ends $channel] [expr {2 * $value}] [expr {2 * $value + 1}]] \
                    sender_name receiver_name
                set sender [vector $waves $sender_name]
                set receiver [vector $waves $receiver_name]
                set next [expr {$next_up eq "" ? [lindex $times end] : $next_up}]

                # The far ends are searched to the end of the run, so a swing
                # that a later pulse finishes counts from that later crossing,
                # and one never finished counts from the end of the run.
                set end [lindex $times end]
                set risen [crossing $times $receiver $up_on $end [expr {(1 - $finish) * $supply}] above]
                if {$risen eq ""} { set risen $end }
                set fallen [crossing $times $sender $down_on $end [expr {$finish * $supply}] below]
                if {$fallen eq ""} { set fallen $end }

                set active_up [expr {min($active_up, $up_off - $risen)}]
                set active_down [expr {min($active_down, $down_off - $fallen)}]
                set inactive_down [expr {min($inactive_down, $down_on - $risen)}]
                set inactive_up [expr {min($inactive_up, $next - $fallen)}]

                lassign [span $times $receiver $up_off $down_on] least
                set hold [expr {min($hold, ($least - $high_limit) / $supply)}]

                foreach rail [list $sender $receiver] {
                    lassign [span $times $rail $risen $down_on] least
                    set inactive_noise [expr {min($inactive_noise, ($least - $high_limit) / $supply)}]
                    lassign [span $times $rail $fallen $next] least most
                    set inactive_noise [expr {min($inactive_noise, ($low_limit - $most) / $supply)}]
                }
            }
        } message]} {
            error "channel [string toupper $channel]: $message"
        }
    }

    set active [expr {min($active_up, $active_down)}]
    set inactive [expr {min($inactive_up, $inactive_down)}]
    return [list hold_margin $hold \
        pw_active_ps [expr {$active * 1e12}] \
        pw_active_up_ps [expr {$active_up * 1e12}] \
        pw_active_down_ps [expr {$active_down * 1e12}] \
        pw_inactive_ps [expr {$inactive * 1e12}] \
        pw_inactive_up_ps [expr {$inactive_up * 1e12}] \
        pw_inactive_down_ps [expr {$inactive_down * 1e12}] \
        pw_inactive_noise $inactive_noise]
}

# figures of pulse width active's noise on the copy with one aligned
# aggressor a rail, {pw_active_noise aligned_skew_ps}
proc protocol::aligned_timing {aligned supply vtn vtp low_switch high_switch count} {
    variable aligned_channels
    variable aligned_rails
    variable margin
    set high_limit [expr {$high_switch + $margin * $supply}]
    set low_limit [expr {$low_switch - $margin * $supply}]

    set times [vector $aligned time]
    set active_noise Inf
    set skew 0.0
    foreach {channel nodes} $aligned_channels {
        if {[catch {
            lassign $nodes up0 up1 down
            set counted [transactions $times [vector $aligned $up0] [vector $aligned $up1] \
                [vector $aligned $down] $supply $vtn $vtp $count]
            foreach transaction $counted {
                foreach key {value up_off down_on down_off next_up} {
                    set $key [dict get $transaction $key]
                }
                lassign [lrange [dict get $aligned_rails $channel] [expr {3 * $value}] [expr {3 * $value + 2}]] \
                    sender_name receiver_name aggressor_name
                set sender [vector $aligned $sender_name]
                set receiver [vector $aligned $receiver_name]
                set aggressor [vector $aligned $aggressor_name]
                set next [expr {$next_up eq "" ? [lindex $times end] : $next_up}]

                # A capture that ends before its pull-up leaves the aggressor
                # high, so that pulse end has no edge.
                set lag [aligned $times $aggressor $aggressor_name pull-up $up_off below $supply]
                set skew [expr {max($skew, $lag)}]
                if {$down_off > $up_off} {
                    set lag [aligned $times $aggressor $aggressor_name pull-down $down_off above $supply]
                    set skew [expr {max($skew, $lag)}]
                }

                lassign [span $times $receiver $up_off $down_on] least
                set active_noise [expr {min($active_noise, ($least - $high_limit) / $supply)}]
                lassign [span $times $sender $down_off $next] least most
                set active_noise [expr {min($active_noise, ($low_limit - $most) / $supply)}]
            }
        } message]} {
            error "aligned copy, channel [string toupper $channel]: $message"
        }
    }

    return [list pw_active_noise $active_noise aligned_skew_ps [expr {$skew * 1e12}]]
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

# indices of the samples in the window of the given length after the reset
# release, and of the quiet samples among them, as {inside quiet}
proc protocol::reset_samples {waves release window} {
    set times [vector $waves time]
    set quiet [quiet [vector $waves v(agg)]]
    set stop [expr {$release + $window}]
    if {$release < [lindex $times 0]} {
        error "the reset release at [format %.6g $release] s comes before the run starts at [format %.6g [lindex $times 0]] s"
    }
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
    if {![llength $inside]} {
        error "no sample lies in the reset window from [format %.6g $release] s to [format %.6g $stop] s"
    }

    # A window without a quiet sample would leave the band unjudged.
    set quiet_inside [lmap index $quiet {
        if {$index ni $inside} continue
        set index
    }]
    if {![llength $quiet_inside]} {
        error "no quiet sample lies in the reset window from [format %.6g $release] s to [format %.6g $stop] s"
    }
    return [list $inside $quiet_inside]
}

# least margin of a vector at the given sample indices, as a fraction of the
# supply: above or below a level, or within the band of it (near)
proc protocol::least_margin {values indices supply level side} {
    variable band
    set least Inf
    foreach index $indices {
        set value [lindex $values $index]
        switch -- $side {
            above { set here [expr {($value - $level) / $supply}] }
            below { set here [expr {($level - $value) / $supply}] }
            near  { set here [expr {$band - abs($value - $level) / $supply}] }
            default { error "unknown side $side" }
        }
        set least [expr {min($least, $here)}]
    }
    return $least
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
    lassign [reset_samples $waves $release $window] inside quiet

    set rails Inf
    foreach name $reset_rails {
        set values [vector $waves $name]
        set rails [expr {min($rails,
            [least_margin $values $inside $supply [expr {$switch - $margin * $supply}] below],
            [least_margin $values $quiet $supply 0 near])}]
    }
    set states Inf
    foreach name $reset_states {
        set states [expr {min($states,
            [least_margin [vector $waves $name] $inside $supply [expr {(1 - $band) * $supply}] above])}]
    }
    foreach name $reset_active {
        set states [expr {min($states, [least_margin [vector $waves $name] $inside $supply 0 near])}]
    }
    return [list $rails $states]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# figures of the no-fight, swing, hold and pulse-width rows of one ring, as
# name value pairs in print order
proc protocol::ring_figures {waves supply vtn vtp low_switch high_switch count} {
    variable channels
    variable rails
    set times [vector $waves time]

    set least Inf
    set each {}
    set lasts [dict create]
    foreach {channel nodes} $channels {
        lassign $nodes up0 up1 down
        if {[catch {
            fight $times [vector $waves $up0] [vector $waves $up1] [vector $waves $down] \
                $supply $vtn $vtp $count
        } result]} {
            error "channel [string toupper $channel]: $result"
        }
        lassign $result release return last
        set least [expr {min($least, $release, $return)}]
        lappend each ${channel}_release_ps [expr {$release * 1e12}] ${channel}_return_ps [expr {$return * 1e12}]
        dict set lasts $channel $last
    }
    set figures [list fight_ps [expr {$least * 1e12}] {*}$each]

    set band_least Inf
    set noise_least Inf
    foreach {channel nodes} $rails {
        set down [vector $waves [lindex [dict get $channels $channel] 2]]
        foreach {rail up} $nodes {
            if {[catch {
                swing $times [vector $waves $rail] [vector $waves $up] $down \
                    $supply $vtn $vtp $low_switch $high_switch [dict get $lasts $channel]
            } result]} {
                error "$rail: $result"
            }
            lassign $result band noise
            set band_least [expr {min($band_least, $band)}]
            set noise_least [expr {min($noise_least, $noise)}]
        }
    }
    lappend figures swing_margin [expr {min($band_least, $noise_least)}] swing_band $band_least swing_noise $noise_least
    lappend figures {*}[timing $waves $supply $vtn $vtp $low_switch $high_switch $count]
    return $figures
}

namespace eval protocol {
    # figures whose ring of least value is printed as NAME_ring
    variable located {fight_ps swing_margin hold_margin pw_active_ps pw_inactive_ps pw_inactive_noise}
}

# the least of each figure over the rings, the figure lists given in ring
# order, with the index of the ring that gave it for the located figures;
# the first ring wins a tie
proc protocol::least_over {each} {
    variable located
    set names [dict keys [lindex $each 0]]
    set result {}
    foreach name $names {
        set least Inf
        set at {}
        set index 0
        foreach figures $each {
            if {![dict exists $figures $name]} {
                error "ring $index gives no $name"
            }
            set value [dict get $figures $name]
            if {$at eq "" || $value < $least} {
                set least $value
                set at $index
            }
            incr index
        }
        lappend result $name $least
        if {$name in $located} {
            lappend result [string map {_ps "" _margin ""} $name]_ring $at
        }
    }
    return $result
}

# the figures of a log, the first ring's waveform file (which holds the
# reset copy too), the aligned copy's waveform file and those of the further
# rings, as name value pairs in print order; the rows read the least over
# the rings, whose count the log gives
proc protocol::figures {log text aligned_text args} {
    variable numbers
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
    benchlog::ring_count $phases [expr {[llength $args] + 1}] waveform
    set waves [waves $text]
    set first [ring $waves xphase0 0]

    set figures [list vtn_v $vtn vtp_v $vtp inv_lo_v $inv_lo_switch inv_hi_v $inv_hi_switch]
    lassign [reset $waves $supply $inv_lo_switch $reset_release $reset_window] reset_rails reset_states
    lappend figures reset_margin [expr {min($reset_rails, $reset_states)}] reset_rails $reset_rails reset_states $reset_states

    set count [expr {int($transactions)}]
    set each [list [ring_figures $first $supply $vtn $vtp $inv_lo_switch $inv_hi_switch $count]]
    set index 0
    foreach phase_text $args {
        incr index
        if {[catch {
            set rung [ring [waves $phase_text] xphase$index 1]
            ring_figures $rung $supply $vtn $vtp $inv_lo_switch $inv_hi_switch $count
        } result]} {
            error "ring $index: $result"
        }
        lappend each $result
    }
    set least [least_over $each]

    if {[catch {waves $aligned_text} aligned]} {
        error "aligned copy: $aligned"
    }
    lappend figures {*}$least \
        {*}[aligned_timing $aligned $supply $vtn $vtp $inv_lo_switch $inv_hi_switch $count] \
        rings [llength $each]
    return $figures
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc protocol::main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh bench/protocol.tcl RUN_LOG WAVES ALIGNED"
        return 2
    }
    lassign $arguments log_path waves_path
    benchlog::report protocol.tcl [list {*}$arguments {*}[benchlog::rings $log_path $waves_path]] \
        protocol::figures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [protocol::main $::argv]
}
