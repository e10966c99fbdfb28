# ----------------------------------------------------------------------------
# corners.tcl      corners of the limits file
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] tech slice.tcl]

namespace eval corners {}

# [[corner]] tables of a TOML limits file, as a list of dicts; any line in
# such a table that is not `key = number` or `key = "string"` is an error
proc corners::read {path} {
    if {![file readable $path]} {
        error "limits file $path is missing"
    }
    set file [open $path]
    set lines [split [::read $file] \n]
    close $file

    set result {}
    set current ""
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line ""]]
        if {$text eq ""} continue
        if {[string match {\[*} $text]} {
            if {$inside} { lappend result $current }
            set inside [expr {$text eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {!$inside} continue
        if {[regexp {^([A-Za-z_]+)\s*=\s*"([^"]*)"$} $text -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^([A-Za-z_]+)\s*=\s*(\S+)$} $text -> key value] && [string is double -strict $value]} {
            dict set current $key $value
        } else {
            error "limits file $path line $number cannot be read: $line"
        }
    }
    if {$inside} { lappend result $current }

    foreach corner $result {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "limits file $path has a corner without $key"
            }
        }
    }
    if {[llength $result] == 0} {
        error "limits file $path names no corner"
    }
    return $result
}

# the corner of that name, or an error naming those that exist
proc corners::find {list name} {
    foreach corner $list {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    set names [lmap corner $list {dict get $corner name}]
    error "corner '$name' is not in the limits file, which names: [join $names {, }]"
}

# library name in the kit's style, st_tt_1p20V_25C
proc corners::library {corner} {
    set vdd [string map {. p} [format %.2f [dict get $corner vdd]]]
    set temp [expr {round([dict get $corner temp])}]
    if {$temp < 0} {
        set temp m[expr {-$temp}]
    }
    return "st_[dict get $corner name]_${vdd}V_${temp}C"
}
