# ----------------------------------------------------------------------------
# lefsize.tcl      cell sizes through OpenROAD's LEF reader
# ----------------------------------------------------------------------------
# openroad -no_init -no_splash -exit char/lefsize.tcl, with ST_LEFS holding
# the technology LEF first and then the cells' LEF files.

foreach path $::env(ST_LEFS) {
    read_lef $path
}
set db [ord::get_db]
set units [[$db getTech] getDbUnitsPerMicron]
foreach library [$db getLibs] {
    foreach master [$library getMasters] {
        puts [format "SIZE %s %.4f %.4f" [$master getName] \
            [expr {[$master getWidth] / double($units)}] \
            [expr {[$master getHeight] / double($units)}]]
    }
}
