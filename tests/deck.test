# ----------------------------------------------------------------------------
# deck.test      characterisation decks of st_c2_1
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases char]
set pdk   /opt/pdk
if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
    set pdk $::env(PDK_ROOT)
}

foreach file {corners cells deck measure} {
    source [file join $root char $file.tcl]
}

# The deck header names the kit's models under PDK_ROOT, so PDK_ROOT is set
# for this file and put back at its end.
set saved_pdk [array get ::env PDK_ROOT]
set ::env(PDK_ROOT) $pdk

set corner      {name tt process tt vdd 1.2 temp 25}
set netlist     [file join $cases tied_st_c2_1.spice]
set description [cells::describe st_c2_1]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc arc_named {name} {
    foreach arc [dict get $::description arcs] {
        if {[dict get $arc name] eq $name} {
            return $arc
        }
    }
    error "st_c2_1 has no arc $name"
}

# arc deck of one arc at the given grid, as {lines t_edge}
proc arc_deck {name {slews {0.0966}} {loads {0.0234}}} {
    lassign [deck::arc st_c2_1 $::description [arc_named $name] $::corner $::netlist $slews $loads] text t_edge
    list [split [string trimright $text \n] \n] $t_edge
}

# lines of a deck that begin with the prefix
proc lines_of {lines prefix} {
    lmap line $lines {expr {[string match $prefix* $line] ? $line : [continue]}}
}

proc static_deck {{steps ""}} {
    set description $::description
    if {$steps ne ""} {
        dict set description static steps $steps
    }
    deck::static st_c2_1 $description $::corner $::netlist
}

# ----------------------------------------------------------------------------
# Ports of the extracted subcircuit
# ----------------------------------------------------------------------------

test deck-1.1 {ports over a continuation line, after a subcircuit whose name begins the same} -body {
    deck::ports [file join $cases continued_st_c2_1.spice] st_c2_1
} -result {A B Y VDD VSS}

test deck-1.2 {no extracted netlist} -body {
    deck::ports [file join $cases absent.spice] st_c2_1
} -returnCodes error -match glob \
  -result {extracted netlist */absent.spice is missing; run signoff extract first}

test deck-1.3 {a netlist that holds st_c2_10 but no st_c2_1} -body {
    deck::ports [file join $cases longer_name_st_c2_1.spice] st_c2_1
} -returnCodes error -match glob \
  -result {extracted netlist */longer_name_st_c2_1.spice holds no subcircuit st_c2_1}

test deck-1.4 {the arc, static and leakage decks stop without the subcircuit} -body {
    set other [file join $cases longer_name_st_c2_1.spice]
    list [catch {deck::arc st_c2_1 $description [arc_named A_rise] $corner $other {0.0966} {0.0234}}] \
         [catch {deck::static st_c2_1 $description $corner $other}] \
         [catch {deck::leakage st_c2_1 $description $corner $other}]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Arc deck
# ----------------------------------------------------------------------------

test deck-2.1 {a rising edge whose input already stands high before it} -body {
    set arc [dict replace [arc_named A_rise] start {A 1 B 0}]
    deck::arc st_c2_1 $description $arc $corner $netlist {0.0966} {0.0234}
} -returnCodes error -result {arc A_rise of st_c2_1: A is already 1 before its edge}

test deck-2.2 {a falling edge whose input a set-up step already took low} -body {
    set arc [dict replace [arc_named B_fall] steps {{A 0} {B 0}}]
    deck::arc st_c2_1 $description $arc $corner $netlist {0.0966} {0.0234}
} -returnCodes error -result {arc B_fall of st_c2_1: B is already 0 before its edge}

test deck-2.3 {the set-up step of A_rise raises B in 20 ps at 0.5 ns} -body {
    lines_of [lindex [arc_deck A_rise] 0] "VB "
} -result {{VB B 0 PWL(0 0 5e-10 0 5.2e-10 {vdd} )}}

# 0.5 ns, then 0.6 ns and 25 ns/pF of the greatest load, then 0.4 ns
test deck-2.4 {the edge follows the set-up wait and ramps over the slew's full swing} -body {
    lassign [arc_deck A_rise] lines t_edge
    list [format %.6g $t_edge] [lines_of $lines "VA "] [lines_of $lines alterparam]
} -result {2.085e-09 {{VA A 0 PWL(0 0 2.085e-09 0 {2.085e-09+ramp} {vdd})}} {{alterparam ramp=1.61e-10}}}

test deck-2.5 {the set-up wait follows the greatest load, in either order} -body {
    list [format %.6g [lindex [arc_deck A_rise {0.0966} {0.001 0.3}] 1]] \
         [format %.6g [lindex [arc_deck A_rise {0.0966} {0.3 0.001}] 1]]
} -result {9e-09 9e-09}

test deck-2.6 {a rising arc takes the first rise of input and output after the edge} -body {
    lines_of [lindex [arc_deck A_rise] 0] "meas tran t"
} -result {{meas tran tin when v(A)=0.6 rise=1 td=2.084e-09} {meas tran tout when v(Y)=0.6 rise=1 td=2.085e-09} {meas tran tlow when v(Y)=0.24 rise=1 td=2.085e-09} {meas tran thigh when v(Y)=0.96 rise=1 td=2.085e-09}}

test deck-2.7 {a falling arc takes the first fall of input and output after the edge} -body {
    lines_of [lindex [arc_deck A_fall] 0] "meas tran t"
} -result {{meas tran tin when v(A)=0.6 fall=1 td=2.084e-09} {meas tran tout when v(Y)=0.6 fall=1 td=2.085e-09} {meas tran tlow when v(Y)=0.24 fall=1 td=2.085e-09} {meas tran thigh when v(Y)=0.96 fall=1 td=2.085e-09}}

test deck-2.8 {one transient and one result line a grid point, on one thread} -body {
    set lines [lindex [arc_deck A_rise {0.0186 0.0966} {0.001 0.0234 0.0648}] 0]
    list [llength [lines_of $lines "tran "]] \
         [lmap line [lines_of $lines "echo RESULT"] {lindex $line 2}] \
         [lines_of $lines "set num_threads"]
} -result {6 {t0_0 t0_1 t0_2 t1_0 t1_1 t1_2} {{set num_threads=1}}}

# ----------------------------------------------------------------------------
# Static deck
# ----------------------------------------------------------------------------

test deck-3.1 {every state is held 3 ns and every input edge takes 100 ps} -body {
    set lines [split [lindex [static_deck] 0] \n]
    concat [lines_of $lines "VA "] [lines_of $lines "VB "] [lines_of $lines "tran "]
} -result {{VA A 0 PWL(0 0 6e-09 0 6.1e-09 {vdd} 1.2e-08 {vdd} 1.21e-08 0 1.5e-08 0 1.51e-08 {vdd} 2.1e-08 {vdd} 2.11e-08 0 )} {VB B 0 PWL(0 0 3e-09 0 3.1e-09 {vdd} 9e-09 {vdd} 9.1e-09 0 1.8e-08 0 1.81e-08 {vdd} 2.4e-08 {vdd} 2.41e-08 0 )} {tran 1e-12 2.7e-08 0 1e-11}}

test deck-3.2 {edges of the sequence, each with whether it moves Y} -body {
    lmap event [lindex [static_deck] 1] {
        lassign $event kind key input edge switched
        expr {$kind eq "edge" ? "$input $edge $switched" : [continue]}
    }
} -result {{B rise 0} {A rise 1} {B fall 0} {A fall 1} {A rise 0} {B rise 1} {A fall 0} {B fall 1}}

# The quiet current of a hold stands for the leakage of its state, so it is
# read after the charge window of the edge before it and before the next edge.
test deck-3.3 {every quiet window lies between the charge windows of two edges} -body {
    set windows [dict create]
    foreach line [split [lindex [static_deck] 0] \n] {
        if {[regexp {^meas tran ([ie])(\d+) \S+ i\(vdd\) from=(\S+) to=(\S+)$} $line -> kind number from to]} {
            dict set windows $kind $number [list $from $to]
        }
    }
    set wrong {}
    dict for {number quiet} [dict get $windows i] {
        lassign $quiet from to
        set next [expr {$number + 1}]
        if {[dict exists $windows e $number] && $from < [lindex [dict get $windows e $number] 1]} {
            lappend wrong "hold$number starts early"
        }
        if {[dict exists $windows e $next] && $to > [lindex [dict get $windows e $next] 0]} {
            lappend wrong "hold$number ends late"
        }
    }
    list [dict size [dict get $windows i]] [dict size [dict get $windows e]] \
         [expr {[llength $wrong] ? $wrong : "in place"}]
} -result {9 8 {in place}}

test deck-3.4 {a step that leaves its input where it stands} -body {
    static_deck {{B 1} {A 1} {A 1} {B 0}}
} -returnCodes error -result {static sequence of st_c2_1: step {A 1} leaves A at 1}

# ----------------------------------------------------------------------------
# Leakage deck
# ----------------------------------------------------------------------------

test deck-4.1 {one copy of the cell for each state it can hold, its output set by .nodeset} -body {
    lassign [deck::leakage st_c2_1 $description $corner $netlist] text states
    list $states [lines_of [split $text \n] .nodeset]
} -result {{{leak0 {A 0 B 0} 0} {leak1 {A 0 B 1} 0} {leak2 {A 0 B 1} 1} {leak3 {A 1 B 0} 0} {leak4 {A 1 B 0} 1} {leak5 {A 1 B 1} 1}} {{.nodeset v(Y_0)=0} {.nodeset v(Y_1)=0} {.nodeset v(Y_2)=1.2} {.nodeset v(Y_3)=0} {.nodeset v(Y_4)=1.2} {.nodeset v(Y_5)=1.2}}}

# ----------------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------------

if {[llength $saved_pdk]} {
    set ::env(PDK_ROOT) [lindex $saved_pdk 1]
} else {
    unset ::env(PDK_ROOT)
}
cleanupTests
