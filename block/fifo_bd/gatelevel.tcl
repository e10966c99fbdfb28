# ----------------------------------------------------------------------------
# gatelevel.tcl      gate-level stream test of fifo_bd in Icarus
# ----------------------------------------------------------------------------
# tclsh block/fifo_bd/gatelevel.tcl [-netlist FILE.v] [-cells FILE.v] [-sdf FILE.sdf] [-work DIR]

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tech slice.tcl]

namespace eval gatelevel {
    variable root    [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable netlist build/block/fifo_bd/fifo_bd.v
    variable cells   build/verilog/st_cells.v
    variable sdf     ""
    variable work    build/block/fifo_bd/gatelevel
    variable bench   block/fifo_bd/bench/fifo_bd_bench.v
    variable top     fifo_bd_bench

    # least counts of a pass
    variable stream  64
    variable burst   32
    variable filled  2

    variable fields  {bytes errors timeout peak burst cycle_ns end_ns}
    variable counts  {bytes errors timeout peak burst}

    # Icarus drops ifnone edge paths and every timing check of the kit's
    # cells, and says so on each. Only these lines, pointing into the
    # kit's cell file, are let through.
    variable known {
        "sorry: ifnone with an edge-sensitive path is not supported."
        "warning: Timing checks are not supported."
        "warning: Timing checks are not supported. Delayed reference and data signals become copies of the original reference and data signals."
    }
}

# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

proc gatelevel::known {line kitfile {sdf ""}} {
    variable known

    # Icarus skips the timing checks of an annotated SDF as well
    if {$sdf ne "" && [regexp {^SDF WARNING: (.*):\d+: TIMINGCHECK not supported\.$} $line -> file]
            && $file eq $sdf} {
        return 1
    }

    set prefix $kitfile:
    if {![string equal -length [string length $prefix] $prefix $line]} {
        return 0
    }
    set rest [string range $line [string length $prefix] end]
    if {![regexp {^(\d+): (.*)$} $rest -> number message]} {
        return 0
    }
    return [expr {$message in $known}]
}

# dict of the RESULT fields, or an error naming what is wrong
proc gatelevel::result {line} {
    variable fields
    variable counts

    set values [dict create]
    foreach word [lrange [split $line " "] 1 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value] || $key ni $fields} {
            error "RESULT line cannot be read: $line"
        }
        if {[dict exists $values $key]} {
            error "RESULT line holds $key twice: $line"
        }
        dict set values $key $value
    }
    foreach key $fields {
        if {![dict exists $values $key]} {
            error "RESULT line has no $key: $line"
        }
        set value [dict get $values $key]
        if {$key in $counts} {
            set good [regexp {^\d+$} $value]
        } else {
            set good [regexp {^\d+(\.\d+)?$} $value]
        }
        if {!$good} {
            error "RESULT line holds $key '$value', not a number: $line"
        }
    }
    return $values
}

# Judge the compiler and simulator output together. Returns the RESULT
# fields of a pass and raises an error with the reason otherwise.
proc gatelevel::judge {text kitfile {sdf ""}} {
    variable stream
    variable burst
    variable filled

    set results {}
    set details {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq "" || [known $line $kitfile $sdf]} {
            continue
        }
        if {[string match "RESULT*" $line]} {
            lappend results $line
        } elseif {[string match "bench: *" $line]} {
            lappend details $line
        } else {
            error "simulator printed: $line"
        }
    }

    if {![llength $results]} {
        error "no RESULT line in the simulator output"
    }
    if {[llength $results] > 1} {
        error "[llength $results] RESULT lines"
    }
    set values [result [lindex $results 0]]
    set bytes [dict get $values bytes]
    set errors [dict get $values errors]
    set received [dict get $values burst]
    set peak [dict get $values peak]

    if {[dict get $values timeout]} {
        error "timed out at [dict get $values end_ns] ns after $bytes bytes"
    }
    if {$errors || [llength $details]} {
        set first [expr {[llength $details] ? " ([lindex $details 0])" : ""}]
        error "errors=$errors$first"
    }
    if {$bytes < $stream} {
        error "$bytes bytes of $stream received"
    }
    if {$received < $burst} {
        error "$received bytes of $burst received at full rate"
    }
    if {$peak < $filled} {
        error "never more than $peak [expr {$peak == 1 ? {byte} : {bytes}}] held, so the FIFO was not filled"
    }
    if {[dict get $values cycle_ns] <= 0} {
        error "no cycle time measured"
    }
    return $values
}

# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

proc gatelevel::write_log {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# compiler and simulator output, or an error if either exits with a fault
proc gatelevel::simulate {netlist cells kitfiles work kitfile {sdf ""}} {
    variable root
    variable bench
    variable top

    file mkdir $work
    set name [file rootname [file tail $netlist]]
    set image [file join $work $name.vvp]
    set log [file join $work $name.log]
    file delete $image

    set sources [list [file join $root $bench] $netlist $cells {*}$kitfiles]
    # OpenSTA writes each SDF figure as (min::max), so the maximum is taken
    set options {-g2005 -gspecify}
    if {$sdf ne ""} {
        lappend options -ginterconnect -Tmax "-DSDF_FILE=\"$sdf\""
    }
    set status [catch {exec iverilog {*}$options -o $image -s $top {*}$sources 2>@1} compiled options]
    if {$status} {
        write_log $log $compiled
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "iverilog did not run: $compiled"
        }

        # Tcl adds its own line when the output came on stdout alone
        set compiled [regsub {\n?child process exited abnormally$} $compiled ""]
        set failed "iverilog exited with status [lindex $code 2]"
        foreach line [split $compiled \n] {
            if {$line ne "" && ![known $line $kitfile]} {
                error "$failed: $line"
            }
        }
        error "$failed without a message"
    }

    set status [catch {exec vvp -n $image 2>@1} simulated options]
    write_log $log $compiled\n$simulated
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "vvp exited with status [lindex $code 2]"
        }
        error "vvp did not run: $simulated"
    }
    return $compiled\n$simulated
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc gatelevel::path {name} {
    variable root
    return [file join $root $name]
}

proc gatelevel::main {argv} {
    variable netlist
    variable cells
    variable work
    variable sdf

    set netlist [path $netlist]
    set cells [path $cells]
    set work [path $work]
    foreach {option value} $argv {
        if {$value eq ""} {
            set option usage
        }
        switch -- $option {
            -netlist { set netlist [file normalize $value] }
            -cells   { set cells [file normalize $value] }
            -work    { set work [file normalize $value] }
            -sdf     { set sdf [file normalize $value] }
            default {
                puts stderr "gatelevel: usage: tclsh block/fifo_bd/gatelevel.tcl \[-netlist FILE.v\] \[-cells FILE.v\] \[-sdf FILE.sdf\] \[-work DIR\]"
                return 2
            }
        }
    }
    set name [file tail $netlist]

    if {[catch {plan::kit_folder} folder]} {
        puts stderr "gatelevel: $folder"
        return 2
    }

    if {[catch {
        foreach tool {iverilog vvp} {
            if {[auto_execok $tool] eq ""} {
                error "$tool is not on PATH"
            }
        }
        set folder [file join $folder libs.ref sg13g2_stdcell verilog]
        set kitfile [file join $folder sg13g2_stdcell.v]
        set kitfiles [list $kitfile [file join $folder sg13g2_udp.v]]
        foreach {what file} [list netlist $netlist "cell Verilog" $cells \
                "kit Verilog" $kitfile "kit primitives" [lindex $kitfiles 1] {*}[expr {$sdf eq "" ? "" : [list SDF $sdf]}]] {
            if {![file readable $file]} {
                error "no $what $file"
            }
        }

        set text [simulate $netlist $cells $kitfiles $work $kitfile $sdf]
        judge $text $kitfile $sdf
    } values]} {
        puts "gatelevel: FAIL $name: $values"
        return 1
    }

    dict with values {}
    set delays "specify delays of the cell Verilog"
    if {$sdf ne ""} {
        set delays "kit cells and wires from [file tail $sdf], library cells from their specify blocks"
    }
    puts [format "gatelevel: PASS %s: %d bytes in order with random delays, %d at full rate, cycle %.3f ns, %.1f ns simulated, %s" \
        $name $bytes $burst $cycle_ns $end_ns $delays]
    return 0
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [gatelevel::main $argv]
}
