# ----------------------------------------------------------------------------
# measure.tcl      figures from ngspice results of one cell
# ----------------------------------------------------------------------------

namespace eval measure {
    variable slews {0.0186 0.0966 0.3294 1.263 2.5074}
    variable loads {0.001 0.0234 0.0648 0.18 0.3}
}

# ----------------------------------------------------------------------------
# Worst side state
# ----------------------------------------------------------------------------

# Element-wise merge of side states of one arc. Each side state is a dict
# with delay, slew and energy tables (lists of rows). At every grid point
# the side state with the greatest delay gives all three figures, so a
# delay and its slew come from the same waveform; a tie keeps the first.
proc measure::worst {states} {
    if {[llength $states] == 0} {
        error "no side state to take the worst of"
    }
    set result [lindex $states 0]
    foreach state [lrange $states 1 end] {
        foreach key {delay slew energy} {
            if {[llength [dict get $state $key]] != [llength [dict get $result $key]]} {
                error "side states of one arc have tables of different sizes"
            }
        }
        set merged [dict create delay {} slew {} energy {}]
        foreach d0 [dict get $result delay] s0 [dict get $result slew] e0 [dict get $result energy] \
                d1 [dict get $state delay] s1 [dict get $state slew] e1 [dict get $state energy] {
            if {[llength $d0] != [llength $d1]} {
                error "side states of one arc have tables of different sizes"
            }
            set rd {}; set rs {}; set re {}
            foreach a $d0 b $d1 sa $s0 sb $s1 ea $e0 eb $e1 {
                if {$b > $a} {
                    lappend rd $b; lappend rs $sb; lappend re $eb
                } else {
                    lappend rd $a; lappend rs $sa; lappend re $ea
                }
            }
            dict lappend merged delay $rd
            dict lappend merged slew $rs
            dict lappend merged energy $re
        }
        set result [dict merge $result $merged]
    }
    return $result
}

# ----------------------------------------------------------------------------
# One arc table
# ----------------------------------------------------------------------------

# Tables in ns and pJ from the RESULT lines of one arc run. Each grid point
# gives tin tout tlow thigh charge quiet tstop, in seconds and coulombs.
# The output edge must follow the input edge, and the 20% to 80% crossings
# must come in the order of the edge, or the point is an error.
proc measure::arc_tables {found arc corner t_edge} {
    variable slews
    variable loads
    set vdd [dict get $corner vdd]
    set rising [expr {[dict get $arc edge] eq "rise"}]
    set delay {}; set slew {}; set energy {}
    set i 0
    foreach s $slews {
        set rd {}; set rs {}; set re {}
        set j 0
        foreach c $loads {
            set key t${i}_$j
            if {![dict exists $found $key]} {
                error "arc [dict get $arc name]: no result $key"
            }
            lassign [dict get $found $key] tin tout tlow thigh charge quiet tstop
            set d [expr {$tout - $tin}]
            if {$d <= 0} {
                error "arc [dict get $arc name] point $key: the output crossed at or before the input ([format %.4g $d] s)"
            }
            set tr [expr {$rising ? $thigh - $tlow : $tlow - $thigh}]
            if {$tr <= 0} {
                error "arc [dict get $arc name] point $key: output crossings out of order"
            }

            # energy from VDD over the window, less the quiet current's share
            # and, on a rise, the CV^2 that VDD puts into the load
            set window [expr {$tstop - $t_edge}]
            set e [expr {-$vdd * ($charge - $quiet * $window)}]
            if {$rising} {
                set e [expr {$e - $c * 1e-12 * $vdd * $vdd}]
            }
            lappend rd [expr {$d * 1e9}]
            lappend rs [expr {$tr * 1e9}]
            lappend re [expr {$e * 1e12}]
            incr j
        }
        lappend delay $rd; lappend slew $rs; lappend energy $re
        incr i
    }
    return [dict create delay $delay slew $slew energy $energy]
}

# ----------------------------------------------------------------------------
# Static sequence
# ----------------------------------------------------------------------------

# Pin capacitance of every input edge and the energy of input edges that
# leave the output alone. Returns a dict with capacitance {input {rise pF
# fall pF}} and input_energy {input {rise pJ fall pJ}}, each an average
# where an edge was visited more than once. The current of the hold before
# an edge stands for its quiet current.
proc measure::static {found events corner inputs output} {
    set vdd [dict get $corner vdd]
    set leak_last 0.0
    set charges [dict create]
    set energies [dict create]
    foreach event $events {
        set kind [lindex $event 0]
        set key [lindex $event 1]
        if {![dict exists $found $key]} {
            error "static sequence: no result $key"
        }
        set values [dict get $found $key]
        switch -- $kind {
            hold {
                set leak_last [expr {-[lindex $values 0] * $vdd}]
            }
            edge {
                lassign $event - - input edge switched window
                lassign $values q e
                dict lappend charges $input,$edge [expr {abs($q) / $vdd * 1e12}]
                if {!$switched} {
                    set energy [expr {(-$vdd * $e - $leak_last * $window) * 1e12}]
                    dict lappend energies $input,$edge $energy
                }
            }
            default { error "static sequence: unknown event $kind" }
        }
    }

    set capacitance [dict create]
    set input_energy [dict create]
    foreach input $inputs {
        foreach edge {rise fall} {
            if {![dict exists $charges $input,$edge]} {
                error "static sequence never moves $input ($edge)"
            }
            dict set capacitance $input $edge [mean [dict get $charges $input,$edge]]
            if {![dict exists $energies $input,$edge]} {
                error "static sequence never moves $input ($edge) without moving $output"
            }
            dict set input_energy $input $edge [mean [dict get $energies $input,$edge]]
        }
    }
    return [dict create capacitance $capacitance input_energy $input_energy]
}

# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

# dict state_key -> watts from the operating point of every held state; an
# output that did not settle within 10% of the state's rail is an error,
# since the power would then belong to another state
proc measure::leakage {found states corner inputs output} {
    set vdd [dict get $corner vdd]
    set result [dict create]
    foreach state $states {
        lassign $state key level level_out
        if {![dict exists $found $key]} {
            error "leakage: no result $key"
        }
        lassign [dict get $found $key] current v_out
        set target [expr {$level_out ? $vdd : 0.0}]
        if {abs($v_out - $target) > 0.1 * $vdd} {
            error "leakage: state [state_key $inputs $level $output $level_out] settled with $output at [format %.3f $v_out] V"
        }
        # Exactly 0 A is refused with a current into VDD, because it means
        # that nothing in the cell connects to its supply.
        if {$current >= 0} {
            error "leakage: state [state_key $inputs $level $output $level_out] draws no current from VDD ([format %.3g $current] A)"
        }
        dict set result [state_key $inputs $level $output $level_out] [expr {-$current * $vdd}]
    }
    return $result
}

# "!A&B&Y" style condition of a held state
proc measure::state_key {inputs level output state} {
    set terms {}
    foreach input $inputs {
        lappend terms [expr {[dict get $level $input] ? $input : "!$input"}]
    }
    lappend terms [expr {$state ? $output : "!$output"}]
    return [join $terms &]
}

proc measure::mean {list} {
    if {![llength $list]} {
        error "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$list] / double([llength $list])}]
}
