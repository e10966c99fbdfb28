# ----------------------------------------------------------------------------
# flow.test      tests of the FIFO's place-and-route flow
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set flow   [file join $root block fifo_bd flow.tcl]
set cases  [file join $root tests cases flow]
set pdk    /opt/pdk
if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
    set pdk $::env(PDK_ROOT)
}
set kitlib [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set lefs   [lsort [glob [file join $root lef *.lef]]]
set libs   [list [file join $root lib st_tt_1p20V_25C.lib]]

set scratch [exec mktemp -d]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Run a command, return its exit status and output lines, and keep the
# lines in ::lines.
proc run_command {command} {
    set channel [open |[concat $command [list 2>@1]] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "error: $message"}]
    }
    set ::lines [split [string trimright $output \n] \n]
    return [list $status $::lines]
}

# Run a script under OpenROAD with the environment given as a dict. Every
# variable that the flow reads is cleared first.
proc run_openroad {script environment} {
    set command [list env -u KIT -u PDK_ROOT -u ST_VERILOG -u ST_LEFS -u ST_LIBS -u ST_OUT]
    dict for {name value} $environment {
        lappend command $name=$value
    }
    lappend command openroad -no_init -no_splash -exit $script
    return [run_command $command]
}

# Lines of the last run that start with the word, without it.
proc lines_of {word} {
    return [lmap line [lsearch -all -inline -glob $::lines "$word *"] {
        string range $line [string length "$word "] end
    }]
}

# Delay arcs of a netlist annotated from an SDF, read by OpenSTA. Returns
# the last line and the zero arcs.
proc sdf_arcs {netlist top sdf} {
    run_command [list env ST_LIBS=[concat [list $::kitlib] $::libs] ST_NETLIST=$netlist \
        ST_TOP=$top ST_SDF=$sdf sta -no_init -no_splash -exit [file join $::cases arcs.tcl]]
    return [list [lindex $::lines end] [lines_of zero]]
}

# The flow's own environment for a full run into the folder.
proc flow_environment {out} {
    return [dict create KIT ihp-sg13g2 PDK_ROOT $::pdk ST_ROOT $::root \
        ST_VERILOG [file join $::scratch fifo_bd.v] ST_LEFS [join $::lefs] \
        ST_LIBS [join $::libs] ST_OUT $out]
}

# ----------------------------------------------------------------------------
# Full run
# ----------------------------------------------------------------------------

# One run for the file, on the generated netlist and the committed views.
set full [file join $scratch full]
exec env -u KIT [info nameofexecutable] [file join $root block fifo_bd generate.tcl] [file join $scratch fifo_bd.v]
lassign [run_openroad [file join $cases run.tcl] [flow_environment $full]] full_status full_lines

test flow-1.1 {the block is placed and routed without violations} -body {
    list $full_status [lsearch -inline -all -glob $full_lines {flow: * violations}] \
         [lmap name {routed.odb routed.def routed.v routed.sdf drc.rpt} {file exists [file join $full $name]}]
} -result {0 {{flow: 0 detailed-route violations}} {1 1 1 1 1}}

test flow-1.2 {every output of the timing view carries 5 fF} -body {
    set ::lines $full_lines
    set loads [lines_of load]
    list [llength $loads] [lsort -unique [lmap entry $loads {lindex $entry 1}]]
} -result {10 5.0000}

test flow-1.3 {every input of the timing view is driven by sg13g2_buf_1} -body {
    set channel [open [file join $full timing.sdc] r]
    set text [read $channel]
    close $channel
    set driven {}
    foreach {line port} [regexp -all -inline -line {^set_driving_cell -lib_cell sg13g2_buf_1 -pin \{X\} .*\[get_ports \{([^\}]+)\}\]$} $text] {
        lappend driven $port
    }
    join [lsort -dictionary $driven]
} -result {aout din[0] din[1] din[2] din[3] din[4] din[5] din[6] din[7] rin rst_n}

test flow-1.4 {Metal1 followpins are as wide as every placed cell's rails} -body {
    run_openroad [file join $cases rails.tcl] [dict create ST_ODB [file join $full routed.odb]]
    set followpins [lines_of followpin]
    set rails [lines_of rail]
    list [llength $followpins] [lsort -unique [lmap entry $followpins {lindex $entry 1}]] \
         [expr {[llength $rails] > 20}] [lsort -unique [lmap entry $rails {lrange $entry 2 end}]]
} -result {2 440 1 440}

test flow-1.5 {no zero delay on any cell arc of the block's SDF} -body {
    lassign [sdf_arcs [file join $full routed.v] fifo_bd [file join $full routed.sdf]] last zero
    set checked 0
    list [regexp {^arcs: ([0-9]+) checked, 0 zero$} $last -> checked] [expr {$checked > 300}] $zero
} -result {1 1 {}}

# ----------------------------------------------------------------------------
# Core origin
# ----------------------------------------------------------------------------

# Each core is 15.36 by 15.12 um, and its origin is given in database units.
proc core_outcomes {origins} {
    run_openroad [file join $::cases pieces.tcl] [dict create PDK_ROOT $::pdk ST_ROOT $::root \
        ST_PIECE core ST_OUT [file join $::scratch core] ST_ORIGINS $origins]
    return [lmap line [lines_of core] {
        regsub {: error the core starts at .*off the 0\.48 by 0\.42 um track grid$} $line {: off grid}
    }]
}

test flow-2.1 {core origins on the track grid pass} -body {
    core_outcomes {7680 7560 8160 7980 0 0}
} -result {{7680 7560: ok} {8160 7980: ok} {0 0: ok}}

test flow-2.2 {core origin one database unit either side in x} -body {
    core_outcomes {7681 7560 7679 7560}
} -result {{7681 7560: off grid} {7679 7560: off grid}}

test flow-2.3 {core origin one database unit either side in y} -body {
    core_outcomes {7680 7561 7680 7559}
} -result {{7680 7561: off grid} {7680 7559: off grid}}

test flow-2.4 {core origin half a pitch off in x and in y} -body {
    core_outcomes {7920 7560 7680 7770}
} -result {{7920 7560: off grid} {7680 7770: off grid}}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

lassign [run_openroad [file join $cases pieces.tcl] [dict create PDK_ROOT $pdk ST_ROOT $root \
    ST_PIECE placed ST_OUT [file join $scratch placed]]] placed_status placed_lines

test flow-3.1 {every instance placed passes} -body {
    set ::lines $placed_lines
    lsearch -inline -all -glob $placed_lines {placed all: *}
} -result {{placed all: ok}}

test flow-3.2 {an unplaced instance fails and is named} -body {
    lsearch -inline -all -glob $placed_lines {placed but invert_1: *}
} -result {{placed but invert_1: error 1 instance not placed: invert_1}}

test flow-3.3 {a row cell without an instance fails} -body {
    lsearch -inline -all -glob $placed_lines {placed no st_ac2_1: *}
} -result {{placed no st_ac2_1: error no instance of st_ac2_1 was placed}}

# ----------------------------------------------------------------------------
# Loop arcs
# ----------------------------------------------------------------------------

set loops [file join $scratch loops]
lassign [run_openroad [file join $cases pieces.tcl] [dict create PDK_ROOT $pdk ST_ROOT $root \
    ST_PIECE loops ST_OUT $loops]] loops_status loops_lines

test flow-4.1 {the ring's SDF before the pass holds zero loop arcs} -body {
    lassign [sdf_arcs [file join $cases ring.v] case_ring [file join $loops untimed.sdf]] last zero
    list [regexp {^arcs: [0-9]+ checked, [1-9][0-9]* zero$} $last] \
         [expr {"control_0/B -> control_0/Y fall max" in $zero}]
} -result {1 1}

test flow-4.2 {after the pass no arc of the ring is zero} -body {
    set ::lines $loops_lines
    list $loops_status [lsearch -inline -all -glob $loops_lines {loops: *}] \
         [lindex [sdf_arcs [file join $cases ring.v] case_ring [file join $loops timed.sdf]] 0]
} -result {0 {{loops: ok}} {arcs: 48 checked, 0 zero}}

# ----------------------------------------------------------------------------
# Kit and environment
# ----------------------------------------------------------------------------

test flow-5.1 {a kit other than ihp-sg13g2} -body {
    set environment [flow_environment [file join $scratch nokit]]
    dict set environment KIT nokit
    lassign [run_openroad $flow $environment] status lines
    list $status [lsearch -inline -all -glob $lines {flow: *}]
} -result {2 {{flow: kit 'nokit' is not supported; the library is drawn for ihp-sg13g2 only}}}

test flow-5.2 {a kit other than ihp-sg13g2 with PDK_ROOT unset} -body {
    set environment [flow_environment [file join $scratch nokit]]
    dict set environment KIT nokit
    dict unset environment PDK_ROOT
    lassign [run_openroad $flow $environment] status lines
    list $status [lsearch -inline -all -glob $lines {flow: *}]
} -result {2 {{flow: kit 'nokit' is not supported; the library is drawn for ihp-sg13g2 only}}}

test flow-5.3 {PDK_ROOT not set} -body {
    set environment [flow_environment [file join $scratch unset]]
    dict unset environment PDK_ROOT
    lassign [run_openroad $flow $environment] status lines
    list $status [lsearch -inline -all -glob $lines {flow: *}]
} -result {2 {{flow: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2}}}

test flow-5.4 {PDK_ROOT without the kit} -body {
    set environment [flow_environment [file join $scratch empty]]
    dict set environment PDK_ROOT $scratch
    lassign [run_openroad $flow $environment] status lines
    list $status [lsearch -inline -all -glob $lines {flow: *}]
} -result [list 2 [list "flow: PDK_ROOT ($scratch) does not hold ihp-sg13g2"]]

test flow-5.5 {no netlist named} -body {
    set environment [flow_environment [file join $scratch unnamed]]
    dict unset environment ST_VERILOG
    lassign [run_openroad $flow $environment] status lines
    list $status [lsearch -inline -all -glob $lines {flow: *}]
} -result {2 {{flow: ST_VERILOG is not set}}}

# ----------------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
