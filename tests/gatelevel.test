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
# option -path replaces PATH for this run, -kit and -pdk replace KIT and
# PDK_ROOT (an empty value unsets it), and -sdf is handed on.
proc run {netlist args} {
    set environment [dict create PATH $::env(PATH) PDK_ROOT $::pdk KIT ihp-sg13g2]
    set extra {}
    foreach {option value} $args {
        switch -- $option {
            -path { dict set environment PATH $value }
            -kit  { dict set environment KIT $value }
            -pdk  { dict set environment PDK_ROOT $value }
            -sdf  { lappend extra -sdf $value }
            default { error "run: unknown option $option" }
        }
    }
    set command [list env -u KIT -u PDK_ROOT]
    dict for {name value} $environment {
        if {$value ne ""} {
            lappend command $name=$value
        }
    }
    set log [file join $::scratch run.log]
    set status 0
    if {[catch {exec {*}$command $::tclsh $::runner \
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

test gatelevel-1.15 {a burst one short of its count} -body {
    gatelevel::judge "RESULT bytes=64 errors=0 timeout=0 peak=2 burst=31 cycle_ns=2.170 end_ns=791.1" $kitfile
} -returnCodes error -result {31 bytes of 32 received at full rate}

test gatelevel-1.16 {a peak of one byte} -body {
    gatelevel::judge "RESULT bytes=64 errors=0 timeout=0 peak=1 burst=32 cycle_ns=2.170 end_ns=791.1" $kitfile
} -returnCodes error -result {never more than 1 byte held, so the FIFO was not filled}

test gatelevel-1.17 {a cycle of zero} -body {
    list [catch {gatelevel::judge "RESULT bytes=64 errors=0 timeout=0 peak=2 burst=32 cycle_ns=0 end_ns=791.1" $kitfile} zero] $zero \
         [catch {gatelevel::judge "RESULT bytes=64 errors=0 timeout=0 peak=2 burst=32 cycle_ns=0.000 end_ns=791.1" $kitfile} zeros] $zeros
} -result {1 {no cycle time measured} 1 {no cycle time measured}}

test gatelevel-1.18 {the least cycle that is measured} -body {
    dict get [gatelevel::judge "RESULT bytes=64 errors=0 timeout=0 peak=2 burst=32 cycle_ns=0.001 end_ns=791.1" $kitfile] cycle_ns
} -result 0.001

test gatelevel-1.19 {two RESULT lines, even two passing ones} -body {
    gatelevel::judge "$pass_line\n$pass_line" $kitfile
} -returnCodes error -result {2 RESULT lines}

test gatelevel-1.20 {a RESULT line with an unknown key} -body {
    gatelevel::judge "$pass_line stalls=0" $kitfile
} -returnCodes error -result "RESULT line cannot be read: $pass_line stalls=0"

test gatelevel-1.21 {a count with a fraction} -body {
    gatelevel::judge "RESULT bytes=64.0 errors=0 timeout=0 peak=2 burst=32 cycle_ns=2.170 end_ns=791.1" $kitfile
} -returnCodes error -match glob -result {RESULT line holds bytes '64.0', not a number: *}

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
    exec env -u KIT $tclsh [file join $root block fifo_bd generate.tcl] [file join $scratch fifo_bd.v]
    run [file join $scratch fifo_bd.v]
} -match glob -result {0 {gatelevel: PASS fifo_bd.v: 64 bytes in order *}}

test gatelevel-2.4 {a latch gated by the next stage fails on its data} -body {
    run [file join $cases latch_enable.v]
} -match glob -result {1 {gatelevel: FAIL latch_enable.v: errors=* (bench: * byte * read *, sent *)}}

test gatelevel-2.5 {a missing SDF} -body {
    exec env -u KIT $tclsh [file join $root block fifo_bd generate.tcl] [file join $scratch fifo_bd.v]
    run [file join $scratch fifo_bd.v] -sdf [file join $scratch routed.sdf]
} -match glob -result {1 {gatelevel: FAIL fifo_bd.v: no SDF */routed.sdf}}

# Stand-ins for the simulator come first on PATH. The netlist need not
# exist for them, but the runner looks for it first.
proc standin {folder} {
    return [file join $::cases $folder]:$::env(PATH)
}

test gatelevel-2.6 {iverilog exits with a fault after a passing line} -body {
    exec env -u KIT $tclsh [file join $root block fifo_bd generate.tcl] [file join $scratch fifo_bd.v]
    run [file join $scratch fifo_bd.v] -path [standin iverilog_fails]
} -result {1 {gatelevel: FAIL fifo_bd.v: iverilog exited with status 1: RESULT bytes=64 errors=0 timeout=0 peak=2 burst=32 cycle_ns=2.170 end_ns=791.1}}

test gatelevel-2.7 {iverilog exits with a fault and no message} -body {
    exec env -u KIT $tclsh [file join $root block fifo_bd generate.tcl] [file join $scratch fifo_bd.v]
    run [file join $scratch fifo_bd.v] -path [standin iverilog_silent]
} -result {1 {gatelevel: FAIL fifo_bd.v: iverilog exited with status 1 without a message}}

test gatelevel-2.8 {vvp exits with a fault after a passing line} -body {
    exec env -u KIT $tclsh [file join $root block fifo_bd generate.tcl] [file join $scratch fifo_bd.v]
    run [file join $scratch fifo_bd.v] -path [standin vvp_fails]
} -result {1 {gatelevel: FAIL fifo_bd.v: vvp exited with status 1}}

# ----------------------------------------------------------------------------
# Kit and PDK_ROOT
# ----------------------------------------------------------------------------

test gatelevel-3.1 {a kit other than ihp-sg13g2} -body {
    run [file join $cases latch_enable.v] -kit nokit
} -result {2 {gatelevel: kit 'nokit' is not supported; the library is drawn for ihp-sg13g2 only}}

test gatelevel-3.2 {a kit other than ihp-sg13g2 with PDK_ROOT unset} -body {
    run [file join $cases latch_enable.v] -kit nokit -pdk ""
} -result {2 {gatelevel: kit 'nokit' is not supported; the library is drawn for ihp-sg13g2 only}}

test gatelevel-3.3 {PDK_ROOT not set} -body {
    run [file join $cases latch_enable.v] -pdk ""
} -result {2 {gatelevel: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2}}

test gatelevel-3.4 {PDK_ROOT without the kit} -body {
    run [file join $cases latch_enable.v] -pdk $cases
} -result [list 2 "gatelevel: PDK_ROOT ($cases) does not hold ihp-sg13g2"]

test gatelevel-3.5 {KIT unset means ihp-sg13g2} -body {
    run [file join $scratch routed.v] -kit ""
} -match glob -result {1 {gatelevel: FAIL routed.v: no netlist */routed.v}}

# ----------------------------------------------------------------------------
# GasP lane
# ----------------------------------------------------------------------------

# The generated netlist with one supply-strength assign planted before its
# endmodule, written to the scratch folder as NAME.v; returns its path.
proc planted {name assign} {
    set clean [file join $::scratch fifo_bd.v]
    exec env -u KIT $::tclsh [file join $::root block fifo_bd generate.tcl] $clean
    set channel [open $clean r]
    set text [read $channel]
    close $channel
    set at [string last "endmodule" $text]
    if {$at < 0} {
        error "planted: the generated netlist has no endmodule"
    }
    set path [file join $::scratch $name.v]
    set channel [open $path w]
    puts -nonewline $channel "[string range $text 0 $at-1]    assign (supply1, supply0) $assign;\n[string range $text $at end]"
    close $channel
    return $path
}

test gatelevel-4.1 {a GasP wire held low through reset fails} -body {
    run [planted gasp_wire_low "gasp_wire\[4\] = 1'b0"]
} -result {1 {gatelevel: FAIL gasp_wire_low.v: errors=2 (bench: 20.00 ns: reset left a wire of the GasP lane other than high)}}

test gatelevel-4.2 {a G of the GasP lane held high through reset fails} -body {
    run [planted gasp_enable_high "gasp_enable\[2\] = 1'b1"]
} -result {1 {gatelevel: FAIL gasp_enable_high.v: errors=2 (bench: 20.00 ns: reset left a G of the GasP lane other than low)}}

test gatelevel-4.3 {a G of the GasP lane that rises after reset fails} -body {
    run [planted gasp_enable_late "gasp_enable\[2\] = ain"]
} -match glob -result {1 {gatelevel: FAIL gasp_enable_late.v: errors=* (bench: * ns: the GasP lane moved after reset)}}

# ----------------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
