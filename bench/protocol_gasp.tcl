# ----------------------------------------------------------------------------
# protocol_gasp.tcl      protocol rows of st_gasp_1 from its bench outputs
# ----------------------------------------------------------------------------

# readers of the SSTFB rows and the log reader
source [file join [file dirname [file normalize [info script]]] protocol.tcl]

namespace eval protocol_gasp {
    namespace import ::benchlog::lines ::benchlog::number
    variable numbers {supply reset_release reset_window lb_switch rb_switch}

    # wires of the reset copy, each with the inverters that receive it: LB at
    # an L pin, RB at an R pin, and both on the abutted wire xr
    variable reset_wires {
        v(xr)  {lb rb}
        v(rls) rb
        v(rlr) lb
        v(rrs) rb
        v(rrr) lb
    }

    # NAND outputs and latch enables of the three stages of the reset copy
    variable reset_nands   {v(xreset_left.a) v(xreset_dut.a) v(xreset_right.a)}
    variable reset_enables {v(rg_left) v(rg_dut) v(rg_right)}
}

# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

# least margins of the reset row over the window after the release, as
# fractions of the supply, and its count of transactions; returns a dict of
# wires (empty within the band at quiet samples), noise (the noise margin of
# the receiving inverters at every sample), nand (A idle), enable (G idle)
# and transactions (A falling through half the supply)
proc protocol_gasp::reset {waves supply switches release window} {
    variable reset_wires
    variable reset_nands
    variable reset_enables
    set band $::protocol::band
    set margin $::protocol::margin
    lassign [protocol::reset_samples $waves $release $window] inside quiet
    set times [protocol::vector $waves time]
    set stop [expr {$release + $window}]

    # wires, against the higher switching point where two inverters receive one
    set wires Inf
    set noise Inf
    foreach {name receivers} $reset_wires {
        set values [protocol::vector $waves $name]
        set switch [tcl::mathfunc::max {*}[lmap receiver $receivers {dict get $switches $receiver}]]
        set noise [expr {min($noise,
            [protocol::least_margin $values $inside $supply [expr {$switch + $margin * $supply}] above])}]
        set wires [expr {min($wires, [protocol::least_margin $values $quiet $supply $supply near])}]
    }

    # NAND outputs and the transactions they start
    set nand Inf
    set transactions 0
    foreach name $reset_nands {
        set values [protocol::vector $waves $name]
        set nand [expr {min($nand,
            [protocol::least_margin $values $inside $supply [expr {(1 - $band) * $supply}] above])}]
        foreach interval [protocol::intervals $times $values [expr {$supply / 2}] below] {
            lassign $interval low high
            if {($high eq "" || $high >= $release) && ($low eq "" || $low <= $stop)} {
                incr transactions
            }
        }
    }

    # latch enables
    set enable Inf
    foreach name $reset_enables {
        set enable [expr {min($enable,
            [protocol::least_margin [protocol::vector $waves $name] $inside $supply 0 near])}]
    }
    return [dict create wires $wires noise $noise nand $nand enable $enable transactions $transactions]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# the figures of a log and its waveform file, as name value pairs in print
# order
proc protocol_gasp::figures {log text} {
    variable numbers
    set found [lines $log]
    foreach name $numbers {
        set $name [number $found $name]
    }
    foreach name {supply reset_window} {
        if {[set $name] <= 0} {
            error "$name is [set $name], not above zero"
        }
    }
    foreach name {lb_switch rb_switch} {
        if {[set $name] <= 0 || [set $name] >= $supply} {
            error "$name is [set $name], not between zero and the supply"
        }
    }
    set waves [protocol::waves $text]

    set result [reset $waves $supply [dict create lb $lb_switch rb $rb_switch] $reset_release $reset_window]
    set least [tcl::mathfunc::min {*}[lmap part {wires noise nand enable} {dict get $result $part}]]
    list lb_switch_v $lb_switch rb_switch_v $rb_switch \
        reset_margin $least \
        reset_wires [dict get $result wires] \
        reset_noise [dict get $result noise] \
        reset_nand [dict get $result nand] \
        reset_enable [dict get $result enable] \
        reset_transactions [dict get $result transactions]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc protocol_gasp::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh bench/protocol_gasp.tcl RUN_LOG WAVES"
        return 2
    }
    benchlog::report protocol_gasp.tcl $arguments protocol_gasp::figures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [protocol_gasp::main $::argv]
}
