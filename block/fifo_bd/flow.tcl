# ----------------------------------------------------------------------------
# flow.tcl      place and route of the bundled-data FIFO
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tech slice.tcl]

namespace eval flow {
    variable usage [join {
        "usage: ST_VERILOG=FILE.v ST_LEFS=\"FILE.lef ...\" ST_LIBS=\"FILE.lib ...\" ST_OUT=DIR"
        "       openroad -no_init -no_splash -exit block/fifo_bd/flow.tcl"
    } \n]

    # floorplan, in microns
    variable top          fifo_bd
    variable site         CoreSite
    variable utilisation  0.55
    variable margin_x     7.68
    variable margin_y     7.56
    variable pitch_x      0.48
    variable pitch_y      0.42

    # power ring
    variable ring_width   1.2
    variable ring_space   0.6
    variable ring_offset  0.84

    # Taps fall every two tap distances along a row, staggered between rows,
    # so a well shared by two rows has a tie every 13 um, and the 24 um of
    # st_sstfb_1 fit between two taps of one row. At 20 um, the ends of the
    # rows would sit right at the 20 um limit of LU.a. sg13g2_fill_1 is
    # left out of the fillers because filler_placement chooses among masters
    # of one width in no set order, and st_fill_1 must be placed.
    variable tap_master   st_tap_1
    variable tap_distance 13
    variable fillers      {sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 st_fill_1}
    variable row_cells    {st_c2_1 st_ac2_1 st_sstfb_1 st_gasp_1 st_tap_1 st_fill_1}

    # row cells without a timing view
    variable untimed      {st_sstfb_1 st_gasp_1}

    # ports of the timing view
    variable driver       sg13g2_buf_1
    variable load         0.005

    variable seed         1
    variable threads      2
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc flow::refuse {message} {
    variable usage
    puts stderr "flow: $message"
    puts stderr $usage
    exit 2
}

proc flow::argument {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        refuse "$name is not set"
    }
    return [string trim $::env($name)]
}

# round up to a whole number of steps
proc flow::ceiling {value step} {
    return [expr {ceil($value / $step - 1e-9) * $step}]
}

proc flow::check_kit {} {
    if {[catch {plan::kit_folder} message]} {
        puts stderr "flow: $message"
        exit 2
    }
}

proc flow::kit_file {kind name} {
    return [file join [plan::kit_folder] libs.ref sg13g2_stdcell $kind $name]
}

proc flow::site_height {name} {
    foreach library [[ord::get_db] getLibs] {
        set site [$library findSite $name]
        if {$site ne "NULL"} {
            return [$site getHeight]
        }
    }
    error "no LEF defines the site $name"
}

proc flow::instance_area {instances} {
    set area 0
    foreach instance $instances {
        set master [$instance getMaster]
        set area [expr {$area + double([$master getWidth]) * [$master getHeight]}]
    }
    return $area
}

proc flow::instances_of {block master} {
    set found {}
    foreach instance [$block getInsts] {
        if {[[$instance getMaster] getName] eq $master} {
            lappend found $instance
        }
    }
    return $found
}

proc flow::box {rect units} {
    set width [expr {[$rect dx] / double($units)}]
    set height [expr {[$rect dy] / double($units)}]
    return [format "%.2f x %.2f um (%.1f um2)" $width $height [expr {$width * $height}]]
}

proc flow::summary {block logic units} {
    variable tap_master
    set core_rect [$block getCoreArea]
    set taps [instances_of $block $tap_master]
    set all [llength [$block getInsts]]
    set filler [expr {$all - [llength $logic] - [llength $taps]}]
    set used [expr {[instance_area [concat $logic $taps]] / ([$core_rect dx] * double([$core_rect dy]))}]
    set markers 0
    foreach category [$block getMarkerCategories] {
        if {[$category getName] eq "DRC"} {
            set markers [$category getMarkerCount]
        }
    }
    puts "flow: [llength $logic] logic instances, [llength $taps] taps, $filler fill and decap, $all in all"
    puts [format "flow: utilisation %.3f (logic and taps over the core)" $used]
    puts "flow: core [box $core_rect $units], die [box [$block getDieArea] $units]"
    puts "flow: $markers detailed-route violations"
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

proc flow::check_core {block} {
    variable pitch_x
    variable pitch_y
    set units [$block getDbUnitsPerMicron]
    set origin [$block getCoreArea]
    if {[$origin xMin] % round($pitch_x * $units) || [$origin yMin] % round($pitch_y * $units)} {
        error "the core starts at [$origin xMin] [$origin yMin] database units, off the $pitch_x by $pitch_y um track grid"
    }
}

# Unplaced instances are named here first, because check_placement fails
# them only by count.
proc flow::check_placed {block} {
    variable row_cells
    set unplaced {}
    foreach instance [$block getInsts] {
        if {![$instance isPlaced]} {
            lappend unplaced [$instance getName]
        }
    }
    if {[llength $unplaced]} {
        set count [llength $unplaced]
        error "$count [expr {$count == 1 ? {instance} : {instances}}] not placed: [join [lrange [lsort $unplaced] 0 9] {, }]"
    }
    check_placement
    foreach cell $row_cells {
        if {![llength [instances_of $block $cell]]} {
            error "no instance of $cell was placed"
        }
    }
}

# ----------------------------------------------------------------------------
# Loop arcs
# ----------------------------------------------------------------------------

# OpenSTA breaks each combinational loop at one cell arc (here a C-element's
# B to Y) and gives that arc no delay, which write_sdf writes as zero. Each
# such arc is timed once with its input pin taken off its net, which opens
# every loop through it, and with the pin's slew held at the value it had on
# the net. The delay is then assigned to the arc. Reconnecting the pin can
# move the break to another arc, so this repeats until every broken arc has
# an assigned delay.
proc flow::time_loop_arcs {} {
    set assigned {}
    for {set pass 1} {$pass <= 20} {incr pass} {
        sta::find_delays
        set open {}
        foreach edge [sta::disabled_edges_sorted] {
            if {![$edge is_disabled_loop]} continue
            set key [list [get_full_name [$edge from_pin]] [get_full_name [$edge to_pin]]]
            foreach arc [$edge timing_arcs] {
                if {![dict exists $assigned $key [$arc to_edge_name]]} {
                    lappend open $edge
                    break
                }
            }
        }
        if {![llength $open]} {
            return [expr {$pass - 1}]
        }

        # inputs off their nets, slews held
        set inputs {}
        foreach edge $open {
            set pin [$edge from_pin]
            set name [get_full_name $pin]
            if {[dict exists $inputs $name]} continue
            set slews {}
            foreach min_max {min max} {
                foreach rise_fall {rise fall} {
                    dict set slews $min_max $rise_fall [get_property $pin slew_${min_max}_$rise_fall]
                }
            }
            dict set inputs $name [list [get_full_name [get_nets -of_objects $pin]] $slews]
        }
        dict for {name entry} $inputs {
            lassign $entry net slews
            disconnect_pin $net $name
            dict for {min_max by_edge} $slews {
                dict for {rise_fall slew} $by_edge {
                    set_assigned_transition -$min_max -$rise_fall $slew [get_pins $name]
                }
            }
        }

        # delays of the open arcs
        sta::find_delays
        set delays {}
        foreach edge $open {
            if {[$edge is_disabled_loop]} {
                error "[$edge to_string] is still in a loop with its input off the net"
            }
            set key [list [get_full_name [$edge from_pin]] [get_full_name [$edge to_pin]]]
            foreach arc [$edge timing_arcs] {
                set rise_fall [$arc to_edge_name]
                if {[dict exists $delays $key $rise_fall]} {
                    error "[$edge to_string] shares its $rise_fall arc with another condition, which set_assigned_delay cannot tell apart"
                }
                dict set delays $key $rise_fall [$edge arc_delays $arc]
            }
        }

        # inputs back, delays assigned
        dict for {name entry} $inputs {
            connect_pin [lindex $entry 0] $name
        }
        dict for {key by_edge} $delays {
            lassign $key from to
            dict for {rise_fall pair} $by_edge {
                foreach min_max {min max} value $pair {
                    set_assigned_delay -cell -$min_max -$rise_fall -from [get_pins $from] \
                        -to [get_pins $to] [sta::time_sta_ui $value]
                }
                dict set assigned $key $rise_fall $pair
            }
        }
    }
    error "combinational loops still hold arcs with no delay after [incr pass -1] passes"
}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

proc flow::main {} {
    variable top
    variable site
    variable utilisation
    variable margin_x
    variable margin_y
    variable pitch_x
    variable pitch_y
    variable ring_width
    variable ring_space
    variable ring_offset
    variable tap_master
    variable tap_distance
    variable fillers
    variable seed
    variable threads
    variable driver
    variable load
    variable untimed

    check_kit
    set verilog [argument ST_VERILOG]
    set lefs    [argument ST_LEFS]
    set libs    [argument ST_LIBS]
    set out     [argument ST_OUT]
    file mkdir $out
    set_thread_count $threads

    # technology and cells
    read_lef [kit_file lef sg13g2_tech.lef]
    read_lef [kit_file lef sg13g2_stdcell.lef]
    foreach lef $lefs {
        read_lef $lef
    }
    read_liberty [kit_file lib sg13g2_stdcell_typ_1p20V_25C.lib]
    foreach lib $libs {
        read_liberty $lib
    }
    read_verilog $verilog
    link_design $top
    set block [ord::get_db_block]
    set units [$block getDbUnitsPerMicron]

    # floorplan
    set logic [$block getInsts]
    set logic_area [expr {[instance_area $logic] / double($units * $units)}]
    set side [expr {sqrt($logic_area / $utilisation)}]
    set row_height [expr {[site_height $site] / double($units)}]
    set core_width [ceiling $side $pitch_x]
    set core_height [ceiling $side $row_height]
    set core [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
    set die [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]]
    initialize_floorplan -site $site -die_area $die -core_area $core
    check_core $block
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        make_tracks $layer -x_offset 0 -x_pitch $pitch_x -y_offset 0 -y_pitch $pitch_y
    }

    # taps
    tapcell -tapcell_master $tap_master -distance $tap_distance

    # power
    add_global_connection -net VDD -pin_pattern {^VDD$} -power
    add_global_connection -net VSS -pin_pattern {^VSS$} -ground
    global_connect
    set_voltage_domain -name CORE -power VDD -ground VSS
    define_pdn_grid -name core -voltage_domains CORE -pins {Metal4 Metal5}
    add_pdn_ring -grid core -layers {Metal5 Metal4} -widths $ring_width \
        -spacings $ring_space -core_offsets $ring_offset
    add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins -extend_to_core_ring
    add_pdn_connect -grid core -layers {Metal1 Metal4}
    add_pdn_connect -grid core -layers {Metal4 Metal5}
    pdngen

    # placement
    global_placement -skip_io
    place_pins -hor_layers Metal3 -ver_layers Metal2
    global_placement
    detailed_placement
    filler_placement $fillers
    global_connect
    check_placed $block

    # routing
    set_routing_layers -signal Metal2-Metal5
    set_wire_rc -signal -layer Metal2
    global_route
    detailed_route -output_drc [file join $out drc.rpt] -or_seed $seed

    # The views are written before timing, because the loop-arc pass takes
    # pins off their nets for a while.
    write_db [file join $out routed.odb]
    write_def [file join $out routed.def]
    write_verilog [file join $out routed.v]

    # summary
    report_design_area
    report_wire_length -summary -detailed_route
    summary $block $logic $units

    # The single-track cells have no timing view yet, and Icarus refuses SDF
    # interconnect delays on their ports, so their instances leave the
    # timing network and the SDF covers the rest of the block.
    foreach master $untimed {
        set instances [instances_of $block $master]
        foreach instance $instances {
            delete_instance [get_cells [$instance getName]]
        }
        puts "flow: [llength $instances] $master instances left out of the SDF"
    }

    # Wire parasitics come from the global routes, with each layer's
    # resistance and capacitance from the kit's technology LEF.
    set_driving_cell -lib_cell $driver [all_inputs]
    set_load $load [all_outputs]
    estimate_parasitics -global_routing
    set passes [time_loop_arcs]
    estimate_parasitics -global_routing
    write_sdf -no_timestamp [file join $out routed.sdf]
    puts "flow: loop arcs timed in $passes passes"
}

# A test sets ::flow::procs_only before it sources the file, to call the
# procs on a design of its own.
if {![info exists ::flow::procs_only]} {
    if {[catch {flow::main} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
