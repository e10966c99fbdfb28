# ----------------------------------------------------------------------------
# read_liberty.tcl      OpenSTA reads ST_LIB and lists its cells
# ----------------------------------------------------------------------------

read_liberty $env(ST_LIB)
foreach cell [get_lib_cells */*] {
    puts "CELL [get_name $cell]"
}
