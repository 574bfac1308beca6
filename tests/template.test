package require tcltest 2.5
namespace import ::tcltest::*

namespace eval template_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# template in a child interpreter, changed by a script before the check
proc template_test::problems {{change {}}} {
    variable root
    set child [interp create]
    try {
        $child eval [list source [file join $root template swdraft.tcl]]
        $child eval [list source [file join $root template check.tcl]]
        $child eval $change
        return [$child eval template::problems]
    } finally {
        interp delete $child
    }
}

# exactly one problem, matching a glob pattern
proc template_test::one_problem {pattern problems} {
    expr {[llength $problems] == 1 && [string match $pattern [lindex $problems 0]]}
}
customMatch one_problem template_test::one_problem

# template as it stands

test template-1.1 {the template breaks no rule} -body {
    template_test::problems
} -result {}

test template-1.2 {a missing template variable is an error} -body {
    template_test::problems {unset template::track_kz}
} -returnCodes error -result {template variable track_kz is not set}

# row and site

test template-2.1 {a site other than CoreSite} -body {
    template_test::problems {set template::site_name IOSite}
} -match one_problem -result {The row site is IOSite, not the kit's CoreSite.}

test template-2.2 {a row 0.01 um higher than CoreSite} -body {
    template_test::problems {set template::row_height 3.79}
} -match one_problem -result {The row height is 3.79 um, but CoreSite is 3.78 um high.}

# ring-stage width

test template-3.1 {one site over the plan's ring-stage width} -body {
    template_test::problems {
        set template::ring_stage_sites 29
        set template::ring_stage_width [expr {29 * $template::site_width}]
    }
} -match one_problem -result {The ring-stage width 13.92 um is over 13.44 um, the plan's 28 sites.}

test template-3.3 {the plan's ring-stage width itself} -body {
    template_test::problems {
        set template::ring_stage_sites 28
        set template::ring_stage_width [expr {28 * $template::site_width}]
    }
} -result {}

test template-3.2 {a ring-stage width 0.01 um off the site grid} -body {
    template_test::problems {set template::ring_stage_width 12.97}
} -match one_problem -result {The ring-stage width 12.97 um is not a whole number of 0.48 um sites.}

# tracks

test template-4.1 {a Metal2 track 0.01 um off the routing grid} -body {
    template_test::problems {set template::track_forward 1.25}
} -match one_problem -result {Metal2 track forward (1.25 um) is off the 0.42 um routing grid.}

test template-4.2 {a Metal3 track 0.01 um off the routing grid} -body {
    template_test::problems {set template::track_vb 0.85}
} -match one_problem -result {Metal3 track vb (0.85 um) is off the 0.42 um routing grid.}

test template-4.3 {Metal2 space 0.01 um more than the track pitch allows} -body {
    template_test::problems {set template::metal2_space 0.22}
} -match one_problem -result {Metal2 track pair reverse/kz (0.42 um) is nearer than 0.43 um, *}

test template-4.4 {Metal3 space 0.01 um more than the track pitch allows} -body {
    template_test::problems {set template::metal3_space 0.22}
} -match one_problem -result {Metal3 track pairs rst/ldlow (0.42 um), ldlow/ldhigh (0.42 um) and ldhigh/ks (0.42 um) are nearer than 0.43 um, *}

test template-4.5 {a Metal2 track moved 0.01 um toward its neighbour} -body {
    template_test::problems {set template::track_kz 2.93}
} -result [list \
    {Metal2 track kz (2.93 um) is off the 0.42 um routing grid.} \
    {Metal2 track pair reverse/kz (0.41 um) is nearer than 0.42 um, the track width plus the Metal2 space.} \
]

test template-4.6 {a rail via's Metal2 pad 0.01 um higher than the top Metal2 track and KS's Via2 landing allow} -body {
    template_test::problems {set template::rail_via_metal2 1.06}
} -result [list \
    {Metal2 track kz (0.205 um) comes nearer a rail via's pad than the 0.21 um Metal2 space.} \
    {The Metal2 landing of a Via2 on track ks (0.205 um) comes nearer a rail via's Metal2 pad than the 0.21 um Metal2 space.} \
]

test template-4.7 {a Metal2 minimum width 0.01 um above the track width} -body {
    template_test::problems {set template::metal2_width 0.22}
} -match one_problem -result {The 0.21 um track width is below the Metal2 minimum width of 0.22 um.}

test template-4.8 {a Metal3 minimum width 0.01 um above the track width} -body {
    template_test::problems {set template::metal3_width 0.22}
} -match one_problem -result {The 0.21 um track width is below the Metal3 minimum width of 0.22 um.}

test template-4.9 {forward and reverse tracks one grid step nearer than the separation} -body {
    template_test::problems {set template::track_reverse 2.10}
} -match one_problem -result {The forward and reverse tracks are 0.84 um apart, less than 1.26 um.}

test template-4.10 {a rail via's Metal3 pad 0.01 um higher than the outer Metal3 tracks allow} -body {
    template_test::problems {set template::rail_via_metal3 1.06}
} -match one_problem -result {Metal3 tracks vb (0.205 um) and ks (0.205 um) come nearer a rail via's pad than the 0.21 um Metal3 space.}

test template-4.11 {rails 0.01 um wider than the Via1 landings under the K tracks allow} -body {
    template_test::problems {set template::rail_width 1.12}
} -match one_problem -result {Via1s under tracks kz (0.175 um) and ks (0.175 um) land nearer a rail than the 0.18 um Metal1 space.}

test template-4.12 {KZ on the top Metal2 track, where the first NOR-stage layout had KS} -body {
    template_test::problems {set template::track_kz 3.36}
} -result [list \
    {Metal2 track kz (0.17 um) comes nearer a rail via's pad than the 0.21 um Metal2 space.} \
    {A Via1 under track kz (0.095 um) lands nearer a rail than the 0.18 um Metal1 space.} \
]

test template-4.13 {the lower load line on the top Metal3 track, where LD's Via2 landing meets the rail via's pad} -body {
    template_test::problems {set template::track_ldlow 3.36}
} -match one_problem -result {The Metal2 landing of a Via2 on track ldlow (0.17 um) comes nearer a rail via's Metal2 pad than the 0.21 um Metal2 space.}

test template-4.14 {rail via pads as high as the tracks and landings allow} -body {
    list [template_test::problems {set template::rail_via_metal2 1.05}] \
        [template_test::problems {set template::rail_via_metal3 1.05}]
} -result {{} {}}

# device bands

test template-5.1 {pSD bloat 0.01 um short of the pSD band} -body {
    template_test::problems {set template::psd_bloat 0.29}
} -match one_problem -result {The pSD band, 1.76 um to 3.6 um, is not the p-gate band, 2.06 um to 3.3 um, grown by 0.29 um at each end.}

test template-5.2 {NWell 0.01 um too near the p-gate band} -body {
    template_test::problems {set template::nwell_bottom 1.76}
} -match one_problem -result {The p-gate band lies 0.3 um inside the NWell, less than 0.31 um.}

test template-5.3 {n-diffusion 0.01 um too near the NWell} -body {
    template_test::problems {set template::ndiff_top 1.45}
} -match one_problem -result {The n-diffusion band ends 0.3 um below the NWell, less than 0.31 um.}

test template-5.4 {n-diffusion 0.01 um too near the pSD of the substrate tap} -body {
    template_test::problems {set template::ndiff_bottom 0.47}
} -match one_problem -result {The n-diffusion band starts 0.29 um above the pSD of the substrate tap, less than 0.3 um.}

test template-5.5 {p-gate band 0.01 um too near the NWell tap} -body {
    template_test::problems {set template::ntap_bottom 3.59}
} -match one_problem -result {The p-gate band ends 0.29 um below the NWell tap, less than 0.3 um.}

# tap contacts

test template-5.6 {tap contacts 0.01 um further apart than a site} -body {
    template_test::problems {set template::tap_contact_pitch 0.49}
} -match one_problem -result {Tap contacts are 0.49 um apart, not one a 0.48 um site.}

test template-5.7 {a first tap contact 0.01 um past the end of the first site} -body {
    template_test::problems {set template::tap_contact_offset 0.33}
} -match one_problem -result {The first tap contact at 0.33 um does not lie within the first site.}

# kit figures from the kit's own GDS and LEF

proc template_test::kit_cell {cell} {
    variable root
    set script [file join $root tools kit_cell.py]
    set figures [dict create]
    foreach line [split [exec $::env(PYTHON_EXE) $script $cell] \n] {
        if {![regexp {^(\w+) = (-?\d+\.\d+)$} $line -> name value]} {
            error "kit_cell.py printed \"$line\""
        }
        dict set figures $name $value
    }
    return $figures
}

# template figure against kit figure, as a list of mismatches
proc template_test::kit_mismatches {} {
    variable root
    set kit [kit_cell sg13g2_inv_1]
    set child [interp create]
    try {
        $child eval [list source [file join $root template swdraft.tcl]]
        foreach name {site_width row_height rail_width nwell_bottom nwell_top
                psd_bottom psd_top ptap_bottom ptap_top ntap_bottom ntap_top} {
            set template($name) [$child eval [list set template::$name]]
        }
    } finally {
        interp delete $child
    }

    set pairs [list \
        site_width [dict get $kit site_width] \
        row_height [dict get $kit site_height] \
        row_height [expr {[dict get $kit boundary_top] - [dict get $kit boundary_bottom]}] \
        rail_width [expr {[dict get $kit vss_rail_top] - [dict get $kit vss_rail_bottom]}] \
        rail_width [expr {[dict get $kit vdd_rail_top] - [dict get $kit vdd_rail_bottom]}] \
    ]
    foreach name {nwell_bottom nwell_top psd_bottom psd_top ptap_bottom ptap_top ntap_bottom ntap_top} {
        lappend pairs $name [dict get $kit $name]
    }

    set mismatches {}
    foreach {name value} $pairs {
        if {abs($template($name) - $value) > 0.001} {
            lappend mismatches "$name $template($name) against $value"
        }
    }

    # rails centred on the cell edges
    foreach {rail edge} [list vss_rail [dict get $kit boundary_bottom] vdd_rail [dict get $kit boundary_top]] {
        set centre [expr {([dict get $kit ${rail}_bottom] + [dict get $kit ${rail}_top]) / 2.0}]
        if {abs($centre - $edge) > 0.001} {
            lappend mismatches "$rail centred at $centre, not on the edge at $edge"
        }
    }
    return $mismatches
}

test template-6.1 {template figures match sg13g2_inv_1 in the kit} -body {
    template_test::kit_mismatches
} -result {}

proc template_test::kit_cell_without_kit {} {
    variable root
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $root build nokit]
    try {
        exec $::env(PYTHON_EXE) [file join $root tools kit_cell.py] sg13g2_inv_1
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

test template-6.2 {kit_cell.py fails on an unknown cell} -body {
    template_test::kit_cell sw_nocell
} -returnCodes error -match glob -result {*no cell sw_nocell*}

test template-6.3 {kit_cell.py fails without the kit} -body {
    template_test::kit_cell_without_kit
} -returnCodes error -match glob -result {*no file*nokit*}

cleanupTests
