# ----------------------------------------------------------------------------
# lane.tcl      single-track and GasP lanes of a FIFO netlist, as linked
# ----------------------------------------------------------------------------
# ST_ROOT=DIR ST_NETLIST=FILE.v openroad -no_init -no_splash -exit tests/cases/flow/lane.tcl

set root $::env(ST_ROOT)
set kit  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef]

read_lef [file join $kit sg13g2_tech.lef]
read_lef [file join $kit sg13g2_stdcell.lef]
foreach lef [lsort [glob [file join $root lef *.lef]]] {
    read_lef $lef
}
read_verilog $::env(ST_NETLIST)
link_design fifo_bd
set block [ord::get_db_block]

# each slice's pins and nets, then the pin count of each net
set nets {}
foreach instance [$block getInsts] {
    if {[[$instance getMaster] getName] ne "st_sstfb_1"} continue
    set line [list lane [$instance getName]]
    foreach pin {L0 L1 R0 R1 RN} {
        set net [[$instance findITerm $pin] getNet]
        set name [expr {$net eq "NULL" ? "none" : [$net getName]}]
        lappend line $pin $name
        if {$net ne "NULL"} {
            dict set nets $name [llength [$net getITerms]]
        }
    }
    puts $line
}
dict for {name count} $nets {
    puts [list net $name $count]
}

# each GasP stage's pins and nets, then every pin on the nets of the
# stages and of the latches
set reached {}
foreach instance [$block getInsts] {
    set master [[$instance getMaster] getName]
    if {$master ni {st_gasp_1 sg13g2_dlhq_1}} continue
    set line [list gasp [$instance getName]]
    foreach iterm [$instance getITerms] {
        set net [$iterm getNet]
        if {$net eq "NULL" || [$net getSigType] in {POWER GROUND}} continue
        lappend line [[$iterm getMTerm] getName] [$net getName]
        dict set reached [$net getName] $net
    }
    if {$master eq "st_gasp_1"} {
        puts $line
    }
}
dict for {name net} $reached {
    foreach iterm [$net getITerms] {
        set instance [$iterm getInst]
        puts [list term $name [$instance getName] [[$iterm getMTerm] getName] [[$instance getMaster] getName]]
    }
}
