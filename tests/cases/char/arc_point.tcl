# ----------------------------------------------------------------------------
# arc_point.tcl      st_c2_1 arcs and pins at one point in OpenSTA
# ----------------------------------------------------------------------------
# sta -no_init -no_splash -exit arc_point.tcl, with ST_LIB, ST_SLEW (ns),
# ST_LOAD (pF) and ST_TOP (a scratch Verilog file) set.

read_liberty $env(ST_LIB)
set file [open $env(ST_TOP) w]
puts $file "module point_top (a, b, y);\n  input a, b;\n  output y;\n  st_c2_1 u (.A(a), .B(b), .Y(y));\nendmodule"
close $file
read_verilog $env(ST_TOP)
link_design point_top
set_input_transition $env(ST_SLEW) [all_inputs]
set_load $env(ST_LOAD) [all_outputs]
set scene [sta::cmd_scene]

foreach pin {A B} {
    puts [format "PIN %s %s" $pin [get_property [get_lib_pins */st_c2_1/$pin] capacitance]]
}

# The other input's arcs are disabled, so the slew at Y is that of the arcs
# from this input alone.
foreach {related other} {A B B A} {
    set_disable_timing -from $other -to Y [get_cells u]
    foreach edge [join [get_timing_edges -of_objects [get_cells u]]] {
        if {[get_property [$edge from_pin] lib_pin_name] ne $related} continue
        foreach arc [$edge timing_arcs] {
            set out [$arc to_edge_name]
            set delay [expr {[$edge arc_delay $arc $scene max] * 1e9}]
            set slew [get_property [get_pins u/Y] slew_max_$out]
            puts [format "ARC %s %s %.6f %s" $related $out $delay $slew]
        }
    }
    unset_disable_timing -from $other -to Y [get_cells u]
}
