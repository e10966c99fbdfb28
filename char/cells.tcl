# ----------------------------------------------------------------------------
# cells.tcl      characterisation description of each cell
# ----------------------------------------------------------------------------
# For each cell: its inputs and output, the Liberty statetable, and the
# arcs. An arc starts from agreeing inputs (start), walks to its side state
# (steps, one input change each), and then switches one input (edge). Arcs
# that share a name are side states of one Liberty arc, which takes the
# slowest of them. The static sequence moves every input both ways, with
# and without moving the output, for pin capacitance and input energy.

namespace eval cells {
    variable table [dict create]
}

dict set cells::table st_c2_1 {
    inputs     {A B}
    output     Y
    statetable {
        inputs "A B"
        rows   {"L L : - : L" "H H : - : H" "L H : - : N" "H L : - : N"}
    }
    arcs {
        {name A_rise related A sense positive_unate when B  start {A 0 B 0} steps {{B 1}} edge rise}
        {name A_fall related A sense positive_unate when !B start {A 1 B 1} steps {{B 0}} edge fall}
        {name B_rise related B sense positive_unate when A  start {A 0 B 0} steps {{A 1}} edge rise}
        {name B_fall related B sense positive_unate when !A start {A 1 B 1} steps {{A 0}} edge fall}
    }
    static {
        start {A 0 B 0}
        steps {{B 1} {A 1} {B 0} {A 0} {A 1} {B 1} {A 0} {B 0}}
    }
}

dict set cells::table st_ac2_1 {
    inputs     {A P}
    output     Y
    statetable {
        inputs "A P"
        rows   {"L - : - : L" "H H : - : H" "H L : - : N"}
    }
    arcs {
        {name A_rise related A sense positive_unate when P  start {A 0 P 0} steps {{P 1}} edge rise}
        {name P_rise related P sense positive_unate when A  start {A 0 P 0} steps {{A 1}} edge rise}
        {name A_fall related A sense positive_unate when "" start {A 0 P 1} steps {{A 1}} edge fall}
        {name A_fall related A sense positive_unate when "" start {A 0 P 1} steps {{A 1} {P 0}} edge fall}
    }
    static {
        start {A 0 P 0}
        steps {{P 1} {A 1} {P 0} {A 0} {A 1} {A 0} {P 1} {P 0} {A 1} {P 1} {A 0}}
    }
}

proc cells::describe {cell} {
    variable table
    if {![dict exists $table $cell]} {
        error "cell '$cell' has no characterisation description (known: [join [dict keys $table] {, }])"
    }
    return [dict get $table $cell]
}

proc cells::names {} {
    variable table
    return [dict keys $table]
}

# next output value after input values, from the statetable rows
proc cells::next_state {cell values state} {
    set description [describe $cell]
    set inputs [dict get $description statetable inputs]
    foreach row [dict get $description statetable rows] {
        lassign [split $row :] pattern current next
        set pattern [string trim $pattern]
        set match 1
        foreach input $inputs level $pattern {
            if {$level eq "-"} continue
            set want [expr {$level eq "H" ? 1 : 0}]
            if {[dict get $values $input] != $want} {
                set match 0
                break
            }
        }
        if {!$match} continue
        switch -- [string trim $next] {
            L { return 0 }
            H { return 1 }
            N { return $state }
        }
    }
    error "statetable of $cell has no row for $values"
}

# every combination of input levels, as dicts input -> 0 or 1
proc cells::levels {inputs} {
    set result [list [dict create]]
    foreach input $inputs {
        set next {}
        foreach level $result {
            lappend next [dict merge $level [dict create $input 0]] [dict merge $level [dict create $input 1]]
        }
        set result $next
    }
    return $result
}

# output levels that can be held at these input levels
proc cells::reachable {cell level} {
    set result {}
    foreach state {0 1} {
        set next [next_state $cell $level $state]
        if {$next == $state} {
            lappend result $state
        }
    }
    return $result
}
