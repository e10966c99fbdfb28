# ----------------------------------------------------------------------------
# gatelevel.test      tests of the FIFO's gate-level test runner
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases gatelevel]
set runner  [file join $root block fifo_bd gatelevel.tcl]
set tclsh   [info nameofexecutable]
set kitfile /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
set pdk     /opt/pdk
if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
    set pdk $::env(PDK_ROOT)
}

source $runner

set scratch [exec mktemp -d]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# a case log without its banner
proc output {name} {
    set channel [open [file join $::cases $name] r]
    set lines [split [read $channel] \n]
    close $channel
    join [lsearch -all -inline -not -glob $lines "#*"] \n
}

proc judge {name} {
    gatelevel::judge [output $name] $::kitfile
}

# Run the runner on a netlist and return its exit status and output. The
# option -path replaces PATH for this run, and -sdf is handed on.
proc run {netlist args} {
    set path $::env(PATH)
    set extra {}
    foreach {option value} $args {
        switch -- $option {
            -path { set path $value }
            -sdf  { lappend extra -sdf $value }
        }
    }
    set log [file join $::scratch run.log]
    set status 0
    if {[catch {exec env PATH=$path PDK_ROOT=$::pdk KIT=ihp-sg13g2 $::tclsh $::runner \
            -netlist $netlist -cells [file join $::root verilog st_cells.v] \
            -work [file join $::scratch work] {*}$extra >& $log} message options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $message}]
    }
    set channel [open $log r]
    set output [string trim [read $channel]]
    close $channel
    list $status $output
}

# ----------------------------------------------------------------------------
# Output judge
# ----------------------------------------------------------------------------

test gatelevel-1.1 {the kit's sorry and timing-check lines pass with 64 bytes} -body {
    dict get [judge pass.out] bytes
} -result 64

test gatelevel-1.2 {a warning on the netlist} -body {
    judge warning.out
} -returnCodes error \
  -result {simulator printed: build/block/fifo_bd/routed.v:61: warning: implicit definition of wire 'g_9'.}

test gatelevel-1.3 {a warning on the kit that is not a known one} -body {
    judge kit_warning.out
} -returnCodes error -match glob -result {simulator printed: */sg13g2_stdcell.v:1003: warning: Port 3 *}

test gatelevel-1.4 {the sorry line on a file other than the kit's} -body {
    judge sorry_elsewhere.out
} -returnCodes error -result {simulator printed: verilog/st_cells.v:44: sorry: ifnone with an edge-sensitive path is not supported.}

test gatelevel-1.5 {a garbled RESULT line} -body {
    judge garbled.out
} -returnCodes error -match glob -result {RESULT line holds cycle_ns '1.3.20', not a number: *}

test gatelevel-1.6 {no RESULT line} -body {
    judge no_result.out
} -returnCodes error -result {no RESULT line in the simulator output}

test gatelevel-1.7 {63 bytes} -body {
    judge bytes_63.out
} -returnCodes error -result {63 bytes of 64 received}

test gatelevel-1.8 {one byte read wrong} -body {
    judge byte_error.out
} -returnCodes error -result {errors=1 (bench: 639.17 ns: byte 59 read 7c, sent 74)}

test gatelevel-1.9 {a run stopped by the time limit} -body {
    judge timeout.out
} -returnCodes error -result {timed out at 20000.0 ns after 17 bytes}

test gatelevel-1.10 {a RESULT line short of a field} -body {
    gatelevel::judge "RESULT bytes=64 errors=0 timeout=0 peak=2 burst=32 cycle_ns=1.320" $kitfile
} -returnCodes error -match glob -result {RESULT line has no end_ns: *}

set sdf /work/block/routed.sdf
set pass_line "RESULT bytes=64 errors=0 timeout=0 peak=2 burst=32 cycle_ns=2.170 end_ns=791.1"

test gatelevel-1.11 {a timing check skipped in the annotated SDF} -body {
    dict get [gatelevel::judge "SDF WARNING: $sdf:290: TIMINGCHECK not supported.\n$pass_line" $kitfile $sdf] cycle_ns
} -result 2.170

test gatelevel-1.12 {the same line when no SDF was annotated} -body {
    gatelevel::judge "SDF WARNING: $sdf:290: TIMINGCHECK not supported.\n$pass_line" $kitfile
} -returnCodes error -result "simulator printed: SDF WARNING: $sdf:290: TIMINGCHECK not supported."

test gatelevel-1.13 {a timing check skipped in another SDF} -body {
    gatelevel::judge "SDF WARNING: /work/other.sdf:290: TIMINGCHECK not supported.\n$pass_line" $kitfile $sdf
} -returnCodes error -result {simulator printed: SDF WARNING: /work/other.sdf:290: TIMINGCHECK not supported.}

test gatelevel-1.14 {any other SDF message} -body {
    gatelevel::judge "SDF ERROR: $sdf:9: Chosen value not defined.\n$pass_line" $kitfile $sdf
} -returnCodes error -result "simulator printed: SDF ERROR: $sdf:9: Chosen value not defined."

# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

test gatelevel-2.1 {a PATH without iverilog} -body {
    file mkdir [file join $scratch empty]
    run [file join $cases latch_enable.v] -path [file join $scratch empty]
} -result {1 {gatelevel: FAIL latch_enable.v: iverilog is not on PATH}}

test gatelevel-2.2 {a missing netlist} -body {
    run [file join $scratch routed.v]
} -match glob -result {1 {gatelevel: FAIL routed.v: no netlist */routed.v}}

test gatelevel-2.3 {the generated netlist passes} -body {
    exec $tclsh [file join $root block fifo_bd generate.tcl] [file join $scratch fifo_bd.v]
    run [file join $scratch fifo_bd.v]
} -match glob -result {0 {gatelevel: PASS fifo_bd.v: 64 bytes in order *}}

test gatelevel-2.4 {a latch gated by the next stage fails on its data} -body {
    run [file join $cases latch_enable.v]
} -match glob -result {1 {gatelevel: FAIL latch_enable.v: errors=* (bench: * byte * read *, sent *)}}

test gatelevel-2.5 {a missing SDF} -body {
    exec $tclsh [file join $root block fifo_bd generate.tcl] [file join $scratch fifo_bd.v]
    run [file join $scratch fifo_bd.v] -sdf [file join $scratch routed.sdf]
} -match glob -result {1 {gatelevel: FAIL fifo_bd.v: no SDF */routed.sdf}}

# ----------------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
