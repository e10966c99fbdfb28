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

# The lanes as OpenROAD links the generated netlist: one dict of pin to net
# for each slice, and the pin count of each net.
set netlist [file join $scratch fifo_bd.v]
exec env -u KIT $tclsh $generator $netlist
lassign [run_command [list env PDK_ROOT=$pdk ST_ROOT=$root ST_NETLIST=$netlist \
    openroad -no_init -no_splash -exit [file join $cases lane.tcl]]] lane_status lane_output
set slices [dict create]
set pins [dict create]
set stages [dict create]
set terms [dict create]
foreach line [split $lane_output \n] {
    switch -- [lindex $line 0] {
        lane { dict set slices [lindex $line 1] [lrange $line 2 end] }
        net  { dict set pins [lindex $line 1] [lindex $line 2] }
        gasp { dict set stages [lindex $line 1] [lrange $line 2 end] }
        term { dict lappend terms [lindex $line 1] [lrange $line 2 end] }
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
# GasP lane
# ----------------------------------------------------------------------------

# The GasP stages and the pins on their nets come from the same run of
# lane.tcl: one dict of pin to net for each stage, and for each net a list
# of {instance pin master} of every pin on it.

# Pin names on a net, sorted.
proc pins_on {terms net} {
    return [lsort [lmap term [dict get $terms $net] {lindex $term 1}]]
}

# Receiver of each stage's R wire, or an error naming the wire that does
# not join exactly one R pin and one L pin.
proc gasp_receivers {stages terms} {
    set found [dict create]
    dict for {sender ports} $stages {
        set wire [dict get $ports R]
        if {[pins_on $terms $wire] ne {L R}} {
            error "$sender/R is on $wire with pins [pins_on $terms $wire]"
        }
        set matches {}
        dict for {receiver other} $stages {
            if {[dict get $other L] eq $wire} {
                lappend matches $receiver
            }
        }
        if {[llength $matches] != 1} {
            error "$sender/R drives [llength $matches] L pins"
        }
        dict set found $sender [lindex $matches 0]
    }
    return $found
}

# Latches on each stage's G, or an error naming the G that reaches any
# pin but its own and latch GATE pins, or a count of latches other than
# the width.
proc columns {stages terms width} {
    set found [dict create]
    dict for {stage ports} $stages {
        set enable [dict get $ports G]
        set latches {}
        foreach term [dict get $terms $enable] {
            lassign $term instance pin master
            if {$instance eq $stage && $pin eq "G"} continue
            if {$master ne "sg13g2_dlhq_1" || $pin ne "GATE"} {
                error "$stage/G also reaches $instance/$pin"
            }
            lappend latches $instance
        }
        if {[llength $latches] != $width} {
            error "$stage/G enables [llength $latches] latches, not $width"
        }
        dict set found $stage $latches
    }
    return $found
}

# Count of the lane's latches whose D is driven by exactly one pin, the Q
# of a latch of the stage before; an error names the first that is not.
proc sources {stages terms width} {
    set column [dict create]
    dict for {stage latches} [columns $stages $terms $width] {
        foreach latch $latches {
            dict set column $latch $stage
        }
    }
    set before [dict create]
    dict for {sender receiver} [gasp_receivers $stages $terms] {
        dict set before $receiver $sender
    }

    # the D and Q nets of each latch
    set inputs [dict create]
    set drivers [dict create]
    dict for {net list} $terms {
        foreach term $list {
            lassign $term instance pin
            if {![dict exists $column $instance]} continue
            switch -- $pin {
                D { dict set inputs $instance $net }
                Q { dict lappend drivers $net $instance }
            }
        }
    }

    set checked 0
    foreach latch [lsort -dictionary [dict keys $column]] {
        if {![dict exists $inputs $latch]} {
            error "$latch has no net on D"
        }
        set net [dict get $inputs $latch]
        set outputs [expr {[dict exists $drivers $net] ? [dict get $drivers $net] : {}}]
        set others [lsearch -all -inline -not -exact [pins_on $terms $net] D]
        if {[llength $outputs] != 1 || [llength $others] != 1} {
            error "$latch/D is on $net with [llength $others] driving pins"
        }
        set wanted [dict get $before [dict get $column $latch]]
        if {[dict get $column [lindex $outputs 0]] ne $wanted} {
            error "$latch/D comes from [lindex $outputs 0], not from a latch of $wanted"
        }
        incr checked
    }
    return $checked
}

test fifo_generate-3.1 {the GasP lane holds nine st_gasp_1, all reset by rst_n} -body {
    list $lane_status [dict size $stages] \
         [lsort -unique [lmap {name ports} $stages {dict get $ports RN}]]
} -result {0 9 rst_n}

test fifo_generate-3.2 {each wire of the GasP lane joins one R pin and one L pin} -body {
    set wires [lsort -unique [concat {*}[lmap {name ports} $stages {
        list [dict get $ports L] [dict get $ports R]
    }]]]
    list [llength $wires] [lsort -unique [lmap wire $wires {pins_on $terms $wire}]]
} -result {9 {{L R}}}

test fifo_generate-3.3 {every R wire of the GasP lane meets one L} -body {
    dict size [gasp_receivers $stages $terms]
} -result 9

test fifo_generate-3.4 {the GasP lane is one ring through all nine stages} -body {
    ring [gasp_receivers $stages $terms] gasp_0
} -result {9 gasp_0}

test fifo_generate-3.5 {every G enables eight sg13g2_dlhq_1 and nothing else} -body {
    set counts [lmap latches [dict values [columns $stages $terms 8]] {llength $latches}]
    list [llength $counts] [lsort -unique $counts] \
         [llength [lsort -unique [concat {*}[dict values [columns $stages $terms 8]]]]]
} -result {9 8 72}

test fifo_generate-3.6 {every latch of the lane takes D from the column before} -body {
    sources $stages $terms 8
} -result 72

test fifo_generate-3.7 {a GasP wire that joins two L pins} -body {
    set joined $stages
    dict set joined gasp_4 L [dict get $stages gasp_6 L]
    gasp_receivers $joined $terms
} -returnCodes error -match glob -result {gasp_* drives * L pins}

test fifo_generate-3.8 {a GasP lane of two rings is not one ring of nine} -body {
    set split $stages
    dict set split gasp_0 L [dict get $stages gasp_4 L]
    dict set split gasp_4 L [dict get $stages gasp_0 L]
    lassign [ring [gasp_receivers $split $terms] gasp_0] length first
    list [expr {$length < 9}] $first
} -result {1 gasp_0}

test fifo_generate-3.9 {a G with one latch fewer than the width} -body {
    set short $terms
    set enable [dict get $stages gasp_3 G]
    set list [dict get $terms $enable]
    set index [lsearch -index 1 $list GATE]
    dict set short $enable [lreplace $list $index $index]
    columns $stages $short 8
} -returnCodes error -match glob -result {gasp_3/G enables 7 latches, not 8}

test fifo_generate-3.10 {a G with one latch more than the width} -body {
    set long $terms
    set enable [dict get $stages gasp_3 G]
    dict lappend long $enable {gasp_latch_extra GATE sg13g2_dlhq_1}
    columns $stages $long 8
} -returnCodes error -result {gasp_3/G enables 9 latches, not 8}

test fifo_generate-3.11 {a G that also reaches a latch's D} -body {
    set stray $terms
    set enable [dict get $stages gasp_5 G]
    dict lappend stray $enable {gasp_latch_0_0 D sg13g2_dlhq_1}
    columns $stages $stray 8
} -returnCodes error -result {gasp_5/G also reaches gasp_latch_0_0/D}

test fifo_generate-3.12 {a latch whose D has no driver} -body {
    set open $terms
    foreach {net list} $terms {
        if {[lsearch -exact $list {gasp_latch_2_5 D sg13g2_dlhq_1}] >= 0} {
            dict set open $net [lsearch -all -inline -not -glob $list {* Q *}]
        }
    }
    sources $stages $open 8
} -returnCodes error -match glob -result {gasp_latch_2_5/D is on * with 0 driving pins}

test fifo_generate-3.13 {a latch that takes D from its own column} -body {
    set looped $terms
    foreach {net list} $terms {
        if {[lsearch -exact $list {gasp_latch_2_5 D sg13g2_dlhq_1}] >= 0} {
            dict set looped $net [lmap term $list {
                expr {[lindex $term 1] eq "Q" ? {gasp_latch_2_4 Q sg13g2_dlhq_1} : $term}
            }]
        }
    }
    sources $stages $looped 8
} -returnCodes error -result {gasp_latch_2_5/D comes from gasp_latch_2_4, not from a latch of gasp_1}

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
