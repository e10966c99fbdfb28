# ----------------------------------------------------------------------------
# characterise.tcl      ngspice characterisation into Liberty
# ----------------------------------------------------------------------------
# tclsh char/characterise.tcl [-corner NAME ...] CELL ...
# Every corner named (default: all of the limits file) gets one library,
# build/lib/st_CORNER.lib, holding every cell named. Nothing in build/lib
# is replaced unless every run of every cell and corner succeeded.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {corners cells deck ngspice measure liberty} {
    source [file join $root char $file.tcl]
}

namespace eval characterise {
    variable limits  signoff/stlib.limits.toml
    variable out     build/lib
    variable runs    build/char
}

proc characterise::fail {message} {
    puts stderr "characterise: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Cell sizes through OpenROAD's LEF reader
# ----------------------------------------------------------------------------

# dict cell -> {width height} in microns, from build/lef/CELL.lef
proc characterise::sizes {cells} {
    global root
    set tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    set lefs {}
    foreach cell $cells {
        set lef [file join $root build lef $cell.lef]
        if {![file readable $lef]} {
            error "no LEF of $cell ($lef); run make first"
        }
        lappend lefs $lef
    }
    set script [file join $root char lefsize.tcl]
    set ::env(ST_LEFS) [join [concat [list $tech] $lefs] " "]
    if {[catch {exec openroad -no_init -no_splash -exit $script 2>@1} text]} {
        error "OpenROAD could not read the LEF: $text"
    }
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^SIZE (\S+) (\S+) (\S+)$} $line -> cell width height]} {
            dict set result $cell [list $width $height]
        }
    }
    foreach cell $cells {
        if {![dict exists $result $cell]} {
            error "OpenROAD found no macro $cell in its LEF"
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Jobs of one cell at one corner
# ----------------------------------------------------------------------------

# returns a list of {folder deck kind extra}; kind is arc or static
proc characterise::jobs {cell corner} {
    global root
    variable runs
    set netlist [file join $root build extracted $cell.spice]
    if {![file readable $netlist]} {
        error "no extracted netlist for $cell ($netlist); run signoff extract first"
    }
    set description [cells::describe $cell]
    set base [file join $root $runs [dict get $corner name] $cell]
    set jobs {}
    set number 0
    foreach arc [dict get $description arcs] {
        lassign [deck::arc $cell $description $arc $corner $netlist $measure::slews $measure::loads] text t_edge
        lappend jobs [list [file join $base arc$number] $text arc [list $arc $t_edge]]
        incr number
    }
    lassign [deck::static $cell $description $corner $netlist] text events
    lappend jobs [list [file join $base static] $text static $events]
    lassign [deck::leakage $cell $description $corner $netlist] text states
    lappend jobs [list [file join $base leakage] $text leakage $states]
    return $jobs
}

# figures of one cell at one corner from its finished runs
proc characterise::figures {cell corner jobs logs} {
    set description [cells::describe $cell]
    set arcs [dict create]
    set order {}
    set static ""
    set leakage ""
    foreach job $jobs {
        lassign $job folder text kind extra
        set where "$cell at [dict get $corner name], [file tail $folder]"
        set log [dict get $logs $folder]
        if {$kind eq "arc"} {
            lassign $extra arc t_edge
            set expected [dict create]
            for {set i 0} {$i < [llength $measure::slews]} {incr i} {
                for {set j 0} {$j < [llength $measure::loads]} {incr j} {
                    dict set expected t${i}_$j 7
                }
            }
            set found [ngspice::results $log $expected $where]
            set tables [measure::arc_tables $found $arc $corner $t_edge]
            set name [dict get $arc name]
            if {![dict exists $arcs $name]} {
                lappend order $name
                dict set arcs $name [list $arc {}]
            }
            dict set arcs $name [list [lindex [dict get $arcs $name] 0] \
                [concat [lindex [dict get $arcs $name] 1] [list $tables]]]
        } elseif {$kind eq "leakage"} {
            set expected [dict create]
            foreach state $extra {
                dict set expected [lindex $state 0] 2
            }
            set found [ngspice::results $log $expected $where]
            set leakage [measure::leakage $found $extra $corner \
                [dict get $description inputs] [dict get $description output]]
        } else {
            set expected [dict create]
            foreach event $extra {
                set key [lindex $event 1]
                dict set expected $key [expr {[lindex $event 0] eq "edge" ? 2 : 1}]
            }
            set found [ngspice::results $log $expected $where]
            set static [measure::static $found $extra $corner \
                [dict get $description inputs] [dict get $description output]]
        }
    }
    set merged {}
    foreach name $order {
        lassign [dict get $arcs $name] arc states
        lappend merged [dict merge $arc [measure::worst $states]]
    }
    return [dict merge $static [dict create arcs $merged leakage $leakage]]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc characterise::main {argv} {
    global root
    variable limits
    variable out

    set names {}
    set cells {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set word [lindex $argv $i]
        if {$word eq "-corner"} {
            incr i
            if {$i >= [llength $argv]} {
                fail "-corner needs a name"
            }
            lappend names [lindex $argv $i]
        } elseif {[string match -* $word]} {
            fail "unknown option $word"
        } else {
            lappend cells $word
        }
    }
    if {![llength $cells]} {
        fail "usage: tclsh char/characterise.tcl \[-corner NAME ...\] CELL ..."
    }
    if {[catch {plan::kit_folder} message]} {
        fail $message
    }

    if {[catch {corners::read [file join $root $limits]} all]} {
        fail $all
    }
    if {![llength $names]} {
        set names [lmap corner $all {dict get $corner name}]
    }
    set chosen {}
    foreach name $names {
        if {[llength [lsearch -exact -all $names $name]] > 1} {
            fail "corner '$name' is named more than once"
        }
        if {[catch {corners::find $all $name} corner]} {
            fail $corner
        }
        lappend chosen $corner
    }
    foreach cell $cells {
        if {[llength [lsearch -exact -all $cells $cell]] > 1} {
            fail "cell '$cell' is named more than once"
        }
        if {[catch {cells::describe $cell} message]} {
            fail $message
        }
    }
    if {[catch {sizes $cells} sizes]} {
        fail $sizes
    }

    # every deck of every cell and corner in one pool
    set jobs [dict create]
    set all_jobs {}
    foreach corner $chosen {
        foreach cell $cells {
            if {[catch {jobs $cell $corner} list]} {
                fail $list
            }
            dict set jobs [dict get $corner name],$cell $list
            foreach job $list {
                lappend all_jobs [lrange $job 0 1]
            }
        }
    }
    set started [clock milliseconds]
    if {[catch {ngspice::run_all $all_jobs} logs]} {
        fail $logs
    }
    set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]

    # libraries, each written beside its target and renamed at the end
    set written {}
    foreach corner $chosen {
        set figures [dict create]
        foreach cell $cells {
            set list [dict get $jobs [dict get $corner name],$cell]
            if {[catch {figures $cell $corner $list $logs} result]} {
                fail $result
            }
            dict set figures $cell $result
            set seconds [tcl::mathop::+ 0 {*}[lmap job $list {ngspice::seconds [lindex $job 0]}]]
            puts [format "time: characterise %-10s %-3s %6.1f s of ngspice" $cell [dict get $corner name] $seconds]
        }
        set path [file join $root $out [corners::library $corner].lib]
        file mkdir [file dirname $path]
        if {[catch {liberty::write $path.part [corners::library $corner] $corner $cells $figures $sizes} message]} {
            file delete -force $path.part
            fail "Liberty for [dict get $corner name]: $message"
        }
        lappend written $path
    }
    foreach path $written {
        file rename -force $path.part $path
        puts "characterise: wrote [string range $path [string length $root/] end]"
    }
    puts [format "time: characterise all %.1f s on %d workers" $elapsed [ngspice::workers]]
}

if {[info script] eq $::argv0} {
    cd $root
    characterise::main $argv
}
