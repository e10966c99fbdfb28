# ----------------------------------------------------------------------------
# slice.tcl      slice plan constants for IHP SG13G2
# ----------------------------------------------------------------------------
# All values in microns. The generators, the LEF pass and the pin check read
# this file, so a change here moves every view together.

namespace eval plan {

    # row and site
    variable kit           ihp-sg13g2
    variable site          CoreSite
    variable site_width    0.48
    variable height        3.78
    variable grid          0.005

    # power rails, Metal1, centred on y = 0 and y = height
    variable rail_width    0.44

    # routing tracks
    variable m1_pitch      0.42
    variable m1_pin_lo     2
    variable m1_pin_hi     7
    variable m2_pitch      0.48

    # wells and implant
    variable nwell_lo      1.75
    variable nwell_hi      4.17
    variable nwell_over    0.24
    variable psd_lo        1.76
    variable psd_hi        3.60
    variable psd_over      0.07

    # well ties under the rails, contacts on site centres
    variable tie_half      0.15
    variable cont          0.16

    # Via1 pad on Metal1: cut 0.19, enclosure 0.01 and 0.05 (V1.a, V1.c, V1.c1)
    variable via1_cut      0.19
    variable via1_side     0.01
    variable via1_end      0.05

    # Metal1 spacing to a rail wider than 0.3 um over a long run (M1.e)
    variable rail_space    0.22

    # Metal2 pin stub, 0.20 wide and 0.72 long for M2.a and M2.d
    variable m2_width      0.20
    variable m2_length     0.72
}

# x of Metal2 track k, y of Metal1 track k, x of site centre k
proc plan::m2_track {k} { variable m2_pitch; return [expr {$k * $m2_pitch}] }
proc plan::m1_track {k} { variable m1_pitch; return [expr {$k * $m1_pitch}] }
proc plan::site_centre {k} {
    variable site_width
    return [expr {($k + 0.5) * $site_width}]
}

# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

# KIT is judged before PDK_ROOT is read, so that a wrong KIT is named even
# where PDK_ROOT is unset
proc plan::check_kit {} {
    variable kit
    if {[info exists ::env(KIT)] && $::env(KIT) ne "" && $::env(KIT) ne $kit} {
        error "kit '$::env(KIT)' is not supported; the library is drawn for $kit only"
    }
    return $kit
}

# the kit's folder under PDK_ROOT
proc plan::kit_folder {} {
    variable kit
    check_kit
    if {![info exists ::env(PDK_ROOT)] || [string trim $::env(PDK_ROOT)] eq ""} {
        error "PDK_ROOT is not set; it must name the folder that holds $kit"
    }
    set pdk [string trim $::env(PDK_ROOT)]
    set folder [file join $pdk $kit]
    if {![file isdirectory $folder]} {
        error "PDK_ROOT ($pdk) does not hold $kit"
    }
    return $folder
}
