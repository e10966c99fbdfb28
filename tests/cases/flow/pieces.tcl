# ----------------------------------------------------------------------------
# pieces.tcl      the flow's checks on the Muller ring case
# ----------------------------------------------------------------------------
# ST_ROOT=DIR ST_PIECE=core|placed|loops ST_OUT=DIR [ST_ORIGINS="X Y ..."]
# openroad -no_init -no_splash -exit tests/cases/flow/pieces.tcl

set here [file dirname [file normalize [info script]]]
set root $::env(ST_ROOT)
set kit  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set out  $::env(ST_OUT)
file mkdir $out
set_thread_count 1

namespace eval ::flow { variable procs_only 1 }
source [file join $root block fifo_bd flow.tcl]

# case design
read_lef [file join $kit lef sg13g2_tech.lef]
read_lef [file join $kit lef sg13g2_stdcell.lef]
read_lef [file join $root lef st_c2_1.lef]
read_liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
read_liberty [file join $root lib st_tt_1p20V_25C.lib]
read_verilog [file join $here ring.v]
link_design case_ring
set block [ord::get_db_block]

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error $message"
    }
    return ok
}

switch -- $::env(ST_PIECE) {
    core {
        foreach {x y} $::env(ST_ORIGINS) {
            $block setCoreArea [odb::new_Rect $x $y [expr {$x + 15360}] [expr {$y + 15120}]]
            puts "core $x $y: [outcome {flow::check_core $block}]"
        }
    }
    placed {
        initialize_floorplan -site CoreSite -die_area {0 0 30.72 30.24} -core_area {7.68 7.56 23.04 22.68}
        global_placement -skip_io -density 0.6
        detailed_placement
        set flow::row_cells {st_c2_1}
        puts "placed all: [outcome {flow::check_placed $block}]"
        set flow::row_cells {st_c2_1 st_ac2_1}
        puts "placed no st_ac2_1: [outcome {flow::check_placed $block}]"
        set flow::row_cells {st_c2_1}
        [$block findInst invert_1] setPlacementStatus NONE
        puts "placed but invert_1: [outcome {flow::check_placed $block}]"
    }
    loops {
        write_sdf -no_timestamp [file join $out untimed.sdf]
        puts "loops: [outcome {puts "loop arcs timed in [flow::time_loop_arcs] passes"}]"
        write_sdf -no_timestamp [file join $out timed.sdf]
    }
    default {
        error "unknown piece $::env(ST_PIECE)"
    }
}
