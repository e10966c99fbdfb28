# ----------------------------------------------------------------------------
# run.tcl      the block flow, then its timing view's port conditions
# ----------------------------------------------------------------------------
# ST_ROOT=DIR and the flow's own variables
# openroad -no_init -no_splash -exit tests/cases/flow/run.tcl

source [file join $::env(ST_ROOT) block fifo_bd flow.tcl]

# output loads in fF, input drivers in the SDC
foreach port [get_ports -quiet *] {
    if {[get_property $port direction] ne "output"} continue
    set load [expr {[sta::port_ext_pin_cap $port max] * 1e15}]
    puts [format "load %s %.4f" [get_full_name $port] $load]
}
write_sdc [file join $::env(ST_OUT) timing.sdc]
