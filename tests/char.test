# ----------------------------------------------------------------------------
# char.test      tests of the characteriser's reader, checks and driver
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root     [file dirname [file dirname [file normalize [info script]]]]
set cases    [file join $root tests cases char]
set tclsh    [info nameofexecutable]
set pdk      /opt/pdk
if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
    set pdk $::env(PDK_ROOT)
}

foreach file {corners cells deck ngspice measure} {
    source [file join $root char $file.tcl]
}

# The worker pool writes the kit's compact models into every .spiceinit, so
# PDK_ROOT is set for this file and put back at its end.
set saved_pdk [array get ::env PDK_ROOT]
set ::env(PDK_ROOT) $pdk

set scratch [exec mktemp -d]
set corner  {name tt process tt vdd 1.2 temp 25}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_bytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

proc write_bytes {path bytes} {
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
}

# job {folder deck_text} of a case deck, run in its own scratch folder
proc job {name} {
    list [file join $::scratch pool $name] [read_bytes [file join $::cases $name.sp]]
}

# the three tables of a side state, in the order delay, slew, energy
proc tables {state} {
    list [dict get $state delay] [dict get $state slew] [dict get $state energy]
}

# ----------------------------------------------------------------------------
# Result reader
# ----------------------------------------------------------------------------

set good_log [join {
    "Circuit: * st_c2_1 A_rise at tt"
    "tin                 =  1.050000e-09"
    "RESULT a 1.5e-10 -2"
    "RESULT b 0.6"
    "Note: Simulation executed from .control section"
} \n]

test char-1.1 {every result of a good log is read} -body {
    ngspice::results $good_log {a 2 b 1} case
} -result {a {1.5e-10 -2} b 0.6}

test char-1.2 {a missing measure} -body {
    ngspice::results "RESULT a 1 2" {a 2 b 1} case
} -returnCodes error -result {case: no result b (a measure failed or the run stopped)}

test char-1.3 {a garbled number} -body {
    ngspice::results "RESULT a 1.5e-1O" {a 1} case
} -returnCodes error -result {case: result a holds '1.5e-1O', not a number}

test char-1.4 {a value that is nan} -body {
    ngspice::results "RESULT a 1 nan" {a 2} case
} -returnCodes error -result {case: result a holds 'nan', not a finite number}

test char-1.5 {a value that is -nan} -body {
    ngspice::results "RESULT a -nan" {a 1} case
} -returnCodes error -result {case: result a holds '-nan', not a finite number}

test char-1.6 {a value that is inf} -body {
    ngspice::results "RESULT a inf 1" {a 2} case
} -returnCodes error -result {case: result a holds 'inf', not a finite number}

test char-1.7 {a key twice} -body {
    ngspice::results "RESULT a 1\nRESULT a 1" {a 1} case
} -returnCodes error -result {case: result a appears twice}

test char-1.8 {a key that was not asked for} -body {
    ngspice::results "RESULT a 1\nRESULT c 1" {a 1} case
} -returnCodes error -result {case: result c was not asked for: RESULT c 1}

test char-1.9 {a line short of a value, as after a failed measure} -body {
    ngspice::results "RESULT a 1" {a 2} case
} -returnCodes error -result {case: result a has 1 values, not 2: RESULT a 1}

test char-1.10 {a log without a RESULT line} -body {
    ngspice::results [join [lrange [split $good_log \n] 0 1] \n] {a 2} case
} -returnCodes error -result {case: no result a (a measure failed or the run stopped)}

# ----------------------------------------------------------------------------
# Worker pool
# ----------------------------------------------------------------------------

test char-2.1 {a good deck runs on one thread and its result is read} -body {
    set logs [ngspice::run_all [list [job divider]] 1]
    set folder [file join $scratch pool divider]
    list [ngspice::results [dict get $logs $folder] {middle 1} divider] \
         [lindex [split [read_bytes [file join $folder .spiceinit]] \n] 0]
} -result {{middle 0.6} {set num_threads=1}}

test char-2.2 {a run that exits with an error} -body {
    ngspice::run_all [list [job undefined_subckt]] 1
} -returnCodes error -match glob \
  -result {ngspice failed in 1 of 1 runs: */pool/undefined_subckt exited with an error}

test char-2.3 {a run that prints an Error and exits with 0} -body {
    ngspice::run_all [list [job measure_out_of_range]] 1
} -returnCodes error -match glob \
  -result {ngspice failed in 1 of 1 runs: */pool/measure_out_of_range: Error: measure  tout *}

test char-2.4 {a run without a RESULT line fails in the reader} -body {
    set logs [ngspice::run_all [list [job no_result]] 1]
    ngspice::results [dict get $logs [file join $scratch pool no_result]] {middle 1} no_result
} -returnCodes error -result {no_result: no result middle (a measure failed or the run stopped)}

test char-2.5 {one failed run among three on two workers} -body {
    ngspice::run_all [list [job divider] [job undefined_subckt] [job no_result]] 2
} -returnCodes error -match glob \
  -result {ngspice failed in 1 of 3 runs: */pool/undefined_subckt exited with an error}

# ----------------------------------------------------------------------------
# Worst side state
# ----------------------------------------------------------------------------

set first  {delay {{1 4} {5 2}} slew {{10 40} {50 20}} energy {{100 400} {500 200}}}
set second {delay {{3 2} {1 6}} slew {{30 20} {10 60}} energy {{300 200} {100 600}}}
set worst  {{{3 4} {5 6}} {{30 40} {50 60}} {{300 400} {500 600}}}

test char-3.1 {the greater delay wins at each point, with its own slew and energy} -body {
    tables [measure::worst [list $first $second]]
} -result $worst

test char-3.2 {the same in the other order} -body {
    tables [measure::worst [list $second $first]]
} -result $worst

test char-3.3 {a tie keeps the first side state} -body {
    set early {delay {{2 1}} slew {{10 10}} energy {{100 100}}}
    set late  {delay {{2 3}} slew {{20 20}} energy {{200 200}}}
    list [tables [measure::worst [list $early $late]]] \
         [tables [measure::worst [list $late $early]]]
} -result {{{{2 3}} {{10 20}} {{100 200}}} {{{2 3}} {{20 20}} {{200 200}}}}

test char-3.4 {three side states} -body {
    set third {delay {{0 0} {9 0}} slew {{0 0} {90 0}} energy {{0 0} {900 0}}}
    tables [measure::worst [list $first $third $second]]
} -result {{{3 4} {9 6}} {{30 40} {90 60}} {{300 400} {900 600}}}

test char-3.5 {no side state} -body {
    measure::worst {}
} -returnCodes error -result {no side state to take the worst of}

test char-3.6 {a side state with fewer rows} -body {
    measure::worst [list $first {delay {{3 2}} slew {{30 20}} energy {{300 200}}}]
} -returnCodes error -result {side states of one arc have tables of different sizes}

test char-3.7 {a side state with a shorter row} -body {
    measure::worst [list $first {delay {{3 2} {1}} slew {{30 20} {10}} energy {{300 200} {100}}}]
} -returnCodes error -result {side states of one arc have tables of different sizes}

test char-3.8 {a side state whose slew table alone is short} -body {
    measure::worst [list $first [dict replace $second slew {{30 20}}]]
} -returnCodes error -result {side states of one arc have tables of different sizes}

# ----------------------------------------------------------------------------
# Arc tables
# ----------------------------------------------------------------------------

# results of every grid point: tin tout tlow thigh charge quiet tstop
proc grid {point {key ""} {other ""}} {
    set found [dict create]
    for {set i 0} {$i < 5} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            dict set found t${i}_$j $point
        }
    }
    if {$key ne ""} {
        dict set found $key $other
    }
    return $found
}

set rising  {1.05e-9 1.10e-9 1.08e-9 1.14e-9 -1e-13 0 3e-9}
set falling {1.05e-9 1.10e-9 1.14e-9 1.08e-9 -1e-13 0 3e-9}

test char-4.1 {delay and slew of a rising and a falling arc} -body {
    set rise [measure::arc_tables [grid $rising] {name A_rise edge rise} $corner 1e-9]
    set fall [measure::arc_tables [grid $falling] {name A_fall edge fall} $corner 1e-9]
    lmap table [list [dict get $rise delay] [dict get $rise slew] [dict get $fall slew]] {
        format %.4g [lindex $table 4 4]
    }
} -result {0.05 0.06 0.06}

test char-4.2 {an output that crosses before its input} -body {
    measure::arc_tables [grid $rising t4_4 {1.05e-9 1.04e-9 1.08e-9 1.14e-9 -1e-13 0 3e-9}] \
        {name A_rise edge rise} $corner 1e-9
} -returnCodes error -result {arc A_rise point t4_4: the output crossed at or before the input (-1e-11 s)}

test char-4.3 {output crossings in the order of the other edge} -body {
    measure::arc_tables [grid $falling t0_3 $rising] {name A_fall edge fall} $corner 1e-9
} -returnCodes error -result {arc A_fall point t0_3: output crossings out of order}

test char-4.4 {a grid point without its result} -body {
    measure::arc_tables [dict remove [grid $rising] t2_2] {name A_rise edge rise} $corner 1e-9
} -returnCodes error -result {arc A_rise: no result t2_2}

test char-4.5 {an output that crosses together with its input} -body {
    measure::arc_tables [grid $rising t1_2 {1.05e-9 1.05e-9 1.08e-9 1.14e-9 -1e-13 0 3e-9}] \
        {name A_rise edge rise} $corner 1e-9
} -returnCodes error -result {arc A_rise point t1_2: the output crossed at or before the input (0 s)}

test char-4.6 {an output that crosses 1 fs after its input} -body {
    set tables [measure::arc_tables [grid $rising t1_2 {1.05e-9 1.051e-9 1.08e-9 1.14e-9 -1e-13 0 3e-9}] \
        {name A_rise edge rise} $corner 1e-9]
    format %.3g [lindex [dict get $tables delay] 1 2]
} -result 0.001

test char-4.7 {output crossings at one instant} -body {
    measure::arc_tables [grid $rising t3_0 {1.05e-9 1.10e-9 1.12e-9 1.12e-9 -1e-13 0 3e-9}] \
        {name A_rise edge rise} $corner 1e-9
} -returnCodes error -result {arc A_rise point t3_0: output crossings out of order}

# 0.2 pC from VDD less 0.05 pC of quiet current over the 2 ns window is
# 0.18 pJ at 1.2 V, and a rise into 0.3 pF leaves 0.432 pJ of it in the load
test char-4.8 {energy of a rising and a falling point} -body {
    set point {1.05e-9 1.10e-9 1.08e-9 1.14e-9 -2e-13 -2.5e-5 3e-9}
    set fall_point {1.05e-9 1.10e-9 1.14e-9 1.08e-9 -2e-13 -2.5e-5 3e-9}
    set rise [measure::arc_tables [grid $point] {name A_rise edge rise} $corner 1e-9]
    set fall [measure::arc_tables [grid $fall_point] {name A_fall edge fall} $corner 1e-9]
    list [format %.6g [lindex [dict get $rise energy] 0 4]] [format %.6g [lindex [dict get $fall energy] 0 4]]
} -result {-0.252 0.18}

# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

# leakage of the states !A&!B&!Y (leak0) and A&B&Y (leak1)
proc leakage {low high} {
    set states {{leak0 {A 0 B 0} 0} {leak1 {A 1 B 1} 1}}
    set result [measure::leakage [dict create leak0 $low leak1 $high] $states $::corner {A B} Y]
    dict map {key watts} $result {format %.4g $watts}
}

test char-5.1 {power of every state held} -body {
    leakage {-1e-12 0.001} {-2e-12 1.199}
} -result {!A&!B&!Y 1.2e-12 A&B&Y 2.4e-12}

test char-5.2 {an output settled at the wrong rail} -body {
    leakage {-1e-12 0.001} {-2e-12 0.0}
} -returnCodes error -result {leakage: state A&B&Y settled with Y at 0.000 V}

test char-5.3 {a high output just within 10% of VDD} -body {
    leakage {-1e-12 0.0} {-2e-12 1.081}
} -result {!A&!B&!Y 1.2e-12 A&B&Y 2.4e-12}

test char-5.4 {a high output just past 10% of VDD} -body {
    leakage {-1e-12 0.0} {-2e-12 1.079}
} -returnCodes error -result {leakage: state A&B&Y settled with Y at 1.079 V}

test char-5.5 {a low output just within 10% of VDD} -body {
    leakage {-1e-12 0.119} {-2e-12 1.2}
} -result {!A&!B&!Y 1.2e-12 A&B&Y 2.4e-12}

test char-5.6 {a low output just past 10% of VDD} -body {
    leakage {-1e-12 0.121} {-2e-12 1.2}
} -returnCodes error -result {leakage: state !A&!B&!Y settled with Y at 0.121 V}

test char-5.7 {a current just out of VDD} -body {
    leakage {-1e-18 0.0} {-2e-12 1.2}
} -result {!A&!B&!Y 1.2e-18 A&B&Y 2.4e-12}

test char-5.8 {a current just past zero into VDD} -body {
    leakage {1e-18 0.0} {-2e-12 1.2}
} -returnCodes error -result {leakage: state !A&!B&!Y draws no current from VDD (1e-18 A)}

test char-5.10 {a current of exactly zero} -body {
    leakage {0.0 0.0} {-2e-12 1.2}
} -returnCodes error -result {leakage: state !A&!B&!Y draws no current from VDD (0 A)}

test char-5.9 {a state without its result} -body {
    measure::leakage {leak0 {-1e-12 0.0}} {{leak0 {A 0 B 0} 0} {leak1 {A 1 B 1} 1}} $corner {A B} Y
} -returnCodes error -result {leakage: no result leak1}

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

set limits [file join $root signoff stlib.limits.toml]

test char-6.1 {the limits file names tt and ss} -body {
    lmap item [corners::read $limits] {
        list [dict get $item name] [dict get $item process] [dict get $item vdd] \
             [dict get $item temp] [corners::library $item]
    }
} -result {{tt tt 1.2 25 st_tt_1p20V_25C} {ss ss 1.08 125 st_ss_1p08V_125C}}

test char-6.2 {a corner the limits file does not name} -body {
    corners::find [corners::read $limits] ff
} -returnCodes error -result {corner 'ff' is not in the limits file, which names: tt, ss}

test char-6.3 {a garbled limits file} -body {
    corners::read [file join $cases garbled_limits.toml]
} -returnCodes error -match glob \
  -result {limits file */garbled_limits.toml line 11 cannot be read: vdd     = 1.2 V}

test char-6.4 {a missing limits file} -body {
    corners::read [file join $cases absent.toml]
} -returnCodes error -match glob -result {limits file */absent.toml is missing}

test char-6.5 {a corner short of vdd} -body {
    corners::read [file join $cases no_vdd_limits.toml]
} -returnCodes error -match glob -result {limits file */no_vdd_limits.toml has a corner without vdd}

test char-6.6 {a limits file without a corner} -body {
    corners::read [file join $cases no_corner_limits.toml]
} -returnCodes error -match glob -result {limits file */no_corner_limits.toml names no corner}

test char-6.7 {library name of a corner below zero} -body {
    corners::library {name cold process tt vdd 1.32 temp -40}
} -result st_cold_1p32V_m40C

# ----------------------------------------------------------------------------
# Time-step comparison
# ----------------------------------------------------------------------------

set stepcheck [interp create]
$stepcheck eval [list source [file join $root char stepcheck.tcl]]

proc greatest {coarse fine} {
    $::stepcheck eval [list stepcheck::greatest $coarse $fine]
}

test char-7.1 {the greatest difference, coarse table greater} -body {
    greatest {{0.200 0.300} {0.400 0.502}} {{0.200 0.301} {0.400 0.500}}
} -match glob -result {2.0* 1 1 0.502 0.500}

test char-7.2 {the greatest difference, fine table greater} -body {
    greatest {{0.200 0.300} {0.400 0.500}} {{0.200 0.301} {0.400 0.502}}
} -match glob -result {2.0* 1 1 0.500 0.502}

test char-7.3 {a tie keeps the first point} -body {
    greatest {{0.201 0.300}} {{0.200 0.301}}
} -match glob -result {1.0* 0 0 0.201 0.200}

test char-7.4 {tables of different sizes} -body {
    greatest {{0.2 0.3} {0.4 0.5}} {{0.2 0.3} {0.4}}
} -returnCodes error -result {tables of the two steps differ in size}

test char-7.5 {an empty table} -body {
    greatest {} {}
} -returnCodes error -result {tables of the two steps differ in size}

test char-7.6 {a garbled entry} -body {
    greatest {{0.2 0.3}} {{0.2 O.3}}
} -returnCodes error -result {table entry 'O.3' is not a number}

interp delete $stepcheck

# ----------------------------------------------------------------------------
# Driver on bad input
# ----------------------------------------------------------------------------

set sentinel "/* st_tt_1p20V_25C.lib sentinel, must survive a failed run */\n"

# Scratch tree with the characteriser, the limits file, a LEF of st_c2_1
# and a sentinel library. The netlist, when named, is a case file placed
# as the extracted netlist of st_c2_1.
proc tree {{netlist ""} {lef st_c2_1.lef}} {
    set tree [exec mktemp -d]
    file mkdir [file join $tree char] [file join $tree signoff] \
        [file join $tree build lef] [file join $tree build lib]
    foreach path [glob -directory [file join $::root char] *.tcl] {
        file copy $path [file join $tree char]
    }
    file copy [file join $::root signoff stlib.limits.toml] [file join $tree signoff]
    file mkdir [file join $tree tech]
    file copy [file join $::root tech slice.tcl] [file join $tree tech]
    file copy [file join $::cases $lef] [file join $tree build lef st_c2_1.lef]
    if {$netlist ne ""} {
        file mkdir [file join $tree build extracted]
        file copy [file join $::cases $netlist] [file join $tree build extracted st_c2_1.spice]
    }
    write_bytes [file join $tree build lib st_tt_1p20V_25C.lib] $::sentinel
    lappend ::trees $tree
    return $tree
}

# Run the driver in a tree and return its exit status, whether stderr
# matches the pattern (or stderr itself when it does not), and the state
# of build/lib. Options before the driver's arguments: -pdk PATH, -kit NAME
# (empty for none), -unset (PDK_ROOT removed) and -script NAME (a script
# of char/ other than characterise.tcl).
proc drive {tree pattern args} {
    set environment [list PDK_ROOT=$::pdk KIT=ihp-sg13g2]
    set script characterise.tcl
    while {[lindex $args 0] in {-pdk -kit -unset -script}} {
        set args [lassign $args option]
        switch -- $option {
            -pdk    { set args [lassign $args value]; lset environment 0 PDK_ROOT=$value }
            -kit    { set args [lassign $args value]; lset environment 1 KIT=$value }
            -unset  { lset environment 0 "-uPDK_ROOT" }
            -script { set args [lassign $args script] }
        }
    }
    set errors [file join $tree stderr.txt]
    set status 0
    if {[catch {exec env {*}$environment $::tclsh [file join $tree char $script] \
            {*}$args 2> $errors} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $output}]
    }
    set text [string trim [read_bytes $errors]]
    set matched [expr {[string match $pattern $text] ? "matched" : $text}]
    return [list $status $matched [library $tree]]
}

# sentinel when build/lib holds only the sentinel with its bytes unchanged
proc library {tree} {
    set folder [file join $tree build lib]
    set names [lsort [glob -nocomplain -tails -directory $folder *]]
    if {$names eq "st_tt_1p20V_25C.lib" && [read_bytes [file join $folder $names]] eq $::sentinel} {
        return sentinel
    }
    return [list changed $names]
}

set trees {}

test char-8.1 {no cell named} -body {
    drive [tree] {characterise: usage: tclsh char/characterise.tcl *}
} -result {1 matched sentinel}

test char-8.2 {an unknown cell} -body {
    drive [tree] {characterise: cell 'nocell' has no characterisation description (known: *)} nocell
} -result {1 matched sentinel}

test char-8.3 {a corner the limits file does not name} -body {
    drive [tree] {characterise: corner 'ff' is not in the limits file, which names: tt, ss} \
        -corner ff st_c2_1
} -result {1 matched sentinel}

test char-8.4 {a missing limits file} -body {
    set tree [tree]
    file delete [file join $tree signoff stlib.limits.toml]
    drive $tree {characterise: limits file */signoff/stlib.limits.toml is missing} st_c2_1
} -result {1 matched sentinel}

test char-8.5 {a garbled limits file} -body {
    set tree [tree]
    file copy -force [file join $cases garbled_limits.toml] [file join $tree signoff stlib.limits.toml]
    drive $tree {characterise: limits file * line 11 cannot be read: *} st_c2_1
} -result {1 matched sentinel}

test char-8.6 {a PDK_ROOT without the kit} -body {
    set tree [tree]
    drive $tree "characterise: PDK_ROOT ($tree) does not hold ihp-sg13g2" -pdk $tree st_c2_1
} -result {1 matched sentinel}

test char-8.7 {a missing LEF} -body {
    set tree [tree tied_st_c2_1.spice]
    file delete [file join $tree build lef st_c2_1.lef]
    drive $tree {characterise: no LEF of st_c2_1 (*/build/lef/st_c2_1.lef); run make first} st_c2_1
} -result {1 matched sentinel}

test char-8.8 {a missing extracted netlist} -body {
    drive [tree] {characterise: no extracted netlist for st_c2_1 (*/build/extracted/st_c2_1.spice);*} \
        st_c2_1
} -result {1 matched sentinel}

test char-8.9 {a garbled extracted netlist stops every ngspice run} -body {
    drive [tree garbled_st_c2_1.spice] {characterise: ngspice failed in 6 of 6 runs: *exited with an error*} \
        -corner tt st_c2_1
} -result {1 matched sentinel}

test char-8.10 {an output that never switches leaves a measure untaken} -body {
    drive [tree tied_st_c2_1.spice] \
        {characterise: ngspice failed in 8 of 12 runs: */arc?: Error: measure  tout *} st_c2_1
} -result {1 matched sentinel}

test char-8.11 {a cell named twice} -body {
    drive [tree garbled_st_c2_1.spice] {characterise: cell 'st_c2_1' is named more than once} \
        -corner tt st_c2_1 st_c2_1
} -result {1 matched sentinel}

test char-8.12 {a corner named twice} -body {
    drive [tree garbled_st_c2_1.spice] {characterise: corner 'tt' is named more than once} \
        -corner tt -corner tt st_c2_1
} -result {1 matched sentinel}

test char-8.13 {an extracted netlist without the subcircuit} -body {
    drive [tree longer_name_st_c2_1.spice] \
        {characterise: extracted netlist */build/extracted/st_c2_1.spice holds no subcircuit st_c2_1} \
        -corner tt st_c2_1
} -result {1 matched sentinel}

test char-8.14 {a LEF that OpenROAD cannot read} -body {
    drive [tree tied_st_c2_1.spice garbled_st_c2_1.lef] \
        {characterise: OpenROAD could not read the LEF: *ODB-0292*} -corner tt st_c2_1
} -result {1 matched sentinel}

test char-8.15 {a LEF without the macro} -body {
    drive [tree tied_st_c2_1.spice no_macro_st_c2_1.lef] \
        {characterise: OpenROAD found no macro st_c2_1 in its LEF} -corner tt st_c2_1
} -result {1 matched sentinel}

test char-8.16 {an arc whose input already stands at its edge's level} -body {
    set tree [tree tied_st_c2_1.spice]
    set path [file join $tree char cells.tcl]
    set text [read_bytes $path]
    set from {related A sense positive_unate when B  start {A 0 B 0}}
    set to   {related A sense positive_unate when B  start {A 1 B 0}}
    if {[string first $from $text] < 0} {
        error "cells.tcl no longer holds the arc A_rise of st_c2_1 as this case expects"
    }
    write_bytes $path [string map [list $from $to] $text]
    drive $tree {characterise: arc A_rise of st_c2_1: A is already 1 before its edge} -corner tt st_c2_1
} -result {1 matched sentinel}

# ----------------------------------------------------------------------------
# Static sequence
# ----------------------------------------------------------------------------

# A rises and falls once with Y held, after holds of 0.1 nA and 0.3 nA. The
# input energy of an edge is the energy from VDD over its 1.5 ns window less
# the quiet current of the hold before it.
set rise_fall {
    {hold hold0 {A 0} 0}
    {edge edge1 A rise 0 1.5e-9}
    {hold hold1 {A 1} 0}
    {edge edge2 A fall 0 1.5e-9}
    {hold hold2 {A 0} 0}
}
set rise_fall_found {
    hold0 -1e-10 edge1 {-2.4e-15 -1e-15} hold1 -3e-10 edge2 {3.6e-15 -5e-16} hold2 -1e-10
}

proc static {found events {inputs A}} {
    set result [measure::static $found $events $::corner $inputs Y]
    dict map {kind figures} $result {
        dict map {input edges} $figures {
            dict map {edge value} $edges {format %.6g $value}
        }
    }
}

test char-9.1 {pin capacitance and input energy of one rise and one fall} -body {
    static $rise_fall_found $rise_fall
} -result {capacitance {A {rise 0.002 fall 0.003}} input_energy {A {rise 0.00119982 fall 0.00059946}}}

test char-9.2 {the same with the two quiet currents swapped} -body {
    static [dict replace $rise_fall_found hold0 -3e-10 hold1 -1e-10] $rise_fall
} -result {capacitance {A {rise 0.002 fall 0.003}} input_energy {A {rise 0.00119946 fall 0.00059982}}}

# a second rise of A that moves Y counts for capacitance but not for energy
test char-9.3 {an edge visited twice, once moving the output} -body {
    set events [concat $rise_fall {{edge edge3 A rise 1 1.5e-9} {hold hold3 {A 1} 1}}]
    set found [dict merge $rise_fall_found {edge3 {-3.6e-15 -9e-15} hold3 -1e-10}]
    static $found $events
} -result {capacitance {A {rise 0.0025 fall 0.003}} input_energy {A {rise 0.00119982 fall 0.00059946}}}

test char-9.4 {an input that never moves} -body {
    static $rise_fall_found $rise_fall {A B}
} -returnCodes error -result {static sequence never moves B (rise)}

test char-9.5 {an input that only falls} -body {
    static $rise_fall_found [lreplace $rise_fall 1 1 {edge edge1 A fall 0 1.5e-9}]
} -returnCodes error -result {static sequence never moves A (rise)}

test char-9.6 {an input that rises only while the output moves} -body {
    static $rise_fall_found [lreplace $rise_fall 1 1 {edge edge1 A rise 1 1.5e-9}]
} -returnCodes error -result {static sequence never moves A (rise) without moving Y}

test char-9.7 {an edge without its result} -body {
    static [dict remove $rise_fall_found edge2] $rise_fall
} -returnCodes error -result {static sequence: no result edge2}

test char-9.8 {an event of unknown kind} -body {
    static [dict merge $rise_fall_found {wait3 1}] [concat $rise_fall {{wait wait3}}]
} -returnCodes error -result {static sequence: unknown event wait}

# ----------------------------------------------------------------------------
# Kit and PDK_ROOT
# ----------------------------------------------------------------------------

test char-10.1 {characterise refuses another kit and names it} -body {
    drive [tree] {characterise: kit 'nokit' is not supported; the library is drawn for ihp-sg13g2 only} \
        -kit nokit st_c2_1
} -result {1 matched sentinel}

test char-10.2 {characterise with PDK_ROOT not set} -body {
    drive [tree] {characterise: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2} \
        -unset st_c2_1
} -result {1 matched sentinel}

test char-10.3 {characterise with an empty PDK_ROOT} -body {
    drive [tree] {characterise: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2} \
        -pdk "" st_c2_1
} -result {1 matched sentinel}

test char-10.4 {characterise takes an empty KIT for ihp-sg13g2} -body {
    drive [tree] {characterise: no extracted netlist for st_c2_1 *} -kit "" -corner tt st_c2_1
} -result {1 matched sentinel}

test char-10.5 {stepcheck refuses another kit and names it} -body {
    drive [tree] {stepcheck: kit 'nokit' is not supported; the library is drawn for ihp-sg13g2 only} \
        -script stepcheck.tcl -kit nokit st_c2_1 1 tt
} -result {1 matched sentinel}

test char-10.6 {stepcheck with PDK_ROOT not set} -body {
    drive [tree] {stepcheck: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2} \
        -script stepcheck.tcl -unset st_c2_1 1 tt
} -result {1 matched sentinel}

test char-10.7 {stepcheck with a PDK_ROOT without the kit} -body {
    set tree [tree]
    drive $tree "stepcheck: PDK_ROOT ($tree) does not hold ihp-sg13g2" \
        -script stepcheck.tcl -pdk $tree st_c2_1 1 tt
} -result {1 matched sentinel}

# ----------------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------------

foreach tree $trees {
    file delete -force $tree
}
file delete -force $scratch
if {[llength $saved_pdk]} {
    set ::env(PDK_ROOT) [lindex $saved_pdk 1]
} else {
    unset ::env(PDK_ROOT)
}
cleanupTests
