# ----------------------------------------------------------------------------
# deck.tcl      ngspice decks for tables, leakage and capacitance
# ----------------------------------------------------------------------------

namespace eval deck {
    variable step_max  10e-12   ;# within 1.3 ps of a 1 ps step, 8 times faster
    variable step_out  1e-12    ;# print step only
    variable settle    0.6e-9   ;# between set-up steps, plus 25 ns/pF of load
    variable edge_fast 20e-12   ;# set-up edges
    variable cap_ramp  100e-12  ;# input edges of the static deck
    variable hold      3e-9     ;# static deck, per state
    variable slew_low  0.2
    variable slew_high 0.8
}

proc deck::num {value} {
    return [format %.6g $value]
}

# ports of the extracted subcircuit, in its order
proc deck::ports {netlist cell} {
    if {![file readable $netlist]} {
        error "extracted netlist $netlist is missing; run signoff extract first"
    }
    set file [open $netlist]
    set text [read $file]
    close $file
    set text [regsub -all {\n\+} $text " "]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "extracted netlist $netlist holds no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

proc deck::header {title corner netlist cell} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set vdd [dict get $corner vdd]
    set lines [list "* $title" \
        ".lib \"$models\" mos_[dict get $corner process]" \
        ".include \"[file normalize $netlist]\"" \
        ".temp [dict get $corner temp]" \
        ".param vdd=$vdd ramp=100p" \
        ".option reltol=1e-4" \
        "Vdd VDD 0 {vdd}" \
        "Vss VSS 0 0"]
    set nodes [lmap port [ports $netlist $cell] {expr {$port eq "VSS" ? "VSS" : $port}}]
    lappend lines "X1 [join $nodes] $cell"
    return $lines
}

# PWL breakpoints of each input for a start and a list of steps; returns
# dict input -> list of {time level} and the time after the last step
proc deck::walk {inputs start steps t0 settle} {
    variable edge_fast
    set points [dict create]
    set level [dict create]
    foreach input $inputs {
        dict set level $input [dict get $start $input]
        dict set points $input [list [list 0 [dict get $start $input]]]
    }
    set t $t0
    foreach step $steps {
        lassign $step input value
        dict lappend points $input [list $t [dict get $level $input]] [list [expr {$t + $edge_fast}] $value]
        dict set level $input $value
        set t [expr {$t + $settle}]
    }
    return [list $points $level $t]
}

proc deck::pwl {name node points vdd {tail ""}} {
    set words {}
    foreach point $points {
        lassign $point t level
        lappend words [num $t] [expr {$level ? "{vdd}" : 0}]
    }
    return "V$name $node 0 PWL([join $words] $tail)"
}

# ----------------------------------------------------------------------------
# Timing and energy table of one arc, one transient per grid point
# ----------------------------------------------------------------------------

# returns {deck_text t_edge}
proc deck::arc {cell description arc corner netlist slews loads} {
    variable step_max
    variable step_out
    variable slew_low
    variable slew_high
    set vdd [dict get $corner vdd]
    set inputs [dict get $description inputs]
    set output [dict get $description output]
    set related [dict get $arc related]
    set edge [dict get $arc edge]

    # set-up steps wait for the largest load to settle
    variable settle
    set wait [expr {$settle + 25e-9 * [tcl::mathfunc::max {*}$loads]}]
    lassign [walk $inputs [dict get $arc start] [dict get $arc steps] 0.5e-9 $wait] points level t
    set t_edge [expr {$t + 0.4e-9}]
    set from [dict get $level $related]
    set to [expr {$edge eq "rise" ? 1 : 0}]
    if {$from == $to} {
        error "arc [dict get $arc name] of $cell: $related is already [expr {$to ? 1 : 0}] before its edge"
    }

    set lines [header "$cell [dict get $arc name] at [dict get $corner name]" $corner $netlist $cell]
    foreach input $inputs {
        set tail ""
        if {$input eq $related} {
            set tail "[num $t_edge] [expr {$from ? {{vdd}} : 0}] {[num $t_edge]+ramp} [expr {$to ? {{vdd}} : 0}]"
        }
        lappend lines [pwl $input $input [dict get $points $input] $vdd $tail]
    }
    lappend lines "Cl $output 0 1f" ".control" "set num_threads=1"

    set mid [expr {0.5 * $vdd}]
    set low [expr {$slew_low * $vdd}]
    set high [expr {$slew_high * $vdd}]
    set cross [expr {$edge eq "rise" ? "rise=1" : "fall=1"}]
    set i 0
    foreach slew $slews {
        set ramp [expr {$slew * 1e-9 / ($slew_high - $slew_low)}]
        set j 0
        foreach load $loads {
            set tstop [expr {$t_edge + $ramp + 1.5e-9 + 30e-9 * $load}]
            lappend lines \
                "alterparam ramp=[num $ramp]" \
                "reset" \
                "alter cl = [num [expr {$load * 1e-12}]]" \
                "tran [num $step_out] [num $tstop] 0 [num $step_max]" \
                "meas tran tin when v($related)=[num $mid] $cross td=[num [expr {$t_edge - 1e-12}]]" \
                "meas tran tout when v($output)=[num $mid] $cross td=[num $t_edge]" \
                "meas tran tlow when v($output)=[num $low] $cross td=[num $t_edge]" \
                "meas tran thigh when v($output)=[num $high] $cross td=[num $t_edge]" \
                "meas tran charge integ i(vdd) from=[num $t_edge] to=[num $tstop]" \
                "meas tran quiet avg i(vdd) from=[num [expr {$t_edge - 0.3e-9}]] to=[num $t_edge]" \
                "echo RESULT t${i}_$j \$&tin \$&tout \$&tlow \$&thigh \$&charge \$&quiet [num $tstop]" \
                "destroy all"
            incr j
        }
        incr i
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n]\n $t_edge]
}

# ----------------------------------------------------------------------------
# Static sequence: leakage of every state, charge and energy of each edge
# ----------------------------------------------------------------------------

# returns {deck_text events}; an event is {kind key ...} for the reader
proc deck::static {cell description corner netlist} {
    variable step_max
    variable step_out
    variable hold
    variable cap_ramp
    set vdd [dict get $corner vdd]
    set inputs [dict get $description inputs]
    set output [dict get $description output]
    set sequence [dict get $description static]

    set level [dict get $sequence start]
    set state [cells::next_state $cell $level 0]
    set points [dict create]
    foreach input $inputs {
        dict set points $input [list [list 0 [dict get $level $input]]]
    }

    set lines [header "$cell static sequence at [dict get $corner name]" $corner $netlist $cell]
    set measures {}
    set events {}
    set t 0.0
    set number 0
    foreach step [concat [list {}] [dict get $sequence steps]] {
        if {$step ne ""} {
            lassign $step input value
            if {[dict get $level $input] == $value} {
                error "static sequence of $cell: step {$step} leaves $input at $value"
            }
            set before $state
            dict set level $input $value
            set state [cells::next_state $cell $level $state]
            dict lappend points $input [list $t [expr {!$value}]] [list [expr {$t + $cap_ramp}] $value]
            set window_end [expr {$t + 1.5e-9}]
            lappend measures \
                "meas tran q$number integ i(v$input) from=[num $t] to=[num $window_end]" \
                "meas tran e$number integ i(vdd) from=[num $t] to=[num $window_end]" \
                "echo RESULT edge$number \$&q$number \$&e$number"
            lappend events [list edge edge$number $input [expr {$value ? "rise" : "fall"}] \
                [expr {$state != $before}] [expr {$window_end - $t}]]
        }
        set from [expr {$t + $hold - 1e-9}]
        set to [expr {$t + $hold}]
        lappend measures \
            "meas tran i$number avg i(vdd) from=[num $from] to=[num $to]" \
            "echo RESULT hold$number \$&i$number"
        lappend events [list hold hold$number $level $state]
        set t [expr {$t + $hold}]
        incr number
    }

    foreach input $inputs {
        lappend lines [pwl $input $input [dict get $points $input] $vdd]
    }
    lappend lines "Cl $output 0 1f" ".control" "set num_threads=1" \
        "tran [num $step_out] [num $t] 0 [num $step_max]"
    lappend lines {*}$measures ".endc" ".end"
    return [list [join $lines \n]\n $events]
}

# ----------------------------------------------------------------------------
# Leakage of every state held, at the DC operating point
# ----------------------------------------------------------------------------

# One copy of the cell for each state, each on its own supply, with the
# output started at the state's level by .nodeset. A transient hold reads
# far more than the leakage: a stack's middle node creeps towards its final
# level for microseconds after the edge that isolated it.
# returns {deck_text states}; a state is {key level output_level}
proc deck::leakage {cell description corner netlist} {
    set vdd [dict get $corner vdd]
    set inputs [dict get $description inputs]
    set output [dict get $description output]

    set lines [header "$cell leakage at [dict get $corner name]" $corner $netlist $cell]
    set lines [lrange $lines 0 end-3]
    set ports [ports $netlist $cell]
    set states {}
    set number 0
    foreach level [cells::levels $inputs] {
        foreach state [cells::reachable $cell $level] {
            set nodes {}
            foreach port $ports {
                switch -- $port {
                    VSS     { lappend nodes 0 }
                    VDD     { lappend nodes vdd$number }
                    default { lappend nodes ${port}_$number }
                }
            }
            lappend lines "Vdd$number vdd$number 0 {vdd}" "X$number [join $nodes] $cell"
            foreach input $inputs {
                lappend lines "V${input}_$number ${input}_$number 0 [expr {[dict get $level $input] ? "{vdd}" : 0}]"
            }
            lappend lines ".nodeset v(${output}_$number)=[expr {$state ? $vdd : 0}]"
            lappend states [list leak$number $level $state]
            incr number
        }
    }
    lappend lines ".control" "set num_threads=1" "op"
    foreach state $states {
        set key [lindex $state 0]
        set index [string range $key 4 end]
        lappend lines "let $key = i(vdd$index)" "let ${key}_out = v(${output}_$index)" \
            "echo RESULT $key \$&$key \$&${key}_out"
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n]\n $states]
}
