# ----------------------------------------------------------------------------
# one_point.tcl      characterise.tcl on a grid of one point
# ----------------------------------------------------------------------------
# tclsh one_point.tcl CHARACTERISE SLEW LOAD [-corner NAME ...] CELL ...

lassign $argv script slew load
source $script
set measure::slews [list $slew]
set measure::loads [list $load]
cd $root
characterise::main [lrange $argv 3 end]
