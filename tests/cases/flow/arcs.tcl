# ----------------------------------------------------------------------------
# arcs.tcl      cell arcs of a netlist annotated from its SDF
# ----------------------------------------------------------------------------
# ST_LIBS="FILE.lib ..." ST_NETLIST=FILE.v ST_TOP=NAME ST_SDF=FILE.sdf
# sta -no_init -no_splash -exit tests/cases/flow/arcs.tcl

foreach lib $::env(ST_LIBS) {
    read_liberty $lib
}
read_verilog $::env(ST_NETLIST)
link_design $::env(ST_TOP)
read_sdf $::env(ST_SDF)

# every delay arc of every cell, with its SDF delay
set checks {setup hold width period recovery removal skew nochange}
set checked 0
set zero 0
foreach cell [get_cells *] {
    foreach edge [join [get_timing_edges -of_objects $cell]] {
        if {[$edge role] in $checks} continue
        set from [get_full_name [$edge from_pin]]
        set to [get_full_name [$edge to_pin]]
        foreach arc [$edge timing_arcs] {
            set rise_fall [$arc to_edge_name]
            foreach min_max {min max} {
                incr checked
                if {[get_property $edge delay_${min_max}_$rise_fall] <= 0} {
                    incr zero
                    puts "zero $from -> $to $rise_fall $min_max"
                }
            }
        }
    }
}
puts "arcs: $checked checked, $zero zero"
