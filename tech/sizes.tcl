# ----------------------------------------------------------------------------
# sizes.tcl      size table reader shared by generator and schematic
# ----------------------------------------------------------------------------

namespace eval sizes {}

# A size table is a Tcl file of `set NAME VALUE` lines, read in a safe
# interpreter so that it can hold nothing but values.
proc sizes::load {path} {
    if {![file readable $path]} {
        error "size table $path is missing"
    }
    set child [interp create -safe]
    set before [$child eval {info vars}]
    set status [catch {
        $child invokehidden source $path
    } message]
    set table [dict create]
    if {!$status} {
        foreach name [lsort [$child eval {info vars}]] {
            if {$name in $before} continue
            if {[$child eval [list array exists $name]]} {
                set status 1
                set message "$name is an array"
                break
            }
            dict set table $name [$child eval [list set $name]]
        }
    }
    interp delete $child
    if {$status} {
        error "size table $path cannot be read: $message"
    }

    dict for {name value} $table {
        if {![string is double -strict $value] || $value <= 0} {
            error "size table $path: $name = '$value' is not a positive number"
        }
    }
    return $table
}

# every name in required must be present, and nothing else
proc sizes::require {table required path} {
    foreach name $required {
        if {![dict exists $table $name]} {
            error "size table $path has no value for $name"
        }
    }
    dict for {name value} $table {
        if {$name ni $required} {
            error "size table $path names $name, which the cell does not use"
        }
    }
}

# size names that a schematic template uses, as {name} placeholders
proc sizes::template_names {path} {
    if {![file readable $path]} {
        error "schematic template $path is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set names [regexp -all -inline -- {\{[A-Za-z_][A-Za-z0-9_]*\}} $text]
    return [lsort -unique [lmap name $names {string range $name 1 end-1}]]
}

# the table of a cell, holding exactly the sizes its template uses
proc sizes::for_cell {template_path sizes_path} {
    set table [load $sizes_path]
    require $table [template_names $template_path] $sizes_path
    return $table
}

