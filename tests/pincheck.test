# ----------------------------------------------------------------------------
# pincheck.test      tests of the LEF pin check
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root block fifo8 pincheck.tcl]
set cases  [file join $root tests cases pincheck]

source $script

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Run the check as a command on case files, return status and output lines.
proc run_check {args} {
    set command [list [info nameofexecutable] $::script]
    foreach argument $args {
        if {[string match -* $argument]} {
            lappend command $argument
        } else {
            lappend command [file join $::cases $argument]
        }
    }
    lappend command 2>@1

    set channel [open |$command r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "error: $message"}]
    }
    return [list $status [split [string trimright $output \n] \n]]
}

# Exit status, last line, and whether the first line matches the pattern.
proc outcome {pattern args} {
    lassign [run_check {*}$args] status lines
    return [list $status [lindex $lines end] [regexp -- $pattern [lindex $lines 0]]]
}

set pass1 {pincheck: 1 pins checked, 0 failed}
set fail1 {pincheck: 1 pins checked, 1 failed}
set error {pincheck: 0 pins checked, 1 failed}

# ----------------------------------------------------------------------------
# Metal1 tracks and rails
# ----------------------------------------------------------------------------

test pincheck-1.1 {pad on Metal1 track 2} -body {
    outcome {^PASS case_inv/A: Via1 pad at i=1 k=2, Metal2 on i=1$} -v good_k2.lef
} -result [list 0 $pass1 1]

test pincheck-1.2 {pad on Metal1 track 7} -body {
    outcome {^PASS case_inv/A: Via1 pad at i=1 k=7,} -v good_k7.lef
} -result [list 0 $pass1 1]

test pincheck-1.3 {pad on Metal1 track 1 is too near VSS} -body {
    outcome {^FAIL case_inv/A: .*k=1 is 0\.095 from the VSS rail} bad_k1.lef
} -result [list 1 $fail1 1]

test pincheck-1.4 {pad on Metal1 track 8 is too near VDD} -body {
    outcome {^FAIL case_inv/A: .*k=8 is 0\.095 from the VDD rail} bad_k8.lef
} -result [list 1 $fail1 1]

# ----------------------------------------------------------------------------
# Metal2 tracks
# ----------------------------------------------------------------------------

test pincheck-2.1 {Metal2 exactly on track} -body {
    outcome {^PASS case_inv/A: Via1 pad at i=2 k=3, Metal2 on i=2$} -v m2_on_track.lef
} -result [list 0 $pass1 1]

test pincheck-2.2 {Metal2 one grid step left of track} -body {
    outcome {^FAIL case_inv/A: Metal2 .* centred at x=0\.955, off every} m2_left.lef
} -result [list 1 $fail1 1]

test pincheck-2.3 {Metal2 one grid step right of track} -body {
    outcome {^FAIL case_inv/A: Metal2 .* centred at x=0\.965, off every} m2_right.lef
} -result [list 1 $fail1 1]

test pincheck-2.4 {Metal2 on the edge track} -body {
    outcome {^FAIL case_inv/A: Metal2 .* on track i=0, outside} m2_edge.lef
} -result [list 1 $fail1 1]

# ----------------------------------------------------------------------------
# Via1 pad on Metal1
# ----------------------------------------------------------------------------

test pincheck-3.1 {pad 0.005 short in x} -body {
    outcome {^FAIL case_inv/A: Metal1 .* holds no Via1 pad on tracks i=1\.\.2 k=2\.\.7} pad_short_x.lef
} -result [list 1 $fail1 1]

test pincheck-3.2 {pad 0.005 short in y} -body {
    outcome {^FAIL case_inv/A: Metal1 .* holds no Via1 pad} pad_short_y.lef
} -result [list 1 $fail1 1]

test pincheck-3.3 {pad exactly 0.21 by 0.29} -body {
    outcome {^PASS case_inv/A: Via1 pad at i=1 k=2,} -v pad_exact.lef
} -result [list 0 $pass1 1]

test pincheck-3.4 {pad split across two touching rects} -body {
    outcome {^PASS case_inv/A:} -v pad_split.lef
} -result [list 0 $pass1 1]

test pincheck-3.5 {pad split by a 0.005 gap} -body {
    outcome {^FAIL case_inv/A: Metal1 .* holds no Via1 pad} pad_gap.lef
} -result [list 1 $fail1 1]

test pincheck-3.6 {Metal1 arm joined only at a corner} -body {
    outcome {^FAIL case_inv/A: Metal1 0\.625 0\.945 0\.9 1\.3 holds no} pad_corner.lef
} -result [list 1 $fail1 1]

test pincheck-3.7 {RECT off the grid} -body {
    outcome {^FAIL case_inv/A: RECT at line 18 is off the 0\.005 grid} off_grid.lef
} -result [list 1 $fail1 1]

# ----------------------------------------------------------------------------
# Macros
# ----------------------------------------------------------------------------

test pincheck-4.1 {ORIGIN one grid step off} -body {
    outcome {^FAIL case_inv/A: ORIGIN is 0\.005 0, not 0 0} bad_origin.lef
} -result [list 1 $fail1 1]

test pincheck-4.2 {width one grid step past a site multiple} -body {
    outcome {^FAIL case_inv/A: SIZE width 1\.445} bad_width.lef
} -result [list 1 $fail1 1]

test pincheck-4.3 {no SIZE} -body {
    outcome {^FAIL case_inv/A: no SIZE} no_size.lef
} -result [list 1 $fail1 1]

test pincheck-4.4 {tap cell with only rails} -body {
    outcome {^PASS case_tap: no signal pins$} tap.lef
} -result [list 0 {pincheck: 0 pins checked, 0 failed} 1]

test pincheck-4.5 {two signal pins} -body {
    outcome {^PASS case_inv/A:} -v two_pins.lef
} -result [list 0 {pincheck: 2 pins checked, 0 failed} 1]

test pincheck-4.6 {counts over several files} -body {
    outcome {^FAIL case_inv/A:} good_k2.lef bad_k1.lef tap.lef
} -result [list 1 {pincheck: 2 pins checked, 1 failed} 1]

# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------

test pincheck-5.1 {missing file} -body {
    outcome {^ERROR .*absent\.lef: cannot read file} absent.lef
} -result [list 1 $error 1]

test pincheck-5.2 {no MACRO} -body {
    outcome {^ERROR .*no_macro\.lef:9: no MACRO in file$} no_macro.lef
} -result [list 1 $error 1]

test pincheck-5.3 {unknown statement} -body {
    outcome {^ERROR .*garbled_keyword\.lef:16: unknown statement WIBBLE} garbled_keyword.lef
} -result [list 1 $error 1]

test pincheck-5.4 {word in place of a number} -body {
    outcome {^ERROR .*garbled_rect\.lef:18: RECT has "wide"} garbled_rect.lef
} -result [list 1 $error 1]

test pincheck-5.5 {PIN without END} -body {
    outcome {^ERROR .*garbled_pin\.lef:22: PIN A has no END} garbled_pin.lef
} -result [list 1 $error 1]

test pincheck-5.6 {POLYGON in a pin} -body {
    outcome {^ERROR .*garbled_polygon\.lef:18: POLYGON in pin A} garbled_polygon.lef
} -result [list 1 $error 1]

test pincheck-5.7 {file cut off inside a PORT} -body {
    outcome {^ERROR .*truncated\.lef:16: PORT of A has no END} truncated.lef
} -result [list 1 $error 1]

test pincheck-5.8 {statement without its semicolon} -body {
    outcome {^ERROR .*garbled_semicolon\.lef:14: DIRECTION has no ; before USE} garbled_semicolon.lef
} -result [list 1 $error 1]

test pincheck-5.9 {error does not hide a good file} -body {
    outcome {^ERROR .*garbled_rect\.lef} garbled_rect.lef good_k2.lef
} -result [list 1 $fail1 1]

test pincheck-5.10 {no file named} -body {
    lindex [run_check] 0
} -result 2

test pincheck-5.11 {unknown option} -body {
    lindex [run_check -q good_k2.lef] 0
} -result 2

# ----------------------------------------------------------------------------
# Geometry procs
# ----------------------------------------------------------------------------

test pincheck-6.1 {pad held by overlapping rects} -body {
    pincheck::holds {{0 0 60 100} {40 0 100 100}} {0 0 100 100}
} -result 1

test pincheck-6.2 {pad not held by an L shape} -body {
    pincheck::holds {{0 0 100 50} {0 50 50 100}} {0 0 100 100}
} -result 0

test pincheck-6.3 {shared edge joins, shared corner does not} -body {
    list [llength [pincheck::pieces {{0 0 50 50} {50 0 100 50}}]] \
         [llength [pincheck::pieces {{0 0 50 50} {50 50 100 100}}]]
} -result {1 2}

test pincheck-6.4 {value finer than a nanometre} -body {
    list [pincheck::nm 0.335] [catch {pincheck::nm 0.0005}]
} -result {335 1}

cleanupTests
