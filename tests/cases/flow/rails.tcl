# ----------------------------------------------------------------------------
# rails.tcl      Metal1 followpins of a block and its cells' rails
# ----------------------------------------------------------------------------
# ST_ODB=ROUTED.odb openroad -no_init -no_splash -exit tests/cases/flow/rails.tcl

read_db $::env(ST_ODB)
set block [ord::get_db_block]

# followpin widths, across the row
foreach net [$block getNets] {
    if {[$net getSigType] ni {POWER GROUND}} continue
    set widths {}
    foreach swire [$net getSWires] {
        foreach box [$swire getWires] {
            if {[$box getWireShapeType] ne "FOLLOWPIN" || [[$box getTechLayer] getName] ne "Metal1"} continue
            dict incr widths [$box getDY]
        }
    }
    dict for {width count} $widths {
        puts "followpin [$net getName] $width $count"
    }
}

# rail heights of every master placed, full-width Metal1 of its supply pins
set masters {}
foreach instance [$block getInsts] {
    dict set masters [[$instance getMaster] getName] [$instance getMaster]
}
dict for {name master} $masters {
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] ni {POWER GROUND}} continue
        set heights {}
        foreach mpin [$mterm getMPins] {
            foreach box [$mpin getGeometry] {
                if {[[$box getTechLayer] getName] ne "Metal1"} continue
                if {[$box xMin] > 0 || [$box xMax] < [$master getWidth]} continue
                lappend heights [$box getDY]
            }
        }
        puts "rail $name [$mterm getName] [lsort -integer -unique $heights]"
    }
}
