# ----------------------------------------------------------------------------
# build.tcl      Magic side of the generator: draw, check, write
# ----------------------------------------------------------------------------
# Run by magic/generate.tcl with ST_ROOT, ST_CELL and ST_OUT set; any error
# leaves Magic with exit status 1 and nothing written to ST_OUT.

namespace eval build {}

proc build::main {} {
    set root $::env(ST_ROOT)
    set cell $::env(ST_CELL)
    set out  $::env(ST_OUT)

    foreach file {tech/slice.tcl tech/sizes.tcl magic/slice.tcl magic/celement.tcl} {
        uplevel #0 [list source [file join $root $file]]
    }

    # sizes become globals for the generator
    set folder [file join $root cells $cell]
    dict for {name value} [sizes::load [file join $folder sizes.tcl]] {
        set ::$name $value
    }
    uplevel #0 [list source [file join $folder $cell.tcl]]
    slice::finish $out
}

if {[catch {build::main} message]} {
    puts stderr "generate: $message"
    if {[info exists ::env(ST_DEBUG)]} {
        puts stderr $::errorInfo
    }
    exit 1
}
quit -noprompt
