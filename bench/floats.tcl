# ----------------------------------------------------------------------------
# floats.tcl      never-floats row of the protocol bench
# ----------------------------------------------------------------------------

# waveform reader of the protocol rows and the size table reader
source [file join [file dirname [file normalize [info script]]] protocol.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tech sizes.tcl]

namespace eval floats {
    variable numbers {supply vtp table_long phases}
    variable sizes   {wp_drive wn_hold l_hold wn_drive wp_hold wn_rst}
    variable columns {n_short n_long p_short p_long n_short_off n_long_off p_short_off p_long_off}

    # rails of the stage under test: sender stage, receiver stage, rail index
    variable rails {
        l0 {xleft xdut   0}
        l1 {xleft xdut   1}
        r0 {xdut  xright 0}
        r1 {xdut  xright 1}
    }

    # a held rail may drift by this fraction of the supply under leakage
    variable band 0.05

    namespace import ::benchlog::lines ::benchlog::number
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# the tables of a DC sweep file as a dict column -> samples, gate included;
# the sweep must run from 0 V to the supply and no value may be negative
proc floats::tables {text supply} {
    variable columns
    set tables [protocol::waves $text v-sweep]
    set gates [protocol::vector $tables v-sweep]
    set first [lindex $gates 0]
    set last [lindex $gates end]
    if {abs($first) > 1e-6 || $last < $supply - 1e-6} {
        error "the gate sweep runs from [format %.6g $first] V to [format %.6g $last] V, not from 0 V to the supply of [format %.6g $supply] V"
    }
    foreach name $columns {
        foreach gate $gates value [protocol::vector $tables $name] {
            if {$value < 0} {
                error "$name is [format %.6g $value] at a gate of [format %.6g $gate] V, below zero"
            }
        }
    }
    return $tables
}

# a column of a table at a gate voltage, interpolated; a gate outside the
# sweep takes the end value
proc floats::lookup {gates values gate} {
    set low 0
    set high [expr {[llength $gates] - 1}]
    if {$gate <= [lindex $gates $low]} {
        return [lindex $values $low]
    }
    if {$gate >= [lindex $gates $high]} {
        return [lindex $values $high]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $gates $middle] <= $gate} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set gate_low [lindex $gates $low]
    set value_low [lindex $values $low]
    expr {$value_low + ([lindex $values $high] - $value_low)
        * ($gate - $gate_low) / ([lindex $gates $high] - $gate_low)}
}

# conductance of two devices in series
proc floats::series {first second} {
    if {$first + $second <= 0} {
        return 0.0
    }
    expr {$first * $second / ($first + $second)}
}

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# the sizes of the rail devices from the cell's size table
proc floats::sizes {path} {
    variable sizes
    set table [sizes::load $path]
    foreach name $sizes {
        if {![dict exists $table $name]} {
            error "size table $path has no value for $name"
        }
    }
    dict filter $table script {name value} {expr {$name in $sizes}}
}

# ----------------------------------------------------------------------------
# Conductance of a rail
# ----------------------------------------------------------------------------

# conductance in S of one rail to the supplies at every sample, from the
# gate voltages of the devices on it at both ends
#
# The wire's 100 ohm is left out, because it is small against every path.
# Each device of a stack takes its source at the supply, which overstates
# the upper device and so gives an upper bound of the stack.
proc floats::rail {gates tables sizes sender receiver index} {
    dict with sizes {}
    set sweep [protocol::vector $tables v-sweep]
    foreach name {n_short n_long p_short p_long} {
        set $name [protocol::vector $tables $name]
    }
    set state           [protocol::vector $gates v($sender.s$index)]
    set holder          [protocol::vector $gates v($sender.k$index)]
    set sender_resets   [protocol::vector $gates v($sender.rst)]
    set active          [protocol::vector $gates v($receiver.a)]
    set inverse         [protocol::vector $gates v($receiver.m$index)]
    set receiver_resets [protocol::vector $gates v($receiver.rst)]

    set result {}
    foreach s $state k $holder a $active m $inverse \
            reset_sender $sender_resets reset_receiver $receiver_resets {
        set pull_up   [expr {$wp_drive * [lookup $sweep $p_short $s]}]
        set hold_low  [series [expr {$wn_hold * [lookup $sweep $n_short $s]}] \
                              [expr {$wn_hold * [lookup $sweep $n_long $k]}]]
        set pull_down [expr {$wn_drive * [lookup $sweep $n_short $a]}]
        set hold_high [series [expr {$wp_hold * [lookup $sweep $p_short $a]}] \
                              [expr {$wp_hold * [lookup $sweep $p_long $m]}]]
        set resets    [expr {$wn_rst * ([lookup $sweep $n_short $reset_sender]
                                      + [lookup $sweep $n_short $reset_receiver])}]
        lappend result [expr {$pull_up + $hold_low + $pull_down + $hold_high + $resets}]
    }
    return $result
}

# time at which the first sender's pull-up turns on after the first sample,
# on either channel
proc floats::start {gates supply vtp} {
    set times [protocol::vector $gates time]
    set level [expr {$supply - $vtp}]
    set first Inf
    foreach name {v(xleft.s0) v(xleft.s1) v(xdut.s0) v(xdut.s1)} {
        foreach interval [protocol::intervals $times [protocol::vector $gates $name] $level below] {
            set on [lindex $interval 0]
            if {$on ne ""} {
                set first [expr {min($first, $on)}]
                break
            }
        }
    }
    if {$first == Inf} {
        error "no sender's pull-up turns on after the first sample"
    }
    return $first
}

# ----------------------------------------------------------------------------
# Leakage term
# ----------------------------------------------------------------------------

# least conductance in S that holds a rail within the band against the off
# devices' leakage, the greater of a rail held high and one held low
proc floats::leakage {tables sizes supply} {
    variable band
    dict with sizes {}
    set last [expr {[llength [protocol::vector $tables v-sweep]] - 1}]
    foreach name {n_short_off n_long_off} {
        set $name [lindex [protocol::vector $tables $name] 0]
    }
    foreach name {p_short_off p_long_off} {
        set $name [lindex [protocol::vector $tables $name] $last]
    }

    # The upper device of each stack is on while its rail is held, so the
    # stack leaks as its long device alone.
    set high [expr {($wn_drive + 2 * $wn_rst) * $n_short_off + $wn_hold * $n_long_off}]
    set low  [expr {$wp_drive * $p_short_off + $wp_hold * $p_long_off}]
    expr {max($high, $low) / ($band * $supply)}
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# least conductance of one ring's rails from its first pull-up on, as
# {least at start each}, each being floats_RAIL_us pairs
proc floats::ring {gates tables sizes supply vtp} {
    variable rails
    set times [protocol::vector $gates time]
    set start [start $gates $supply $vtp]
    set least Inf
    set at {}
    set each {}
    foreach {name ends} $rails {
        set rail_least Inf
        foreach time $times value [rail $gates $tables $sizes {*}$ends] {
            if {$time < $start} continue
            if {$value < $rail_least} {
                set rail_least $value
            }
            if {$value < $least} {
                set least $value
                set at $time
            }
        }
        lappend each floats_${name}_us [expr {$rail_least * 1e6}]
    }
    list $least $at $start $each
}

# the figures of a log, the first ring's gate waveform file, a table file,
# a size table and the gate waveform files of the further rings, as name
# value pairs in print order; the least is taken over the rings, whose
# count the log gives
proc floats::figures {log gates_text tables_text sizes_path args} {
    variable numbers
    set found [lines $log]
    foreach name $numbers {
        set $name [number $found $name]
        if {[set $name] <= 0} {
            error "$name is [set $name], not above zero"
        }
    }
    benchlog::ring_count $phases [expr {[llength $args] + 1}] gate
    set sizes [sizes $sizes_path]
    if {abs($table_long - [dict get $sizes l_hold]) > 1e-6} {
        error "the long table devices are $table_long um long, not l_hold = [dict get $sizes l_hold] um"
    }
    if {[catch {tables $tables_text $supply} tables]} {
        error "tables: $tables"
    }

    set least Inf
    set rail_least [dict create]
    set index 0
    foreach text [list $gates_text {*}$args] {
        set file [expr {$index ? "gates_$index" : "gates"}]
        if {[catch {
            set gates [protocol::ring [protocol::waves $text] xphase$index [expr {$index > 0}]]
            ring $gates $tables $sizes $supply $vtp
        } result]} {
            error "$file: $result"
        }
        lassign $result ring_least ring_at ring_start each
        if {$ring_least < $least} {
            lassign [list $ring_least $ring_at $ring_start $index] least at start at_ring
        }
        foreach {name value} $each {
            if {![dict exists $rail_least $name] || $value < [dict get $rail_least $name]} {
                dict set rail_least $name $value
            }
        }
        incr index
    }
    list floats_us [expr {$least * 1e6}] {*}$rail_least floats_at_ns [expr {$at * 1e9}] \
        floats_start_ns [expr {$start * 1e9}] floats_ring $at_ring \
        floats_leakage_us [expr {[leakage $tables $sizes $supply] * 1e6}]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc floats::main {arguments} {
    if {[llength $arguments] != 4} {
        puts stderr "usage: tclsh bench/floats.tcl RUN_LOG GATES TABLES SIZES"
        return 2
    }
    lassign $arguments log_path gates_path tables_path sizes_path
    benchlog::report floats.tcl [list $log_path $gates_path $tables_path {*}[benchlog::rings $log_path $gates_path]] \
        [list apply {
            {sizes log gates tables args} {floats::figures $log $gates $tables $sizes {*}$args}
        } $sizes_path]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [floats::main $::argv]
}
