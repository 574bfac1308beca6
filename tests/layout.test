package require tcltest 2.5
namespace import ::tcltest::*

namespace eval layout_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # figures a slice must share with sg13g2_inv_1, to 0.001 um
    variable shared {
        site_width site_height boundary_bottom boundary_top
        vss_rail_bottom vss_rail_top vdd_rail_bottom vdd_rail_top
        ptap_bottom ptap_top ntap_bottom ntap_top
        nwell_bottom nwell_top nwell_left_overhang nwell_right_overhang
        psd_bottom psd_top psd_left_overhang psd_right_overhang
    }
}

# the library's cells, as signoff/swdraft.toml lists them
proc layout_test::cells {} {
    variable root
    set channel [open [file join $root signoff swdraft.toml]]
    set text [read $channel]
    close $channel
    if {![regexp {\n\[library\][^\[]*?\ncells = \[([^\]]*)\]} $text -> list]} {
        error "signoff/swdraft.toml lists no library cells"
    }
    return [regexp -all -inline {sw_\w+} $list]
}

# ring stages are the cells with both handshake inputs
proc layout_test::ring_stages {} {
    variable root
    set stages {}
    foreach cell [cells] {
        set channel [open [file join $root lef $cell.lef]]
        set text [read $channel]
        close $channel
        if {[regexp {PIN F\n} $text] && [regexp {PIN R\n} $text]} {
            lappend stages $cell
        }
    }
    return $stages
}

proc layout_test::figures {cell args} {
    variable root
    set figures [dict create]
    set output [exec $::env(PYTHON_EXE) [file join $root tools kit_cell.py] $cell {*}$args]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (-?\d+\.\d+)$} $line -> name value]} {
            error "kit_cell.py printed \"$line\""
        }
        dict set figures $name $value
    }
    return $figures
}

proc layout_test::built {cell} {
    variable root
    set gds [file join $root build gds $cell.gds]
    if {![file exists $gds]} {
        error "$gds is missing: run make all first"
    }
    figures $cell $gds [file join $root lef $cell.lef]
}

# each shared figure that differs, as "name ours against kit's"
proc layout_test::differences {ours kit} {
    variable shared
    set found {}
    foreach name $shared {
        if {![dict exists $ours $name] || ![dict exists $kit $name]} {
            error "no figure $name"
        }
        set a [dict get $ours $name]
        set b [dict get $kit $name]
        if {abs($a - $b) > 0.001} {
            lappend found "$name $a against $b"
        }
    }
    return $found
}

# slices against the kit

test layout-1.1 {every slice shares rails, taps, NWell and pSD with sg13g2_inv_1} -body {
    set kit [layout_test::figures sg13g2_inv_1]
    set found {}
    foreach cell [layout_test::cells] {
        foreach difference [layout_test::differences [layout_test::built $cell] $kit] {
            lappend found "$cell: $difference"
        }
    }
    set found
} -result {}

test layout-1.2 {ring stages are the template's ring-stage width} -body {
    source [file join $layout_test::root template swdraft.tcl]
    set found {}
    foreach cell [layout_test::ring_stages] {
        set figures [layout_test::built $cell]
        set width [expr {[dict get $figures boundary_right] - [dict get $figures boundary_left]}]
        if {abs($width - $template::ring_stage_width) > 0.001} {
            lappend found "$cell is $width um wide"
        }
    }
    set found
} -result {}

# the comparison itself

test layout-1.3 {the library lists every slice, and the four stages are ring stages} -body {
    list [layout_test::cells] [layout_test::ring_stages]
} -result {{sw_cstage sw_norl sw_norr sw_rstage sw_tapcap} {sw_cstage sw_norl sw_norr sw_rstage}}

test layout-2.1 {a pSD edge 0.002 um off is found} -body {
    set kit [layout_test::figures sg13g2_inv_1]
    dict set ours psd_bottom 1.762
    layout_test::differences $ours $kit
} -setup {
    set ours [layout_test::figures sg13g2_inv_1]
} -result {{psd_bottom 1.762 against 1.760}}

test layout-2.2 {an NWell overhang 0.002 um short is found, on the right too} -body {
    set kit [layout_test::figures sg13g2_inv_1]
    dict set ours nwell_right_overhang 0.238
    layout_test::differences $ours $kit
} -setup {
    set ours [layout_test::figures sg13g2_inv_1]
} -result {{nwell_right_overhang 0.238 against 0.240}}

test layout-2.3 {a missing figure is an error, not a match} -body {
    set kit [layout_test::figures sg13g2_inv_1]
    layout_test::differences [dict remove $kit psd_top] $kit
} -returnCodes error -result {no figure psd_top}

test layout-2.4 {a missing GDS is an error} -body {
    layout_test::figures sw_cstage [file join $layout_test::root build nogds.gds] \
        [file join $layout_test::root lef sw_cstage.lef]
} -returnCodes error -match glob -result {*no file*nogds.gds*}

cleanupTests
