# ----------------------------------------------------------------------------
# charpoint.test      one grid point simulated again against Liberty
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set cases     [file join $root tests cases char]
set tclsh     [info nameofexecutable]
set pdk       /opt/pdk
if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
    set pdk $::env(PDK_ROOT)
}
set slew      0.0966
set load      0.0234
set tolerance 0.01
set typical   [file join $root lib st_tt_1p20V_25C.lib]
set slow      [file join $root lib st_ss_1p08V_125C.lib]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_bytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

# Run a command in the scratch tree and return its exit status, stdout and
# stderr. Make settings of the caller are removed, because a run under
# `make test` would otherwise pass its flags to the inner make.
proc run {args} {
    set errors [file join $::folder stderr.txt]
    file delete $errors
    set here [pwd]
    cd $::tree
    set status 0
    try {
        if {[catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL KIT=ihp-sg13g2 PDK_ROOT=$::pdk \
                {*}$args 2> $errors} output options]} {
            lassign [dict get $options -errorcode] kind pid code
            set status [expr {$kind eq "CHILDSTATUS" ? $code : $output}]
        }
    } finally {
        cd $here
    }
    set text ""
    catch {set text [string trim [read_bytes $errors]]}
    return [list $status $output $text]
}

# Figures of st_c2_1 in a library, read by OpenSTA at the slew and load
# above: dict {ARC pin edge} -> {delay_ns slew_ns}, {PIN pin} -> pF.
# Anything short of every figure, or a warning, is an error.
proc figures {library} {
    set top [file join $::folder point_top.v]
    if {[catch {exec env ST_LIB=$library ST_SLEW=$::slew ST_LOAD=$::load ST_TOP=$top \
            sta -no_init -no_splash -exit [file join $::cases arc_point.tcl] 2>@1} output]} {
        error "OpenSTA failed on $library: $output"
    }
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^ARC (\S+) (\S+) (\S+) (\S+)$} $line -> pin edge delay slew]} {
            set key [list ARC $pin $edge]
            set values [list $delay $slew]
        } elseif {[regexp {^PIN (\S+) (\S+)$} $line -> pin capacitance]} {
            set key [list PIN $pin]
            set values [list $capacitance]
        } elseif {[regexp {Warning|Error} $line]} {
            error "OpenSTA on $library: $line"
        } else {
            continue
        }
        foreach value $values {
            if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
                error "OpenSTA gave '$value' for $key of $library"
            }
        }
        if {[dict exists $result $key]} {
            error "OpenSTA gave $key twice for $library"
        }
        dict set result $key $values
    }
    set expected {{ARC A rise} {ARC A fall} {ARC B rise} {ARC B fall} {PIN A} {PIN B}}
    foreach key $expected {
        if {![dict exists $result $key]} {
            error "OpenSTA gave no $key for $library: $output"
        }
    }
    if {[dict size $result] != [llength $expected]} {
        error "OpenSTA gave more figures than asked for $library: $output"
    }
    return $result
}

# each key of the committed figures whose kind is given, with "within" or
# both sets of values
proc compare {fresh committed kind} {
    set result {}
    foreach key [lsort [dict keys $committed]] {
        if {[lindex $key 0] ne $kind} continue
        set a [dict get $fresh $key]
        set b [dict get $committed $key]
        set verdict within
        foreach value $a reference $b {
            if {$reference <= 0 || abs($value - $reference) > $::tolerance * $reference} {
                set verdict "$a against $b"
            }
        }
        lappend result [lrange $key 1 end] $verdict
    }
    return $result
}

# keys of a comparison that came out within the tolerance
proc within {comparison} {
    set keys {}
    foreach {key verdict} $comparison {
        if {$verdict eq "within"} {
            lappend keys $key
        }
    }
    return $keys
}

# ----------------------------------------------------------------------------
# Scratch copy, extraction and characterisation
# ----------------------------------------------------------------------------

# The copy leaves out tests/ and build/, so the netlist and the LEF are made
# here from the sources, as on a fresh clone.
set folder [exec mktemp -d]
set tree   [file join $folder tree]
file mkdir $tree
foreach entry [glob -directory $root -tails *] {
    if {$entry in {tests build}} continue
    file copy [file join $root $entry] [file join $tree $entry]
}

set built [run make TCLSH=$tclsh build/extracted/st_c2_1.spice build/lef/st_c2_1.lef]
set characterised [run $tclsh [file join $cases one_point.tcl] [file join $tree char characterise.tcl] \
    $slew $load -corner tt st_c2_1]
set fresh [file join $tree build lib st_tt_1p20V_25C.lib]

# ----------------------------------------------------------------------------
# Fresh run against the committed typical library
# ----------------------------------------------------------------------------

test charpoint-1.1 {make builds the extracted netlist and LEF of st_c2_1} -body {
    lassign $built status output errors
    expr {$status == 0 ? 0 : [list $status $errors]}
} -result 0

test charpoint-1.2 {characterise writes the typical library from one grid point} -body {
    lassign $characterised status output errors
    list $status [lsearch -all -inline [split $output \n] "characterise: wrote *"] $errors
} -result {0 {{characterise: wrote build/lib/st_tt_1p20V_25C.lib}} {}}

test charpoint-1.3 {every arc's delay and slew is within 1% of the committed library} -body {
    compare [figures $fresh] [figures $typical] ARC
} -result {{A fall} within {A rise} within {B fall} within {B rise} within}

test charpoint-1.4 {every pin's capacitance is within 1% of the committed library} -body {
    compare [figures $fresh] [figures $typical] PIN
} -result {A within B within}

# ----------------------------------------------------------------------------
# Reach of the comparison
# ----------------------------------------------------------------------------

test charpoint-2.1 {no figure of the slow library passes for the typical one} -body {
    set slow_figures [figures $slow]
    set typical_figures [figures $typical]
    list [within [compare $slow_figures $typical_figures ARC]] \
         [within [compare $slow_figures $typical_figures PIN]]
} -result {{} {}}

test charpoint-2.2 {rise and fall swapped} -body {
    set committed [figures $typical]
    set swapped [dict replace $committed {ARC A rise} [dict get $committed {ARC A fall}] \
        {ARC A fall} [dict get $committed {ARC A rise}]]
    within [compare $swapped $committed ARC]
} -result {{B fall} {B rise}}

test charpoint-2.3 {a delay just within and one just past 1%} -body {
    set committed {{ARC A rise} {0.2 0.1} {ARC A fall} {0.4 0.1}}
    set fresh_figures {{ARC A rise} {0.20198 0.1} {ARC A fall} {0.39596 0.1}}
    list [within [compare $fresh_figures $committed ARC]] \
         [within [compare $committed $fresh_figures ARC]]
} -result {{{A rise}} {{A rise}}}

test charpoint-2.4 {a garbled library} -body {
    figures [file join $cases garbled.lib]
} -returnCodes error -match glob \
  -result {OpenSTA failed on */garbled.lib: Error: * line 29, unterminated string constant*}

test charpoint-2.5 {no library} -body {
    figures [file join $folder absent.lib]
} -returnCodes error -match glob \
  -result {OpenSTA failed on */absent.lib: Error: cannot read file */absent.lib.*}

# ----------------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------------

file delete -force $folder
cleanupTests
