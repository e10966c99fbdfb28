# ----------------------------------------------------------------------------
# build.test      full build leaves the working tree clean
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cells {st_c2_1 st_ac2_1 st_tap_1 st_fill_1 st_sstfb_1 st_gasp_1}
set kit   ihp-sg13g2
set pdk   /opt/pdk
if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
    set pdk $::env(PDK_ROOT)
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Copy the tracked and untracked source files and the repository, which
# leaves out build/ and ignored files.
proc copy_tree {from to} {
    foreach name [split [exec git -C $from ls-files -co --exclude-standard -z] \0] {
        set source [file join $from $name]
        if {$name eq "" || ![file isfile $source]} continue
        file mkdir [file dirname [file join $to $name]]
        file copy $source [file join $to $name]
    }
    file copy [file join $from .git] [file join $to .git]
}

proc read_bytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

# Run a command in the scratch copy and return exit status, stdout and
# stderr. Make and Git settings of the caller are removed, because a run
# under `make test` would otherwise pass its flags to the inner make.
proc run {args} {
    set changes [dict create KIT $::kit PDK_ROOT $::pdk]
    set removed {MAKEFLAGS MFLAGS MAKELEVEL GIT_DIR GIT_WORK_TREE GIT_INDEX_FILE}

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
        if {[catch {exec {*}$args 2> $errors} output]} {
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
    return [list $status $output [string trim [read_bytes $errors]]]
}

# Exit status, with stderr added when it is not zero.
proc status {result} {
    lassign $result status output errors
    return [expr {$status == 0 ? 0 : [list $status $errors]}]
}

# Every file outside build/ and .git, with its mtime and bytes.
proc snapshot {{folder ""}} {
    set files [dict create]
    set path [file join $::tree $folder]
    foreach entry [lsort [glob -nocomplain -directory $path -tails * .*]] {
        if {$entry in {. ..}} continue
        set name [string trimleft $folder/$entry /]
        if {$name in {build .git}} continue
        set full [file join $::tree $name]
        if {[file isdirectory $full]} {
            set files [dict merge $files [snapshot $name]]
        } else {
            dict set files $name [list [file mtime $full] [read_bytes $full]]
        }
    }
    return $files
}

proc compare {before after} {
    set changed {}
    foreach name [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
        if {![dict exists $before $name] || ![dict exists $after $name]
                || [dict get $before $name] ne [dict get $after $name]} {
            lappend changed $name
        }
    }
    return [expr {[llength $changed] ? $changed : "unchanged"}]
}

# ----------------------------------------------------------------------------
# Scratch copy and build
# ----------------------------------------------------------------------------

if {![file isdirectory [file join $root .git]]} {
    error "build.test needs the repository in $root/.git"
}
set folder [exec mktemp -d]
set tree   [file join $folder tree]
file mkdir $tree
copy_tree $root $tree

set git_before [run git status --porcelain --untracked-files=all]
set files_before [snapshot]
set make_all [run make all]
set files_built [snapshot]
set make_views [run make views]
set git_after [run git status --porcelain --untracked-files=all]

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

test build-1.1 {make all succeeds} -body {
    status $make_all
} -result 0

test build-1.2 {make all writes nothing outside build} -body {
    compare $files_before $files_built
} -result unchanged

test build-1.3 {build holds every view of every cell} -body {
    set missing {}
    foreach cell $cells {
        foreach view [list gds/$cell.gds mag/$cell.mag lef/$cell.lef schematic/$cell.spice] {
            if {![file isfile [file join $tree build $view]]} {
                lappend missing build/$view
            }
        }
    }
    expr {[llength $missing] ? $missing : "complete"}
} -result complete

# ----------------------------------------------------------------------------
# Committed views
# ----------------------------------------------------------------------------

test build-2.1 {make views succeeds} -body {
    status $make_views
} -result 0

test build-2.2 {git status is the same after build and views} -body {
    list [status $git_before] [status $git_after] \
        [expr {[lindex $git_before 1] eq [lindex $git_after 1] ? "unchanged" : [lindex $git_after 1]}]
} -result {0 0 unchanged}

cleanupTests
file delete -force $folder
