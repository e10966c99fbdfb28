# ----------------------------------------------------------------------------
# verilog.tcl      cell bodies with specify blocks from Liberty
# ----------------------------------------------------------------------------
# sta -no_init -no_splash -exit char/verilog.tcl, with ST_ROOT, ST_LIB (the
# typical Liberty), ST_CELLS and ST_OUT set. OpenSTA reads the Liberty and
# gives each arc's delay at the library's default point below; the file is
# written beside ST_OUT and renamed only when every cell is done.

source [file join [file dirname [file dirname [file normalize [info script]]]] tech slice.tcl]

namespace eval specify {
    variable slew 0.0966
    variable load 0.0234
}

proc specify::fail {message} {
    puts stderr "verilog: $message"
    exit 1
}

proc specify::text_of {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

# a Liberty when of the form "A&!B" as a dict pin -> level; anything else
# is refused, since the writer could not evaluate it
proc specify::literals {when} {
    set result [dict create]
    if {$when eq ""} {
        return $result
    }
    foreach term [split $when &] {
        set term [string trim $term]
        if {[regexp {^!?([A-Za-z_][A-Za-z0-9_]*)$} $term -> pin]} {
            dict set result $pin [expr {[string index $term 0] ne "!"}]
        } else {
            error "cannot read the condition '$when'"
        }
    }
    return $result
}

proc specify::holds {when assignment} {
    dict for {pin level} [literals $when] {
        if {![dict exists $assignment $pin] || [dict get $assignment $pin] != $level} {
            return 0
        }
    }
    return 1
}

# every assignment of the pins in names, as dicts
proc specify::assignments {names} {
    set result [list [dict create]]
    foreach name $names {
        set next {}
        foreach item $result {
            lappend next [dict merge $item [dict create $name 0]] [dict merge $item [dict create $name 1]]
        }
        set result $next
    }
    return $result
}

proc specify::verilog_condition {assignment} {
    set terms {}
    dict for {pin level} $assignment {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms " && "]
}

# ----------------------------------------------------------------------------
# Paths of one cell
# ----------------------------------------------------------------------------

# arcs as a list of {from to when edge delay_ns}
proc specify::arcs {instance} {
    set scene [sta::cmd_scene]
    set result {}
    foreach edge [join [get_timing_edges -of_objects [get_cells $instance]]] {
        set from [get_property [$edge from_pin] lib_pin_name]
        set to [get_property [$edge to_pin] lib_pin_name]
        foreach arc [$edge timing_arcs] {
            set out [$arc to_edge_name]
            if {$out ni {rise fall}} {
                error "arc $from to $to of $instance has an output edge '$out'"
            }
            set delay [$edge arc_delay $arc $scene max]
            lappend result [list $from $to [$edge cond] $out [expr {$delay * 1e9}]]
        }
    }
    return $result
}

# specify lines: for every related pin and every state of the other inputs,
# the slowest rise and fall that a Liberty arc allows there; where only one
# edge can happen, it stands for both
proc specify::block {arcs inputs} {
    set lines {}
    set pairs {}
    foreach arc $arcs {
        lassign $arc from to
        if {[list $from $to] ni $pairs} {
            lappend pairs [list $from $to]
        }
    }
    foreach pair [lsort $pairs] {
        lassign $pair from to
        set others [lmap input $inputs {expr {$input eq $from ? [continue] : $input}}]
        foreach assignment [assignments $others] {
            set rise ""
            set fall ""
            foreach arc $arcs {
                lassign $arc a_from a_to when edge delay
                if {$a_from ne $from || $a_to ne $to || ![holds $when $assignment]} continue
                if {[set $edge] eq "" || $delay > [set $edge]} {
                    set $edge $delay
                }
            }
            if {$rise eq "" && $fall eq ""} continue
            if {$rise eq ""} { set rise $fall }
            if {$fall eq ""} { set fall $rise }
            set path [format "(%s => %s) = (%.4f, %.4f);" $from $to $rise $fall]
            if {[dict size $assignment]} {
                set path "if ([verilog_condition $assignment]) $path"
            }
            lappend lines "        $path"
        }
    }
    if {![llength $lines]} {
        return {}
    }
    return [concat [list "    specify"] $lines [list "    endspecify"]]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc specify::main {} {
    variable slew
    variable load

    if {[catch {plan::check_kit} message]} {
        fail $message
    }
    foreach name {ST_ROOT ST_LIB ST_CELLS ST_OUT} {
        if {![info exists ::env($name)]} {
            fail "$name is not set"
        }
    }
    set root $::env(ST_ROOT)
    set cells $::env(ST_CELLS)
    set out $::env(ST_OUT)
    if {![file readable $::env(ST_LIB)]} {
        fail "no typical Liberty at $::env(ST_LIB)"
    }
    if {[catch {read_liberty $::env(ST_LIB)} message]} {
        fail "OpenSTA could not read $::env(ST_LIB): $message"
    }

    # one top with an instance of every cell that Liberty describes
    set described {}
    set ports {}
    set instances {}
    foreach cell $cells {
        set master [get_lib_cells -quiet */$cell]
        if {![llength $master]} continue
        lappend described $cell
        set connections {}
        foreach pin [get_lib_pins -of_objects $master] {
            set name [get_property $pin name]
            set direction [get_property $pin direction]
            if {$direction eq "internal"} continue
            lappend ports "${cell}_$name"
            lappend connections ".$name\(${cell}_$name\)"
            dict lappend directions $cell [list $name $direction]
        }
        lappend instances "    $cell u_$cell ([join $connections {, }]);"
    }
    file mkdir [file dirname $out]
    set top $out.top.v
    set file [open $top w]
    puts $file "module specify_top ([join $ports {, }]);"
    dict for {cell list} [expr {[info exists directions] ? $directions : {}}] {
        foreach item $list {
            lassign $item name direction
            puts $file "    [expr {$direction eq "input" ? "input" : "output"}] ${cell}_$name;"
        }
    }
    puts $file [join $instances \n]
    puts $file "endmodule"
    close $file
    if {[llength $described]} {
        read_verilog $top
        link_design specify_top
        set_input_transition $slew [all_inputs]
        set_load $load [all_outputs]
    }
    file delete $top

    set lines [list \
        "// st_cells.v: generated by char/verilog.tcl from cells/*/NAME.v and the typical" \
        "// Liberty; specify delays in ns at [format %g [expr {$slew * 1000}]] ps input slew and [format %g [expr {$load * 1000}]] fF load. Do not edit." \
        ""]
    foreach cell $cells {
        set body [text_of [file join $root cells $cell $cell.v]]
        if {$cell in $described} {
            set inputs {}
            foreach item [dict get $directions $cell] {
                lassign $item name direction
                if {$direction eq "input"} { lappend inputs $name }
            }
            if {[catch {block [arcs u_$cell] $inputs} block]} {
                fail "$cell: $block"
            }
            set at [string last "endmodule" $body]
            if {$at < 0 || ![llength $block]} {
                fail "$cell: no endmodule in its body, or no arc in Liberty"
            }
            set body "[string range $body 0 [expr {$at - 1}]][join $block \n]\n[string range $body $at end]"
        }
        lappend lines [string trimright $body] ""
    }
    set file [open $out.part w]
    puts -nonewline $file [join $lines \n]
    close $file
    file rename -force $out.part $out
}

specify::main
