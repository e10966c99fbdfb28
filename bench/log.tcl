# ----------------------------------------------------------------------------
# log.tcl      name = value reader for bench logs
# ----------------------------------------------------------------------------

namespace eval benchlog {
    namespace export lines value number report rings ring_count
}

# every "name = value" line and every failed measure of a log; returns a dict
# name -> list of values, where a failed measure adds the word failed
proc benchlog::lines {log} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*\.?meas\w*\s+\w+\s+(\w+)\s.*\sfailed!\s*$} $line -> name]} {
            dict lappend found [string tolower $name] failed
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict lappend found [string tolower $name] $value
        }
    }
    return $found
}

# the one value of name: a finite number, or failed
proc benchlog::value {found name} {
    if {![dict exists $found $name]} {
        error "the log holds no line for $name"
    }
    set values [dict get $found $name]
    if {[llength $values] != 1} {
        error "the log holds $name [llength $values] times"
    }
    set value [lindex $values 0]
    if {$value eq "failed"} {
        return failed
    }

    # A decimal that overflows a double reads as Inf, so the value is
    # checked after conversion as well as by its form.
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]
            || abs(double($value)) == Inf} {
        error "$name holds '$value', not a finite number"
    }
    return [expr {double($value)}]
}

# the value of name, where a failed measure is an error
proc benchlog::number {found name} {
    set value [value $found $name]
    if {$value eq "failed"} {
        error "the measure $name failed"
    }
    return $value
}

# the files of the further rings of a run, PATH_1 to PATH_N-1 for the N
# rings that its log gives; none where the log gives no whole count from 2
# to 100, which the reader of the figures then refuses
proc benchlog::rings {log_path path} {
    if {[catch {
        set channel [open $log_path r]
        set log [read $channel]
        close $channel
        number [lines $log] phases
    } count] || $count != round($count) || $count < 2 || $count > 100} {
        return {}
    }
    set result {}
    for {set index 1} {$index < $count} {incr index} {
        lappend result ${path}_$index
    }
    return $result
}

# an error unless the ring count of a log is whole, at least 1 and equal to
# the count of files of the given kind that were read
proc benchlog::ring_count {phases read kind} {
    if {$phases != round($phases)} {
        error "phases is $phases, not a whole number"
    }
    if {$phases < 1} {
        error "phases is $phases, not at least 1"
    }
    if {$read != $phases} {
        error "the log gives [expr {int($phases)}] rings, and $read $kind files were read"
    }
}

# a bench script's command line: reads the files of paths, passes their texts
# to command and prints the figures it returns as name = value lines; an
# error, or a figure that is not a finite number, goes to stderr under the
# script's name and the first path, prints no figure and returns 1
proc benchlog::report {script paths command} {
    if {[catch {
        set texts {}
        foreach path $paths {
            set channel [open $path r]
            lappend texts [read $channel]
            close $channel
        }
        set figures [{*}$command {*}$texts]

        # An infinite least margin would read as a pass, so it is refused.
        foreach {name value} $figures {
            if {[catch {expr {abs($value) < Inf}} finite] || !$finite} {
                error "the figure $name is '$value', not a finite number"
            }
        }
    } message]} {
        puts stderr "$script: [lindex $paths 0]: $message"
        return 1
    }
    foreach {name value} $figures {
        puts [format "%-20s = %.6g" $name $value]
    }
    return 0
}
