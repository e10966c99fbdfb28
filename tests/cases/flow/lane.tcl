# ----------------------------------------------------------------------------
# lane.tcl      single-track lane of a FIFO netlist, as OpenROAD links it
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
