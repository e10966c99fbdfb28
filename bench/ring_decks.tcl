# ----------------------------------------------------------------------------
# ring_decks.tcl      writes the ring decks of st_sstfb_1 and st_gasp_1
# ----------------------------------------------------------------------------

namespace eval ringdecks {
    variable stages 9

    # deck word, warm-up, counted transactions, then each ring with its
    # tokens as channel and value pairs
    variable decks {
        one   2  3 {one0 {0 0} one1 {0 1}}
        two   4 20 {two {0 0 4 1}}
        three 4 20 {three {0 0 3 1 6 0}}
        four  4 20 {four {0 0 2 1 4 0 6 1}}
    }
    variable counts {one 1 two 2 three 3 four 4}
    variable rule   "* [string repeat - 76]"

    # deck word, warm-up, counted transactions, then the wires that hold the
    # tokens of the GasP ring
    variable gasp_decks {
        one   2  3 {0}
        two   4 20 {0 4}
        three 4 20 {0 3 6}
        four  4 20 {0 2 4 6}
    }

    # Each G drives the enables of a column of eight sg13g2_dlhq_1 and their
    # wire, lumped: 8 x 2.28 fF (GATE in the kit's typical Liberty) and 6 fF
    # for a Metal2 column of eight rows.
    variable latch_load 24.3f
}

# ----------------------------------------------------------------------------
# Netlist sections
# ----------------------------------------------------------------------------

proc ringdecks::title {text} {
    variable rule
    return [join [list $rule "* $text" $rule] \n]
}

# nine stages, supply meter, transaction counter and initial channel levels
# Supply charge and transaction count of a ring. The ring draws its supply
# through a 0 V source whose current is integrated on 1 pF, and the count
# node rises by one as the argument of tanh passes zero upwards.
proc ringdecks::meters {ring argument} {
    set lines {}
    lappend lines [format "%-12s %-13s %-13s %-13s %s" F$ring 0 ${ring}_charge V$ring 1]
    lappend lines [format "%-12s %-13s %-13s %s" C$ring ${ring}_charge 0 1p]
    lappend lines [format "%-12s %-13s %-13s %s" B$ring 0 ${ring}_count \
        "I=1p*max(ddt(tanh($argument)),0)/2"]
    lappend lines [format "%-12s %-13s %-13s %s" C${ring}_count ${ring}_count 0 1p]
    return $lines
}

# .ic lines, four levels a line
proc ringdecks::initial {levels} {
    set lines {}
    for {set index 0} {$index < [llength $levels]} {incr index 4} {
        set group [join [lrange $levels $index [expr {$index + 3}]]]
        lappend lines [expr {$index == 0 ? ".ic $group" : "+   $group"}]
    }
    return $lines
}

proc ringdecks::ring {word ring tokens} {
    variable stages
    set lines {}
    set channels {}
    set values {}
    foreach {channel value} $tokens {
        lappend channels $channel
        lappend values $value
    }
    if {[llength $values] == 1} {
        lappend lines "* $ring: one token, value $values"
    } else {
        lappend lines "* $ring: $word tokens, values $values on channels $channels"
    }

    lappend lines [format "%-12s %-13s %-13s %s" V$ring vdd ${ring}_vdd 0]
    for {set stage 0} {$stage < $stages} {incr stage} {
        set before [expr {($stage + $stages - 1) % $stages}]
        lappend lines [format "%-12s %-11s %-11s %-11s %-11s rn  %-11s 0  st_sstfb_1" \
            X${ring}_$stage ${ring}_c${before}_0 ${ring}_c${before}_1 \
            ${ring}_c${stage}_0 ${ring}_c${stage}_1 ${ring}_vdd]
    }
    lappend lines {*}[meters $ring "(v(${ring}_c0_0)+v(${ring}_c0_1))*{20/vdd}-10"]

    # a token of value v holds rail v of its channel high
    set levels {}
    for {set channel 0} {$channel < $stages} {incr channel} {
        set held -1
        foreach {place value} $tokens {
            if {$place == $channel} {
                set held $value
            }
        }
        foreach rail {0 1} {
            lappend levels "v(${ring}_c${channel}_$rail)=[expr {$held == $rail ? "{vdd}" : "0"}]"
        }
    }
    lappend levels "v(${ring}_charge)=0" "v(${ring}_count)=0"
    lappend lines {*}[initial $levels]
    return [join $lines \n]
}

proc ringdecks::reference {} {
    set lines {}
    for {set stage 0} {$stage < 5} {incr stage} {
        set next [expr {($stage + 1) % 5}]
        lappend lines [format "%-12s %-11s %-11s vdd  0  sg13g2_inv_1" Xfo4_$stage fo4_$next fo4_$stage]
        foreach load {1 2 3} {
            lappend lines [format "%-12s %-11s %-11s vdd  0  sg13g2_inv_1" \
                Xfo4_${stage}_$load fo4_${stage}_$load fo4_$stage]
        }
    }
    lappend lines [format "%-12s %-13s %-13s %s" Bfo4 0 fo4_count \
        "I=1p*max(ddt(tanh(v(fo4_0)*{20/vdd}-10)),0)/2"]
    lappend lines [format "%-12s %-13s %-13s %s" Cfo4 fo4_count 0 1p]
    lappend lines ".ic v(fo4_0)=0 v(fo4_1)={vdd} v(fo4_2)=0 v(fo4_3)={vdd} v(fo4_4)=0 v(fo4_count)=0"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Control block
# ----------------------------------------------------------------------------

# .control opening and the counts of a run
proc ringdecks::opening {warmup transactions} {
    variable stages
    set lines [list .control "set wr_singlescale" "set wr_vecnames" ""]
    foreach {name value} [list stages $stages warmup $warmup transactions $transactions \
            inverters 5 periods 10] {
        lappend lines [format "let %-12s = %s" $name $value]
    }
    lappend lines [format "let %-12s = %s" last "warmup + transactions"]
    lappend lines [format "let %-12s = %s" end "last - 0.2"]
    lappend lines [format "let %-12s = %s" ceiling "6 * last"]
    lappend lines [format "let %-12s = %s" fo4_end "2 + periods"]
    lappend lines [format "let %-12s = %s" fo4_stop "fo4_end - 0.2"]
    lappend lines ""
    return $lines
}

# lines after the transient: the stop's note, the supply and the counts
proc ringdecks::after_run {} {
    set lines [list \
        "* ngspice reports a stop as 'Too many iterations without convergence' and" \
        "* 'tran simulation interrupted'. The points up to the stop stand as computed." \
        "" \
        "let supply = v(vdd)\[0\]" \
        "let half   = supply / 2"]
    foreach name {supply stages warmup transactions inverters periods} {
        lappend lines "echo $name = \$&$name"
    }
    return $lines
}

proc ringdecks::control {word warmup transactions rings} {
    variable counts
    set tokens [dict get $counts $word]
    set lines {}
    lappend lines {*}[opening $warmup $transactions]

    set whens {}
    foreach {ring placed} $rings {
        lappend whens "when v(${ring}_count) > \$&end"
    }
    lappend lines \
        "* Stop once every ring has counted its transactions and the reference its" \
        "* periods, or, when a ring has stopped, once the reference has counted six" \
        "* periods for each transaction. A count passes last - 0.5 as its last rise" \
        "* crosses half the supply. The reference's own count is part of the first" \
        "* stop because the one-token rings can finish before fo4_last." \
        "stop [join $whens] when v(fo4_count) > \$&fo4_stop" \
        "stop when v(fo4_count) > \$&ceiling" \
        "" \
        "* The 10 ps step is ngspice's largest and sets the accuracy. A one-token" \
        "* ring of the schematic at tt read 0.2% longer than with 2 ps, and 4.6%" \
        "* longer with 50 ps. The stops end the run long before 1 us." \
        "tran 10p 1u" \
        "" \
        {*}[after_run]

    set probes {}
    foreach {ring placed} $rings {
        set ones 0
        foreach {channel value} $placed {
            incr ones [expr {$value == 1}]
        }
        lappend lines "" "echo ${ring}_tokens = $tokens" "echo ${ring}_ones = $ones" \
            "let ${ring}_sum = v(${ring}_c0_0) + v(${ring}_c0_1)" \
            "let ${ring}_coulombs = v(${ring}_charge) * 1e-12"
        foreach {name rise} {time_first warmup time_last last} {
            lappend lines "meas tran ${ring}_$name when ${ring}_sum=\$&half rise=\$&$rise"
        }
        foreach {name rise} {charge_first warmup charge_last last} {
            lappend lines "meas tran ${ring}_$name find ${ring}_coulombs when ${ring}_sum=\$&half rise=\$&$rise"
        }
        lappend probes v(${ring}_c0_0) v(${ring}_c0_1)
    }

    lappend lines "" \
        "meas tran idle_current avg i(vidle)" \
        "meas tran fo4_first when v(fo4_0)=\$&half rise=2" \
        "meas tran fo4_last when v(fo4_0)=\$&half rise=\$&fo4_end"
    if {$tokens == 1} {
        set ring [lindex $rings 0]
        lappend lines "" \
            "* S0 and A of stage 4 in the second pass of the token" \
            "meas tran s_fall when v(x${ring}_4.s0)=\$&half fall=2" \
            "meas tran s_rise when v(x${ring}_4.s0)=\$&half rise=2" \
            "meas tran a_rise when v(x${ring}_4.a)=\$&half rise=2" \
            "meas tran a_fall when v(x${ring}_4.a)=\$&half fall=2"
    }
    lappend lines "" "wrdata channels $probes" .endc
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

proc ringdecks::deck {word warmup transactions rings} {
    variable counts
    set tokens [dict get $counts $word]
    set noun [expr {$tokens == 1 ? "rings of st_sstfb_1 with one token" : "ring of st_sstfb_1 with $word tokens"}]
    set sections {}
    lappend sections "* ring_sstfb_$word: nine-stage $noun\n[title "ring_sstfb_$word.sp      nine-stage $noun"]\n* Generated by bench/ring_decks.tcl."
    lappend sections "[title {Supply and reset}]\nVdd   vdd  0  {vdd}\nVrn   rn   0  {vdd}"

    set text "[title [expr {$tokens == 1 ? "Rings" : "Ring"}]]
* Stage j takes channel j-1 and drives channel j. Each ring draws its supply
* through a 0 V source whose current is integrated on 1 pF, so the charge
* node reads picocoulombs. The count node rises by one as channel 0 (either
* rail) rises through a narrow band around half the supply, so a glitch on a
* low rail adds nothing. Tokens are placed by .ic on the channel wires alone,
* and the stages' state nodes settle from them in the operating point."
    foreach {ring placed} $rings {
        append text "\n\n[ring $word $ring $placed]"
    }
    lappend sections $text

    lappend sections "[title Leakage]
* One idle stage whose R channel is its own L channel.
[format "%-12s %-13s %-13s %s" Vidle vdd idle_vdd 0]
[format "%-12s %-11s %-11s %-11s %-11s rn  %-11s 0  st_sstfb_1" Xidle idle_0 idle_1 idle_0 idle_1 idle_vdd]
.ic v(idle_0)=0 v(idle_1)=0"

    lappend sections "[title {FO4 reference}]
* Five sg13g2_inv_1 in a ring, each driving the next and three more. The
* count node rises by one each period and bounds the run when a ring stops.
* signoff supplies the kit's inverter, extracted from its layout unless the
* run is on the schematic.
[reference]"

    lappend sections "[title {Run and measures}]\n[control $word $warmup $transactions $rings]"
    return "[join $sections \n\n]\n\n.end\n"
}

# ----------------------------------------------------------------------------
# GasP rings
# ----------------------------------------------------------------------------

# nine stages with their latch loads, supply meter, transaction counter and
# initial wire levels
proc ringdecks::gasp_ring {ring tokens} {
    variable stages
    variable latch_load
    set count [llength $tokens]
    set lines {}
    if {$count == 1} {
        lappend lines "* $ring: one token, on wire $tokens"
    } else {
        lappend lines "* $ring: $count tokens, on wires $tokens"
    }

    lappend lines [format "%-12s %-13s %-13s %s" V$ring vdd ${ring}_vdd 0]
    for {set stage 0} {$stage < $stages} {incr stage} {
        set before [expr {($stage + $stages - 1) % $stages}]
        lappend lines [format "%-12s %-11s %-11s %-11s rn  %-11s 0  st_gasp_1" \
            X${ring}_$stage ${ring}_w$before ${ring}_w$stage ${ring}_g$stage ${ring}_vdd]
    }
    for {set stage 0} {$stage < $stages} {incr stage} {
        lappend lines [format "%-12s %-13s %-13s %s" C${ring}_g$stage ${ring}_g$stage 0 $latch_load]
    }
    lappend lines {*}[meters $ring "10-v(${ring}_w0)*{20/vdd}"]

    # a low wire holds a token
    set levels {}
    for {set wire 0} {$wire < $stages} {incr wire} {
        lappend levels "v(${ring}_w$wire)=[expr {$wire in $tokens ? "0" : "{vdd}"}]"
    }
    lappend levels "v(${ring}_charge)=0" "v(${ring}_count)=0"
    lappend lines {*}[initial $levels]
    return [join $lines \n]
}

proc ringdecks::ring3 {} {
    set lines {}
    for {set stage 0} {$stage < 3} {incr stage} {
        set next [expr {($stage + 1) % 3}]
        lappend lines [format "%-12s %-11s %-11s vdd  0  sg13g2_inv_1" Xring3_$stage ring3_$next ring3_$stage]
    }
    lappend lines [format "%-12s %-13s %-13s %s" Bring3 0 ring3_count \
        "I=1p*max(ddt(tanh(v(ring3_0)*{20/vdd}-10)),0)/2"]
    lappend lines [format "%-12s %-13s %-13s %s" Cring3 ring3_count 0 1p]
    lappend lines ".ic v(ring3_0)=0 v(ring3_1)={vdd} v(ring3_2)=0 v(ring3_count)=0"
    return [join $lines \n]
}

proc ringdecks::gasp_control {word warmup transactions tokens} {
    set ring $word
    set lines {}
    lappend lines {*}[opening $warmup $transactions]

    lappend lines \
        "* Stop once the ring has counted its transactions and both references" \
        "* their periods, or, when the ring has stopped, once the FO4 reference has" \
        "* counted six periods for each transaction. A count passes last - 0.5 as" \
        "* its last fall crosses half the supply." \
        "stop when v(${ring}_count) > \$&end when v(fo4_count) > \$&fo4_stop when v(ring3_count) > \$&fo4_stop" \
        "stop when v(fo4_count) > \$&ceiling" \
        "" \
        "* The 10 ps step is ngspice's largest and sets the accuracy. The stops" \
        "* end the run long before 1 us." \
        "tran 10p 1u" \
        "" \
        {*}[after_run]

    # One wire a channel, so the reader takes no token values.
    lappend lines "echo rails = 1" "" \
        "echo ${ring}_tokens = [llength $tokens]" \
        "let ${ring}_coulombs = v(${ring}_charge) * 1e-12"
    foreach {name fall} {time_first warmup time_last last} {
        lappend lines "meas tran ${ring}_$name when v(${ring}_w0)=\$&half fall=\$&$fall"
    }
    foreach {name fall} {charge_first warmup charge_last last} {
        lappend lines "meas tran ${ring}_$name find ${ring}_coulombs when v(${ring}_w0)=\$&half fall=\$&$fall"
    }

    lappend lines "" \
        "meas tran idle_current avg i(vidle)" \
        "meas tran fo4_first when v(fo4_0)=\$&half rise=2" \
        "meas tran fo4_last when v(fo4_0)=\$&half rise=\$&fo4_end" \
        "meas tran ring3_first when v(ring3_0)=\$&half rise=2" \
        "meas tran ring3_last when v(ring3_0)=\$&half rise=\$&fo4_end"
    if {[llength $tokens] == 1} {
        lappend lines "" \
            "* A and G of stage 4 in the second pass of the token" \
            "meas tran a_fall when v(x${ring}_4.a)=\$&half fall=2" \
            "meas tran a_rise when v(x${ring}_4.a)=\$&half rise=2" \
            "meas tran g_rise when v(${ring}_g4)=\$&half rise=2" \
            "meas tran g_fall when v(${ring}_g4)=\$&half fall=2"
    }
    lappend lines "" "wrdata wires v(${ring}_w0)" .endc
    return [join $lines \n]
}

proc ringdecks::gasp_deck {word warmup transactions tokens} {
    set noun [expr {[llength $tokens] == 1 ? "one token" : "$word tokens"}]
    set sections {}
    lappend sections "* ring_gasp_$word: nine-stage ring of st_gasp_1 with $noun\n[title "ring_gasp_$word.sp      nine-stage ring of st_gasp_1 with $noun"]\n* Generated by bench/ring_decks.tcl."
    lappend sections "[title {Supply and reset}]\nVdd   vdd  0  {vdd}\nVrn   rn   0  {vdd}"

    lappend sections "[title Ring]
* Stage j takes wire j-1 as L and drives wire j as R, and a low wire holds a
* token. Each G drives the lumped load of a latch column. The ring draws its
* supply through a 0 V source whose current is integrated on 1 pF, so the
* charge node reads picocoulombs. The count node rises by one as wire 0 falls
* through a narrow band around half the supply, which is a token arriving.
* Tokens are placed by .ic on the wires alone, and the stages' internal
* nodes settle from them in the operating point.

[gasp_ring $word $tokens]"

    lappend sections "[title Leakage]
* One idle stage whose R wire is its own L wire, held empty.
[format "%-12s %-13s %-13s %s" Vidle vdd idle_vdd 0]
[format "%-12s %-11s %-11s %-11s rn  %-11s 0  st_gasp_1" Xidle idle idle idle_g idle_vdd]
.ic v(idle)={vdd}"

    lappend sections "[title {FO4 reference}]
* Five sg13g2_inv_1 in a ring, each driving the next and three more. The
* count node rises by one each period and bounds the run when the ring stops.
* signoff supplies the kit's inverter, extracted from its layout unless the
* run is on the schematic.
[reference]"

    lappend sections "[title {Three-inverter ring}]
* Three sg13g2_inv_1 in a ring, each driving the next alone. A GasP stage
* is designed to run at about the speed of this ring.
[ring3]"

    lappend sections "[title {Run and measures}]\n[gasp_control $word $warmup $transactions $tokens]"
    return "[join $sections \n\n]\n\n.end\n"
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc ringdecks::main {arguments} {
    variable decks
    variable gasp_decks
    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh bench/ring_decks.tcl \[FOLDER\]"
        return 2
    }
    set folder [lindex $arguments 0]
    if {$folder eq ""} {
        set folder [file dirname [file normalize [info script]]]
    }
    foreach {word warmup transactions rings} $decks {
        set path [file join $folder ring_sstfb_$word.sp]
        set channel [open $path w]
        puts -nonewline $channel [deck $word $warmup $transactions $rings]
        close $channel
    }
    foreach {word warmup transactions tokens} $gasp_decks {
        set path [file join $folder ring_gasp_$word.sp]
        set channel [open $path w]
        puts -nonewline $channel [gasp_deck $word $warmup $transactions $tokens]
        close $channel
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [ringdecks::main $::argv]
}
