# ----------------------------------------------------------------------------
# generate.test      bad input to the generator and schematic filler
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set tclsh [info nameofexecutable]
set cell  st_c2_1
set kit   ihp-sg13g2
set pdk   /opt/pdk
if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
    set pdk $::env(PDK_ROOT)
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Copy the tracked and untracked source files, which leaves out build/.
proc copy_tree {from to} {
    foreach name [split [exec git -C $from ls-files -co --exclude-standard -z] \0] {
        set source [file join $from $name]
        if {$name eq "" || ![file isfile $source]} continue
        file mkdir [file dirname [file join $to $name]]
        file copy $source [file join $to $name]
    }
}

proc read_bytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
}

# Run a command in the scratch copy and return its exit status and stderr.
# Options -set NAME VALUE and -unset NAME change the environment of this
# run only, on top of a known kit and PDK_ROOT.
proc run {args} {
    set changes [dict create KIT $::kit PDK_ROOT $::pdk]
    set removed {}
    while {[string match -* [lindex $args 0]]} {
        set args [lassign $args option name]
        switch -- $option {
            -set    { set args [lassign $args value]; dict set changes $name $value }
            -unset  { dict unset changes $name; lappend removed $name }
            default { error "run: unknown option $option" }
        }
    }

    set saved [array get ::env]
    dict for {name value} $changes {
        set ::env($name) $value
    }
    foreach name $removed {
        unset -nocomplain ::env($name)
    }
    set errors [file join $::folder stderr.txt]
    set here [pwd]
    cd $::tree
    set status 0
    try {
        if {[catch {exec {*}$args 2> $errors}]} {
            lassign $::errorCode kind pid code
            set status [expr {$kind eq "CHILDSTATUS" ? $code : $::errorCode}]
        }
    } finally {
        cd $here
        foreach name [concat [dict keys $changes] $removed] {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
    return [list $status [string trim [read_bytes $errors]]]
}

proc generate {args} {
    run {*}[lrange $args 0 end-1] $::tclsh magic/generate.tcl [lindex $args end]
}

proc schematic {template sizes} {
    run $::tclsh tech/schematic.tcl $template $sizes build/schematic/$::cell.spice
}

# Every file in the view folders, with its mtime and bytes.
proc snapshot {} {
    set views [dict create]
    foreach folder {gds mag lef schematic} {
        foreach path [lsort [glob -nocomplain -directory [file join $::tree build $folder] *]] {
            set name build/$folder/[file tail $path]
            dict set views $name [list [file mtime $path] [read_bytes $path]]
        }
    }
    return $views
}

# Views that differ from the good build, or "unchanged".
proc changed_views {} {
    set now [snapshot]
    set changed {}
    foreach name [lsort -unique [concat [dict keys $::good] [dict keys $now]]] {
        if {![dict exists $::good $name] || ![dict exists $now $name]
                || [dict get $::good $name] ne [dict get $now $name]} {
            lappend changed $name
        }
    }
    return [expr {[llength $changed] ? $changed : "unchanged"}]
}

# Exit status, "clear" when stderr matches every pattern (or else the
# message itself), and the views that changed.
proc outcome {result patterns} {
    lassign $result status message
    set clear clear
    foreach pattern $patterns {
        if {![regexp -nocase -- $pattern $message]} {
            set clear $message
            break
        }
    }
    return [list $status $clear [changed_views]]
}

proc use_sizes {name} {
    file copy -force [file join $::cases $name.tcl] $::table
}

proc restore_sizes {} {
    write_text $::table $::table_text
}

# ----------------------------------------------------------------------------
# Scratch copy and good build
# ----------------------------------------------------------------------------

set folder [exec mktemp -d]
set tree   [file join $folder tree]
set empty  [file join $folder pdk_empty]
file mkdir $tree $empty
copy_tree $root $tree

set template   cells/$cell/$cell.spice
set table      [file join $tree cells $cell sizes.tcl]
set table_text [read_bytes $table]
set cases      [file join $tree tests cases generate]

set good_build [list [generate $cell] [schematic $template cells/$cell/sizes.tcl]]
if {$good_build ne {{0 {}} {0 {}}}} {
    file delete -force $folder
    error "good build of $cell failed: $good_build"
}
set good [snapshot]

# ----------------------------------------------------------------------------
# Case inputs
# ----------------------------------------------------------------------------

# Derive the bad tables and template from the cell's own files so that they
# follow any change to its sizes.
write_text $cases/missing.tcl  [regsub -line -- {^set wn_keep\s.*\n} $table_text {}]
write_text $cases/word.tcl     [regsub -line -- {^set wn_stack\s.*$} $table_text {set wn_stack   abc}]
write_text $cases/negative.tcl [regsub -line -- {^set wn_stack\s.*$} $table_text {set wn_stack   -0.64}]
write_text $cases/zero.tcl     [regsub -line -- {^set wn_stack\s.*$} $table_text {set wn_stack   0}]
write_text $cases/unused.tcl   "${table_text}set wn_spare   0.30\n"

set template_text [read_bytes [file join $tree $template]]
write_text $cases/extra.spice [regsub -line -- {^\.ends} $template_text \
    "XN5 X Y VSS VSS sg13_lv_nmos w={wn_weak}u l={l_keep}u ng=1\n\n&"]

# ----------------------------------------------------------------------------
# Cell names
# ----------------------------------------------------------------------------

test generate-1.1 {unknown cell} -body {
    outcome [generate st_nosuch_1] {{^generate: } st_nosuch_1}
} -result {1 clear unchanged}

test generate-1.2 {path in place of a cell name} -body {
    outcome [generate ../st_c2_1] {{^generate: } {\.\./st_c2_1}}
} -result {1 clear unchanged}

# ----------------------------------------------------------------------------
# Size tables
# ----------------------------------------------------------------------------

test generate-2.1 {size table without wn_keep} -setup {
    use_sizes missing
} -body {
    outcome [generate $cell] {{^generate: } {size table|sizes\.tcl} wn_keep}
} -cleanup {
    restore_sizes
} -result {1 clear unchanged}

test generate-2.2 {word in place of a size} -setup {
    use_sizes word
} -body {
    outcome [generate $cell] {{^generate: } {size table|sizes\.tcl} wn_stack abc}
} -cleanup {
    restore_sizes
} -result {1 clear unchanged}

test generate-2.3 {negative size} -setup {
    use_sizes negative
} -body {
    outcome [generate $cell] {{^generate: } {size table|sizes\.tcl} wn_stack -0\.64}
} -cleanup {
    restore_sizes
} -result {1 clear unchanged}

test generate-2.4 {zero size} -setup {
    use_sizes zero
} -body {
    outcome [generate $cell] {{^generate: } {size table|sizes\.tcl} wn_stack}
} -cleanup {
    restore_sizes
} -result {1 clear unchanged}

test generate-2.5 {size table names a size the cell does not use} -setup {
    use_sizes unused
} -body {
    outcome [generate $cell] {{^generate: } {size table|sizes\.tcl} wn_spare}
} -cleanup {
    restore_sizes
} -result {1 clear unchanged}

# ----------------------------------------------------------------------------
# Kit and PDK
# ----------------------------------------------------------------------------

test generate-3.1 {PDK_ROOT not set} -body {
    outcome [generate -unset PDK_ROOT $cell] {{^generate: } PDK_ROOT}
} -result {1 clear unchanged}

test generate-3.2 {PDK_ROOT names an empty folder} -body {
    outcome [generate -set PDK_ROOT $empty $cell] {{^generate: } PDK_ROOT pdk_empty}
} -result {1 clear unchanged}

test generate-3.3 {kit that is not supported} -body {
    outcome [generate -set KIT nokit $cell] {{^generate: } nokit}
} -result {1 clear unchanged}

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

test generate-4.1 {schematic from a table without wn_keep} -body {
    outcome [schematic $template $cases/missing.tcl] {{^schematic: } missing\.tcl wn_keep}
} -result {1 clear unchanged}

test generate-4.2 {schematic from a table with a word in place of a size} -body {
    outcome [schematic $template $cases/word.tcl] {{^schematic: } word\.tcl wn_stack abc}
} -result {1 clear unchanged}

test generate-4.3 {template names a size the table lacks} -body {
    outcome [schematic $cases/extra.spice cells/$cell/sizes.tcl] {{^schematic: } wn_weak}
} -result {1 clear unchanged}

test generate-4.4 {table names a size the template does not use} -body {
    outcome [schematic $template $cases/unused.tcl] {{^schematic: } unused\.tcl wn_spare}
} -result {1 clear unchanged}

test generate-4.5 {missing template} -body {
    outcome [schematic $cases/absent.spice cells/$cell/sizes.tcl] {{^schematic: } absent\.spice}
} -result {1 clear unchanged}

test generate-4.6 {missing size table} -body {
    outcome [schematic $template $cases/absent.tcl] {{^schematic: } absent\.tcl}
} -result {1 clear unchanged}

# ----------------------------------------------------------------------------
# Good input
# ----------------------------------------------------------------------------

test generate-5.1 {generator and schematic succeed on good input} -body {
    list [generate $cell] [schematic $template cells/$cell/sizes.tcl]
} -result {{0 {}} {0 {}}}

test generate-5.2 {generator and schematic succeed on st_sstfb_1} -body {
    list [generate st_sstfb_1] [run $::tclsh tech/schematic.tcl cells/st_sstfb_1/st_sstfb_1.spice \
        cells/st_sstfb_1/sizes.tcl build/schematic/st_sstfb_1.spice]
} -result {{0 {}} {0 {}}}

test generate-5.3 {generator and schematic succeed on st_gasp_1} -body {
    list [generate st_gasp_1] [run $::tclsh tech/schematic.tcl cells/st_gasp_1/st_gasp_1.spice \
        cells/st_gasp_1/sizes.tcl build/schematic/st_gasp_1.spice]
} -result {{0 {}} {0 {}}}

cleanupTests
file delete -force $folder
