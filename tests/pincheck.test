# ----------------------------------------------------------------------------
# pincheck.test      tests of the LEF pin check
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tech pincheck.tcl]
set cases  [file join $root tests cases pincheck]
set kit    ihp-sg13g2
set pdk    /opt/pdk
if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
    set pdk $::env(PDK_ROOT)
}

source $script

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

# Run the check under OpenROAD on case files. Options: -cells LIST (case_inv
# unless given), -v, -set NAME VALUE and -unset NAME for the environment.
proc run_check {args} {
    set environment [dict create ST_CELLS case_inv ST_VERBOSE 0 PDK_ROOT $::pdk KIT $::kit]
    set removed {}
    set files {}
    while {[llength $args]} {
        set args [lassign $args word]
        switch -glob -- $word {
            -cells  { set args [lassign $args value]; dict set environment ST_CELLS $value }
            -v      { dict set environment ST_VERBOSE 1 }
            -set    { set args [lassign $args name value]; dict set environment $name $value }
            -unset  { set args [lassign $args name]; dict unset environment $name; lappend removed $name }
            -*      { error "run_check: unknown option $word" }
            default { lappend files [file join $::cases $word] }
        }
    }
    dict set environment ST_LEFS [join $files]

    set command [list env]
    foreach name $removed {
        lappend command -u $name
    }
    dict for {name value} $environment {
        lappend command $name=$value
    }
    lappend command openroad -no_init -no_splash -exit $::script
    return [run_command $command]
}

# Exit status, last line, and whether the first of the check's own PASS,
# FAIL and ERROR lines matches the pattern. OpenROAD's messages around them
# are left out.
proc outcome {pattern args} {
    lassign [run_check {*}$args] status lines
    set verdicts [lsearch -all -inline -regexp $lines {^(PASS|FAIL|ERROR) }]
    return [list $status [lindex $lines end] [regexp -- $pattern [lindex $verdicts 0]]]
}

# whether any line of the last run matches the pattern
proc said {pattern} {
    return [expr {[lsearch -regexp $::lines $pattern] >= 0}]
}

set pass1  {pincheck: 1 pins checked, 0 failed}
set fail1  {pincheck: 1 pins checked, 1 failed}
set error  {pincheck: 0 pins checked, 1 failed}
set unread {pincheck: 0 pins checked, 2 failed}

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

test pincheck-2.5 {Metal2 on the last interior track} -body {
    outcome {^PASS case_inv/A: Via1 pad at i=2 k=3, Metal2 on i=2$} -v m2_last.lef
} -result [list 0 $pass1 1]

test pincheck-2.6 {Metal2 on the track one past the last} -body {
    outcome {^FAIL case_inv/A: Metal2 RECT 1\.82 0\.9 2\.02 1\.62 is on track i=4, outside the interior tracks i=1\.\.3$} \
        m2_past_last.lef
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
    outcome {^FAIL case_inv/A: Metal1 RECT 0\.333 0\.735 0\.625 0\.945 is off the 0\.005 grid} off_grid.lef
} -result [list 1 $fail1 1]

test pincheck-3.8 {RECT finer than a database unit} -body {
    outcome {^FAIL case_inv/A: } fine_rect.lef
} -result [list 1 $fail1 1]

# ----------------------------------------------------------------------------
# Macros and the cell list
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
    outcome {^PASS case_tap: no signal pins$} -cells case_tap tap.lef
} -result [list 0 {pincheck: 0 pins checked, 0 failed} 1]

test pincheck-4.5 {two signal pins} -body {
    outcome {^PASS case_inv/A:} -v two_pins.lef
} -result [list 0 {pincheck: 2 pins checked, 0 failed} 1]

test pincheck-4.6 {counts over several files} -body {
    outcome {^FAIL case_inv/A:} -cells {case_inv case_tap} good_k2.lef bad_k1.lef tap.lef
} -result [list 1 {pincheck: 2 pins checked, 1 failed} 1]

test pincheck-4.7 {pin with no Metal1 shape} -body {
    outcome {^FAIL case_inv/A: no Metal1 shape} no_metal1.lef
} -result [list 1 $fail1 1]

test pincheck-4.8 {pin with no Metal2 shape} -body {
    outcome {^FAIL case_inv/A: no Metal2 shape} no_metal2.lef
} -result [list 1 $fail1 1]

test pincheck-4.9 {listed cell missing from the LEF} -body {
    list {*}[outcome {^PASS case_tap: no signal pins$} -cells {case_inv case_tap case_buf} missing_cell.lef] \
         [said {^FAIL case_buf: no MACRO case_buf in the LEF files read$}]
} -result [list 1 $fail1 1 1]

test pincheck-4.10 {macro missing from the cell list} -body {
    outcome {^FAIL case_tap: MACRO in .*tap\.lef is not in the cell list} good_k2.lef tap.lef
} -result [list 1 $fail1 1]

test pincheck-4.11 {VIA in a pin} -body {
    outcome {^FAIL case_inv/A: VIA at .* is not judged, only RECT$} pin_via.lef
} -result [list 1 $fail1 1]

# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------

test pincheck-5.1 {missing file} -body {
    list {*}[outcome {^ERROR .*absent\.lef: OpenROAD did not read the file} absent.lef] \
         [said {absent\.lef does not exist}]
} -result [list 1 $unread 1 1]

test pincheck-5.2 {no MACRO} -body {
    list {*}[outcome {^ERROR .*no_macro\.lef: no MACRO in file$} no_macro.lef] \
         [said {^FAIL case_inv: no MACRO case_inv in the LEF files read$}]
} -result [list 1 $unread 1 1]

test pincheck-5.3 {unknown statement} -body {
    list {*}[outcome {^ERROR .*garbled_keyword\.lef: OpenROAD did not read the file} garbled_keyword.lef] \
         [said {error in file .*garbled_keyword\.lef at line 16, on token WIBBLE}]
} -result [list 1 $unread 1 1]

test pincheck-5.4 {word in place of a number} -body {
    list {*}[outcome {^ERROR .*garbled_rect\.lef: OpenROAD did not read the file} garbled_rect.lef] \
         [said {error in file .*garbled_rect\.lef at line 18, on token wide}]
} -result [list 1 $unread 1 1]

test pincheck-5.5 {PIN without END} -body {
    list {*}[outcome {^ERROR .*garbled_pin\.lef: OpenROAD did not read the file} garbled_pin.lef] \
         [said {error in file .*garbled_pin\.lef at line 22, on token PIN}]
} -result [list 1 $unread 1 1]

test pincheck-5.6 {POLYGON in a pin} -body {
    outcome {^FAIL case_inv/A: POLYGON on Metal1 is not judged, only RECT$} garbled_polygon.lef
} -result [list 1 $fail1 1]

test pincheck-5.7 {file cut off inside a PORT} -body {
    list {*}[outcome {^ERROR .*truncated\.lef: OpenROAD did not read the file} truncated.lef] \
         [said {error in file .*truncated\.lef}]
} -result [list 1 $unread 1 1]

test pincheck-5.8 {statement without its semicolon} -body {
    list {*}[outcome {^ERROR .*garbled_semicolon\.lef: OpenROAD did not read the file} garbled_semicolon.lef] \
         [said {error in file .*garbled_semicolon\.lef at line 15, on token USE}]
} -result [list 1 $unread 1 1]

test pincheck-5.9 {error does not hide a good file} -body {
    outcome {^ERROR .*garbled_rect\.lef} garbled_rect.lef good_k2.lef
} -result [list 1 $fail1 1]

test pincheck-5.10 {no file named} -body {
    lindex [run_check] 0
} -result 2

test pincheck-5.11 {verbose flag other than 0 or 1} -body {
    lindex [run_check -set ST_VERBOSE -q good_k2.lef] 0
} -result 2

test pincheck-5.12 {no cell list} -body {
    lindex [run_check -unset ST_CELLS good_k2.lef] 0
} -result 2

test pincheck-5.13 {PDK_ROOT not set} -body {
    run_check -unset PDK_ROOT good_k2.lef
} -result {2 {{pincheck: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2}}}

test pincheck-5.14 {PDK_ROOT without the kit} -body {
    run_check -set PDK_ROOT $cases good_k2.lef
} -result [list 2 [list "pincheck: PDK_ROOT ($cases) does not hold ihp-sg13g2"]]

test pincheck-5.20 {a kit folder without the technology LEF} -setup {
    set empty [exec mktemp -d]
    file mkdir [file join $empty ihp-sg13g2]
} -body {
    list {*}[outcome {^ERROR .*sg13g2_tech\.lef: OpenROAD did not read the kit's technology LEF} \
                 -set PDK_ROOT $empty good_k2.lef] \
         [said {sg13g2_tech\.lef does not exist}]
} -cleanup {
    file delete -force $empty
} -result [list 1 $error 1 1]

test pincheck-5.15 {a kit other than ihp-sg13g2} -body {
    run_check -set KIT nokit good_k2.lef
} -result {2 {{pincheck: kit 'nokit' is not supported; the library is drawn for ihp-sg13g2 only}}}

test pincheck-5.18 {a kit other than ihp-sg13g2 with PDK_ROOT and the files unset} -body {
    run_check -set KIT nokit -unset PDK_ROOT -unset ST_CELLS
} -result {2 {{pincheck: kit 'nokit' is not supported; the library is drawn for ihp-sg13g2 only}}}

test pincheck-5.19 {the pin check through make names the kit} -body {
    lassign [run_command [list env KIT=nokit PDK_ROOT=$pdk make --no-print-directory -C $root -o build/lef/st_c2_1.lef \
        -o build/lef/st_ac2_1.lef -o build/lef/st_tap_1.lef -o build/lef/st_fill_1.lef -o build/lef/st_sstfb_1.lef \
        -o build/lef/st_gasp_1.lef pincheck]] status lines
    list [expr {$status != 0}] [llength [lsearch -all -glob $lines "*kit 'nokit' is not supported*"]]
} -result {1 1}

test pincheck-5.16 {the same file name twice} -body {
    outcome {^ERROR .*good_k2\.lef: a LEF named good_k2 was read already} good_k2.lef good_k2.lef
} -result [list 1 $fail1 1]

test pincheck-5.17 {run by tclsh instead of OpenROAD} -body {
    list [lindex [run_command [list [info nameofexecutable] $script]] 0] \
         [said {must run under it}]
} -result {2 1}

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

test pincheck-6.4 {plan value finer than a database unit} -body {
    list [pincheck::dbu 0.335] [catch {pincheck::dbu 0.0005}]
} -result {335 1}

cleanupTests
