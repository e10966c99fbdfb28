# ----------------------------------------------------------------------------
# build.tcl      case databases of the route check
# ----------------------------------------------------------------------------
# ST_OUT=DIR openroad -no_init -no_splash -exit tests/cases/routecheck/build.tcl

set here [file dirname [file normalize [info script]]]
set kit  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef]
set out  $::env(ST_OUT)
file mkdir $out
set_thread_count 1

read_lef [file join $kit sg13g2_tech.lef]
read_lef [file join $kit sg13g2_stdcell.lef]
read_lef [file join $here cells.lef]
write_db [file join $out noblock.odb]

read_verilog [file join $here case.v]
link_design case_top

initialize_floorplan -site CoreSite -die_area {0 0 14.4 15.12} -core_area {2.88 3.78 11.52 11.34}
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
place_inst -name driver -location {3.84 3.78} -status PLACED
place_inst -name load -location {7.68 3.78} -status PLACED
place_pins -hor_layers Metal3 -ver_layers Metal2
set_routing_layers -signal Metal2-Metal5
global_route
write_db [file join $out unrouted.odb]

detailed_route -output_drc [file join $out clean.rpt] -or_seed 1
write_db [file join $out clean.odb]

# detailed_route stops with DRT-0073 on a pin it cannot reach, so a routed
# database with such a pin is made by removing the access points of one
set pin [[[ord::get_db_block] findInst load] findITerm A]
$pin clearPrefAccessPoints
write_db [file join $out unreachable.odb]

# the routed case with its signal nets removed, so no pin is on one
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] eq "SIGNAL"} {
        odb::dbNet_destroy $net
    }
}
write_db [file join $out nosignal.odb]
