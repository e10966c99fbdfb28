# ----------------------------------------------------------------------------
# fifo_generate.test      tests of the FIFO's Verilog generator
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root block fifo_bd generate.tcl]
set cases     [file join $root tests cases flow]
set tclsh     [info nameofexecutable]
set pdk       /opt/pdk
if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
    set pdk $::env(PDK_ROOT)
}

set scratch [exec mktemp -d]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Run a command and return its exit status and output.
proc run_command {command} {
    set channel [open |[concat $command [list 2>@1]] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "error: $message"}]
    }
    return [list $status [string trimright $output \n]]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Single-track lane
# ----------------------------------------------------------------------------

# The lane as OpenROAD links the generated netlist: one dict of pin to net
# for each slice, and the pin count of each net.
set netlist [file join $scratch fifo_bd.v]
exec env -u KIT $tclsh $generator $netlist
lassign [run_command [list env PDK_ROOT=$pdk ST_ROOT=$root ST_NETLIST=$netlist \
    openroad -no_init -no_splash -exit [file join $cases lane.tcl]]] lane_status lane_output
set slices [dict create]
set pins [dict create]
foreach line [split $lane_output \n] {
    switch -- [lindex $line 0] {
        lane { dict set slices [lindex $line 1] [lrange $line 2 end] }
        net  { dict set pins [lindex $line 1] [lindex $line 2] }
    }
}

# Receiver of each slice's R channel, or an error naming the channel that
# does not join exactly one L channel with its rails in order.
proc receivers {slices} {
    set found [dict create]
    dict for {sender ports} $slices {
        set channel [list [dict get $ports R0] [dict get $ports R1]]
        set matches {}
        dict for {receiver other} $slices {
            if {[list [dict get $other L0] [dict get $other L1]] eq $channel} {
                lappend matches $receiver
            }
        }
        if {[llength $matches] != 1} {
            error "$sender/R drives [llength $matches] L channels"
        }
        dict set found $sender [lindex $matches 0]
    }
    return $found
}

# Slices met from the first one on, following each R channel to its
# receiver, until a slice comes round again.
proc ring {next first} {
    set visited [list $first]
    set slice [dict get $next $first]
    while {$slice ni $visited} {
        lappend visited $slice
        set slice [dict get $next $slice]
    }
    return [list [llength $visited] $slice]
}

test fifo_generate-1.1 {the lane holds nine st_sstfb_1, all reset by rst_n} -body {
    list $lane_status [dict size $slices] \
         [lsort -unique [lmap {name ports} $slices {dict get $ports RN}]]
} -result {0 9 rst_n}

test fifo_generate-1.2 {each rail of the lane joins one R pin and one L pin} -body {
    set counts {}
    dict for {name ports} $slices {
        foreach pin {L0 L1 R0 R1} {
            dict set counts [dict get $ports $pin] [dict get $pins [dict get $ports $pin]]
        }
    }
    list [dict size $counts] [lsort -unique [dict values $counts]]
} -result {18 2}

test fifo_generate-1.3 {every R channel meets one L channel, rail 0 to rail 0} -body {
    dict size [receivers $slices]
} -result 9

test fifo_generate-1.4 {the lane is one ring through all nine slices} -body {
    ring [receivers $slices] sstfb_0
} -result {9 sstfb_0}

test fifo_generate-1.5 {a lane with crossed rails has an R channel unmet} -body {
    set crossed $slices
    dict set crossed sstfb_4 L0 [dict get $slices sstfb_4 L1]
    dict set crossed sstfb_4 L1 [dict get $slices sstfb_4 L0]
    receivers $crossed
} -returnCodes error -match glob -result {sstfb_*/R drives 0 L channels}

test fifo_generate-1.6 {a lane of two rings is not one ring of nine} -body {
    set split $slices
    foreach pin {L0 L1} {
        dict set split sstfb_0 $pin [dict get $slices sstfb_4 $pin]
        dict set split sstfb_4 $pin [dict get $slices sstfb_0 $pin]
    }
    lassign [ring [receivers $split] sstfb_0] length first
    list [expr {$length < 9}] $first
} -result {1 sstfb_0}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

test fifo_generate-2.1 {the default is 8 bits and 4 stages} -body {
    exec env -u KIT $tclsh $generator [file join $scratch sized.v] 8 4
    expr {[read_text $netlist] eq [read_text [file join $scratch sized.v]]}
} -result 1

test fifo_generate-2.2 {a width of zero} -body {
    run_command [list env -u KIT $tclsh $generator [file join $scratch zero.v] 0 4]
} -result {2 {generate: width must be a whole number of at least 1, not '0'}}

test fifo_generate-2.3 {a depth with a fraction} -body {
    run_command [list env -u KIT $tclsh $generator [file join $scratch fraction.v] 8 2.5]
} -result {2 {generate: depth must be a whole number of at least 1, not '2.5'}}

test fifo_generate-2.4 {a width without a depth} -body {
    lindex [run_command [list env -u KIT $tclsh $generator [file join $scratch half.v] 8]] 0
} -result 2

test fifo_generate-2.5 {a kit other than ihp-sg13g2} -body {
    list {*}[run_command [list env KIT=nokit $tclsh $generator [file join $scratch nokit.v]]] \
         [file exists [file join $scratch nokit.v]]
} -result {2 {generate: kit 'nokit' is not supported; the library is drawn for ihp-sg13g2 only} 0}

# ----------------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
