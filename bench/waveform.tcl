# ----------------------------------------------------------------------------
# waveform.tcl      text waveform of one ring's channel 0
# ----------------------------------------------------------------------------

proc usage {} {
    puts stderr "usage: tclsh bench/waveform.tcl CHANNELS RING \[STEP_PS \[START_NS \[STOP_NS\]\]\]"
    puts stderr "CHANNELS is the file that bench/ring_sstfb.sp writes into its run folder."
    exit 2
}

if {[llength $argv] < 2 || [llength $argv] > 5} {
    usage
}
lassign $argv path ring step start stop
if {$step eq ""}  { set step 10 }
if {$start eq ""} { set start 0 }
if {$stop eq ""}  { set stop 1e9 }
foreach value [list $step $start $stop] {
    if {![string is double -strict $value]} usage
}

# columns
set channel [open $path r]
set names [regexp -all -inline {\S+} [gets $channel]]
set zero [lsearch -exact $names "v(${ring}_c0_0)"]
set one  [lsearch -exact $names "v(${ring}_c0_1)"]
if {[lindex $names 0] ne "time" || $zero < 0 || $one < 0} {
    puts stderr "$path holds no channel 0 of ring $ring"
    exit 1
}

# samples
set times {}
set rails {}
set highest 0.0
while {[gets $channel line] >= 0} {
    set words [regexp -all -inline {\S+} $line]
    if {![llength $words]} continue
    lappend times [lindex $words 0]
    set pair [list [lindex $words $zero] [lindex $words $one]]
    lappend rails $pair
    set highest [tcl::mathfunc::max $highest {*}$pair]
}
close $channel

# threshold at half the highest rail voltage
set half [expr {$highest / 2}]

# one character a step
set step  [expr {$step * 1e-12}]
set start [expr {$start * 1e-9}]
set stop  [tcl::mathfunc::min [expr {$stop * 1e-9}] [lindex $times end]]
set row 100
set index 0
set text ""
set count 0
for {set time $start} {$time <= $stop} {set time [expr {$time + $step}]} {
    while {$index < [llength $times] - 2 && [lindex $times $index+1] < $time} {
        incr index
    }
    set before [lindex $times $index]
    set after  [lindex $times $index+1]
    set share  [expr {$after > $before ? ($time - $before) / ($after - $before) : 0.0}]
    set levels {}
    foreach early [lindex $rails $index] late [lindex $rails $index+1] {
        lappend levels [expr {$early + $share * ($late - $early) > $half}]
    }
    # 0 or 1 for the rail above the threshold, . for neither, X for both
    append text [lindex {. 1 0 X} [expr {[lindex $levels 0] * 2 + [lindex $levels 1]}]]
    if {[incr count] % $row == 0} {
        puts [format "%9.3f ns  %s" [expr {($time - ($row - 1) * $step) * 1e9}] $text]
        set text ""
    }
}
if {$text ne ""} {
    puts [format "%9.3f ns  %s" [expr {($time - [string length $text] * $step) * 1e9}] $text]
}
