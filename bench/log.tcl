# ----------------------------------------------------------------------------
# log.tcl      name = value reader for bench logs
# ----------------------------------------------------------------------------

namespace eval benchlog {
    namespace export lines value number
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
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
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
