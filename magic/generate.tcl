# ----------------------------------------------------------------------------
# generate.tcl      draw one cell in Magic and place its views
# ----------------------------------------------------------------------------
# tclsh magic/generate.tcl CELL
# Checks the input, runs Magic in a scratch folder, passes the LEF through
# magic/lefpass.tcl and only then moves GDS, .mag and LEF into build/, so a
# failed run never replaces a good view.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech slice.tcl]
source [file join $root tech sizes.tcl]
source [file join $root magic lefpass.tcl]

proc fail {message} {
    puts stderr "generate: $message"
    exit 1
}

proc magicrc {} {
    if {[catch {plan::kit_folder} folder]} {
        fail $folder
    }
    set kit $::plan::kit
    set rc [file join $folder libs.tech magic $kit.magicrc]
    if {![file readable $rc]} {
        fail "no Magic setup for $kit under PDK_ROOT ($rc)"
    }
    return $rc
}

proc main {cell} {
    global root
    set rc [magicrc]

    set folder [file join $root cells $cell]
    if {![regexp {^st_[a-z0-9]+_[0-9]+$} $cell] || ![file isdirectory $folder]} {
        fail "unknown cell '$cell' (no folder cells/$cell)"
    }
    foreach file [list $cell.tcl $cell.spice sizes.tcl] {
        if {![file readable [file join $folder $file]]} {
            fail "cell $cell has no $file"
        }
    }

    # the generator reads the same sizes as the schematic, no more, no less
    set template [file join $folder $cell.spice]
    if {[catch {sizes::for_cell $template [file join $folder sizes.tcl]} message]} {
        fail $message
    }

    # scratch folder, emptied first
    set scratch [file join $root build tmp $cell]
    file delete -force $scratch
    file mkdir $scratch
    set ::env(ST_ROOT) $root
    set ::env(ST_CELL) $cell
    set ::env(ST_OUT)  $scratch
    set log [file join $scratch magic.log]
    set command [list magic -dnull -noconsole -rcfile $rc [file join $root magic build.tcl]]
    if {[catch {exec {*}$command < /dev/null > $log 2>@1} message]} {
        set text ""
        catch {
            set file [open $log]
            set text [read $file]
            close $file
        }
        foreach line [split $text \n] {
            if {[string match "generate:*" $line] || [string match "slice:*" $line]} {
                puts stderr $line
            }
        }
        fail "Magic failed for $cell; its log is $log"
    }
    foreach ext {gds mag lef} {
        if {![file exists [file join $scratch $cell.$ext]]} {
            fail "Magic wrote no $cell.$ext; its log is $log"
        }
    }

    # LEF pass, then move every view into place
    if {[catch {lefpass::run [file join $scratch $cell.lef] $cell} message]} {
        fail "LEF pass for $cell: $message"
    }
    foreach {ext folder} {gds gds mag mag lef lef} {
        set target [file join $root build $folder]
        file mkdir $target
        file rename -force [file join $scratch $cell.$ext] [file join $target $cell.$ext]
    }
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh magic/generate.tcl CELL"
    exit 2
}
main [lindex $argv 0]
