# ----------------------------------------------------------------------------
# make.test      refusals of a wrong kit, PDK_ROOT and cell by make and install
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set pdk  /opt/pdk
if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
    set pdk $::env(PDK_ROOT)
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Run make -n in the project with the given environment changes (a value of
# {} unsets the name) and return its exit status and the first line of its
# standard error. The refusals all come while the Makefile is read, so
# nothing is built. Make settings of a calling make are removed.
proc make_run {changes args} {
    set removed {MAKEFLAGS MFLAGS MAKELEVEL}
    set saved [array get ::env]
    dict for {name value} [dict merge [dict create KIT ihp-sg13g2 PDK_ROOT $::pdk] $changes] {
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    foreach name $removed {
        unset -nocomplain ::env($name)
    }
    set status 0
    try {
        if {[catch {exec make -n -C $::root {*}$args 2>@1} output]} {
            lassign $::errorCode kind pid code
            set status [expr {$kind eq "CHILDSTATUS" ? $code : $::errorCode}]
        }
    } finally {
        foreach name [concat [dict keys $changes] KIT PDK_ROOT $removed] {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
    set line [lindex [lsearch -all -inline -regexp [split $output \n] {\*\*\*}] 0]
    regsub {^.*\*\*\* } $line {} line
    return [list $status $line]
}

# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

set nokit "make: kit 'nokit' is not supported; the library is drawn for ihp-sg13g2 only.  Stop."

foreach {number target} {1 all 2 pincheck 3 block 4 routecheck 5 gatelevel 6 check 7 views 8 signoff 9 test} {
    test make-1.$number "KIT=nokit stops make $target and names the kit" -body {
        make_run {KIT nokit} $target
    } -result [list 2 $nokit]
}

test make-1.10 {KIT=nokit on a file target} -body {
    make_run {KIT nokit} build/gds/st_c2_1.gds
} -result [list 2 $nokit]

test make-1.11 {the kit is accepted} -body {
    lindex [make_run {} all] 0
} -result 0

test make-1.12 {clean needs no kit} -body {
    make_run {KIT nokit PDK_ROOT {}} clean
} -result {0 {}}

# ----------------------------------------------------------------------------
# PDK_ROOT
# ----------------------------------------------------------------------------

test make-2.1 {PDK_ROOT not set} -body {
    make_run {PDK_ROOT {}} all
} -result {2 {make: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2.  Stop.}}

test make-2.2 {PDK_ROOT without the kit} -setup {
    set empty [exec mktemp -d]
} -body {
    lindex [make_run [list PDK_ROOT $empty] pincheck] 1
} -cleanup {
    file delete -force $empty
} -match regexp -result {^make: PDK_ROOT \(/\S+\) does not hold ihp-sg13g2\.  Stop\.$}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

set unknown "make: cell 'st_nocell_1' is unknown; the cells are st_c2_1 * st_sstfb_1*.  Stop."

foreach {number target} {1 build/gds/st_nocell_1.gds 2 build/schematic/st_nocell_1.spice 3 build/extracted/st_nocell_1.spice} {
    test make-3.$number "an unknown cell in $target" -body {
        make_run {} $target
    } -match glob -result [list 2 $unknown]
}

test make-3.4 {a listed cell passes the same rule} -body {
    lindex [make_run {} build/gds/st_tap_1.gds] 0
} -result 0

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

test make-4.1 {.ci/install refuses another kit by name before it installs anything} -body {
    catch {exec env KIT=nokit bash [file join $::root .ci install] 2>@1} message
    list [lindex $::errorCode 0] [lindex $::errorCode 2] [lindex [split $message \n] 0]
} -result {CHILDSTATUS 2 {install: kit 'nokit' is not supported; the library is drawn for ihp-sg13g2 only}}

cleanupTests
