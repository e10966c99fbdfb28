# ----------------------------------------------------------------------------
# liberty.test      Liberty writer and specify block through OpenSTA
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases char]
set reader [file join $cases read_liberty.tcl]

foreach file {corners cells measure liberty} {
    source [file join $root char $file.tcl]
}

set scratch [exec mktemp -d]
set corner  {name tt process tt vdd 1.2 temp 25}
set sizes   {st_c2_1 {3.36 3.78} st_ac2_1 {4.32 3.78}}

# delay of each arc at the first grid point; every table rises by 0.1 ns
# a slew step and 0.01 ns a load step from there
set bases {
    st_c2_1  {A_rise 0.20 A_fall 0.30 B_rise 0.25 B_fall 0.35}
    st_ac2_1 {A_rise 0.40 P_rise 0.45 A_fall 0.50}
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc grid {base slope_slew slope_load} {
    set rows {}
    for {set i 0} {$i < 5} {incr i} {
        set row {}
        for {set j 0} {$j < 5} {incr j} {
            lappend row [expr {$base + $slope_slew * $i + $slope_load * $j}]
        }
        lappend rows $row
    }
    return $rows
}

# synthetic figures of one cell, in the form the driver hands the writer
proc figures {cell} {
    set description [cells::describe $cell]
    set inputs [dict get $description inputs]
    set output [dict get $description output]

    set leakage [dict create]
    foreach level [cells::levels $inputs] {
        foreach state [cells::reachable $cell $level] {
            dict set leakage [measure::state_key $inputs $level $output $state] 2.5e-12
        }
    }

    set capacitance [dict create]
    set input_energy [dict create]
    foreach input $inputs {
        dict set capacitance $input {rise 0.0021 fall 0.0019}
        dict set input_energy $input {rise 0.0004 fall 0.0003}
    }

    set arcs {}
    set names {}
    foreach arc [dict get $description arcs] {
        set name [dict get $arc name]
        if {$name in $names} continue
        lappend names $name
        set base [dict get $::bases $cell $name]
        lappend arcs [dict merge $arc [dict create \
            delay  [grid $base 0.1 0.01] \
            slew   [grid [expr {2 * $base}] 0.2 0.02] \
            energy [grid 0.001 0.0005 0.002]]]
    }
    return [dict create capacitance $capacitance input_energy $input_energy \
        arcs $arcs leakage $leakage]
}

# Read a library in OpenSTA and return its exit status, every line that
# holds Warning or Error, and the cells it found.
proc read_back {path} {
    set status 0
    if {[catch {exec env ST_LIB=$path sta -no_init -no_splash -exit $::reader 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $output}]
    }
    set complaints {}
    set cells {}
    foreach line [split $output \n] {
        if {[regexp {Warning|Error} $line]} {
            lappend complaints $line
        } elseif {[regexp {^CELL (\S+)$} $line -> cell]} {
            lappend cells $cell
        }
    }
    return [list $status $complaints [lsort $cells]]
}

# ----------------------------------------------------------------------------
# Writer read back by OpenSTA
# ----------------------------------------------------------------------------

set library [file join $scratch st_tt_1p20V_25C.lib]
set cells   {st_c2_1 st_ac2_1}
set all     [dict create]
foreach cell $cells {
    dict set all $cell [figures $cell]
}
liberty::write $library st_tt_1p20V_25C $corner $cells $all $sizes

test liberty-1.1 {the written library is read with no warning} -body {
    read_back $library
} -result {0 {} {st_ac2_1 st_c2_1}}

# OpenSTA takes a simple attribute without its semicolon, so that is
# checked on the text
test liberty-1.2 {library name, one group a cell and an arc, every attribute closed} -body {
    set text [read_text $library]
    list [regexp {\nlibrary \(st_tt_1p20V_25C\) \{} $text] \
         [regexp -all {\n  cell \(st_c2_1\) \{} $text] \
         [regexp -all {\n  cell \(st_ac2_1\) \{} $text] \
         [regexp -all {\n      timing \(\) \{} $text] \
         [regexp -all -line {^\s*\w+ : .*[^;\\]$} $text]
} -result {1 1 1 7 0}

test liberty-1.3 {a garbled library is refused by the same reader} -body {
    lassign [read_back [file join $cases garbled.lib]] status complaints found
    list $status [regexp {^Error} [lindex $complaints 0]] $found
} -result {1 1 {}}

test liberty-1.4 {a timing group without its cell_rise is warned of} -body {
    set broken [file join $scratch broken.lib]
    write_text $broken [string map {cell_rise cell_rize} [read_text $library]]
    lassign [read_back $broken] status complaints found
    list $status [llength $complaints] [regexp {^Warning} [lindex $complaints 0]] $found
} -result {0 4 1 {st_ac2_1 st_c2_1}}

# ----------------------------------------------------------------------------
# Forms of state
# ----------------------------------------------------------------------------

# Run Yosys on a library and return its exit status and the first line
# that holds ERROR or Warning, or the number of cells it imported.
proc yosys_read {path option} {
    set status 0
    if {[catch {exec yosys -p "read_liberty $option $path; ls" 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $output}]
    }
    foreach line [split $output \n] {
        if {[regexp {ERROR|Warning} $line]} {
            return [list $status [string trim $line]]
        }
    }
    if {[regexp {Imported (\d+) cell types} $output -> count]} {
        return [list $status "$count cells"]
    }
    return [list $status "no cells"]
}

# st_c2_1 as a latch that is open while its inputs agree
proc latch_form {text} {
    set start [string first "  cell (st_c2_1) \{" $text]
    set end [string first "  cell (st_ac2_1) \{" $text]
    set cell [string range $text $start [expr {$end - 1}]]
    set from [string first "    statetable (" $cell]
    set to [string first "    pin (A) \{" $cell]
    set latch [join {
        "    latch (IQ, IQN) \{"
        "      enable : \"(A&B)|(!A&!B)\";"
        "      data_in : \"A\";"
        "    \}"
        ""} \n]
    set cell [string replace $cell $from [expr {$to - 1}] $latch]
    set cell [string map {{state_function : "IQ"} {function : "IQ"}} $cell]
    return [string replace $text $start [expr {$end - 1}] $cell]
}

test liberty-2.1 {Yosys reads the statetable form as black boxes} -body {
    yosys_read $library -lib
} -result {0 {2 cells}}

test liberty-2.2 {Yosys refuses the statetable form as a model} -body {
    yosys_read $library ""
} -result {1 {ERROR: Missing function on output IQ of cell st_c2_1.}}

test liberty-2.3 {OpenSTA warns of the arcs from the latch form's data input} -body {
    set latch [file join $scratch latch.lib]
    write_text $latch [latch_form [read_text $library]]
    lassign [read_back $latch] status complaints found
    list $status [lsort -unique $complaints] $found
} -result {0 {{Warning 1121: cell st_tt_1p20V_25C/st_c2_1 no latch enable found for A -> Y.}} {st_ac2_1 st_c2_1}}

# ----------------------------------------------------------------------------
# Specify block
# ----------------------------------------------------------------------------

# verilog.tcl runs specify::main as its last command, so it is sourced into
# a child interpreter whose proc command defines an empty main in its place
set specify [interp create]
$specify eval {
    rename proc tcl_proc
    tcl_proc proc {name arguments body} {
        if {$name eq "specify::main"} {
            set body {}
        }
        uplevel 1 [list tcl_proc $name $arguments $body]
    }
}
$specify eval [list source [file join $root char verilog.tcl]]

proc block {arcs inputs} {
    $::specify eval [list specify::block $arcs $inputs]
}

set greater_last  {{A Y "" rise 0.2} {A Y B rise 0.3} {A Y "" fall 0.25}}
set greater_first {{A Y B rise 0.3} {A Y "" rise 0.2} {A Y "" fall 0.25}}
set expected [list \
    "    specify" \
    "        if (!B) (A => Y) = (0.2000, 0.2500);" \
    "        if (B) (A => Y) = (0.3000, 0.2500);" \
    "    endspecify"]

test liberty-3.1 {two arcs of one edge that both hold, the greater last} -body {
    block $greater_last {A B}
} -result $expected

test liberty-3.2 {two arcs of one edge that both hold, the greater first} -body {
    block $greater_first {A B}
} -result $expected

test liberty-3.3 {one edge stands for both where only it can happen} -body {
    block {{P Y A rise 0.4}} {A P}
} -result {{    specify} {        if (A) (P => Y) = (0.4000, 0.4000);} {    endspecify}}

test liberty-3.4 {a condition of literals} -body {
    $specify eval {specify::literals "A&!B"}
} -result {A 1 B 0}

test liberty-3.5 {a condition that cannot be read} -body {
    $specify eval {specify::literals "A|B"}
} -returnCodes error -result {cannot read the condition 'A|B'}

test liberty-3.6 {an arc under a condition that cannot be read} -body {
    block {{A Y "" rise 0.2} {A Y "A|B" rise 0.3}} {A B}
} -returnCodes error -result {cannot read the condition 'A|B'}

# ----------------------------------------------------------------------------
# Cell bodies from the written library
# ----------------------------------------------------------------------------

# OpenSTA takes each delay at 0.0966 ns and 0.0234 pF, the grid point
# (1, 1), which is 0.11 ns above the first point of every table
test liberty-4.1 {verilog.tcl writes the slowest delay of every path} -body {
    set out [file join $scratch st_cells.v]
    exec env ST_ROOT=$root ST_LIB=$library ST_CELLS=$cells ST_OUT=$out \
        sta -no_init -no_splash -exit [file join $root char verilog.tcl] 2>@1
    lmap line [split [read_text $out] \n] {
        expr {[string match *=>* $line] ? [string trim $line] : [continue]}
    }
} -result {{if (!B) (A => Y) = (0.4100, 0.4100);} {if (B) (A => Y) = (0.3100, 0.3100);} {if (!A) (B => Y) = (0.4600, 0.4600);} {if (A) (B => Y) = (0.3600, 0.3600);} {if (!P) (A => Y) = (0.6100, 0.6100);} {if (P) (A => Y) = (0.5100, 0.6100);} {if (A) (P => Y) = (0.5600, 0.5600);}}

test liberty-4.2 {verilog.tcl refuses another kit by name} -body {
    set out [file join $scratch nokit.v]
    list [catch {exec env KIT=nokit ST_ROOT=$root ST_LIB=$library ST_CELLS=$cells ST_OUT=$out \
        sta -no_init -no_splash -exit [file join $root char verilog.tcl] 2>@1} message] \
        [string match "*verilog: kit 'nokit' is not supported*" $message] [file exists $out]
} -result {1 1 0}

# ----------------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------------

interp delete $specify
file delete -force $scratch
cleanupTests
