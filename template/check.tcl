# Rules that the template's numbers must keep. Source template/swdraft.tcl
# first; template::problems reads the kit's CoreSite from its LEF under
# $PDK_ROOT.

namespace eval template {
    # Half a database unit: any two lengths on the kit's grid that differ at
    # all differ by more, and rounding in expr stays far below it.
    variable check_tolerance 0.0005
    variable check_names {
        site_name site_width row_height rail_width
        nwell_bottom nwell_top psd_bottom psd_top
        ptap_top ntap_bottom ndiff_bottom ndiff_top pgate_bottom pgate_top
        ring_stage_sites ring_stage_sites_most ring_stage_width
        track_forward track_reverse track_kz handshake_separation
        via1_landing metal1_space
        track_vb track_rst track_ldlow track_ldhigh track_ks track_width
        rail_via_metal2 rail_via_metal3
        metal2_width metal2_space metal3_width metal3_space track_pitch
        nwell_to_ndiff nwell_over_pdiff gate_to_tap psd_bloat ptap_psd_overhang psd_to_ngate
        tap_contact_offset tap_contact_pitch
    }
}

# kit site size, as {width height}
proc template::kit_site {name} {
    set lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    set channel [open $lef]
    set lines [split [read $channel] \n]
    close $channel

    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {$words eq [list SITE $name]} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq "SIZE" && [lindex $words 2] eq "BY"} {
            return [list [lindex $words 1] [lindex $words 3]]
        } elseif {$inside && $words eq [list END $name]} {
            break
        }
    }
    return {}
}

# number formatting and comparison
proc template::um {value} {
    set text [format %.3f $value]
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return "$text um"
}

proc template::less {a b} {
    variable check_tolerance
    expr {$a < $b - $check_tolerance}
}

proc template::differ {a b} {
    variable check_tolerance
    expr {abs($a - $b) > $check_tolerance}
}

proc template::off_multiple {value step} {
    variable check_tolerance
    expr {abs($value - round($value / $step) * $step) > $check_tolerance}
}

# "a", "a and b", "a, b and c"
proc template::series {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# one sentence for the items found, singular or plural
proc template::found {problems items one many} {
    if {[llength $items] == 1} {
        lappend problems [format $one [series $items]]
    } elseif {[llength $items] > 1} {
        lappend problems [format $many [series $items]]
    }
    return $problems
}

proc template::track_rules {layer names width space pad problems} {
    variable track_pitch
    variable track_width
    variable row_height

    foreach name $names {
        variable track_$name
        set y($name) [set track_$name]
    }

    set off {}
    foreach name $names {
        if {[off_multiple $y($name) $track_pitch]} {
            lappend off "$name ([um $y($name)])"
        }
    }
    if {[llength $off] == 1} {
        lappend problems "$layer track [series $off] is off the [um $track_pitch] routing grid."
    } elseif {[llength $off] > 1} {
        lappend problems "$layer tracks [series $off] are off the [um $track_pitch] routing grid."
    }

    set near {}
    foreach name $names {
        set low [expr {$y($name) - $track_width / 2.0}]
        set high [expr {$row_height - $y($name) - $track_width / 2.0}]
        set gap [expr {min($low, $high) - $pad / 2.0}]
        if {[less $gap $space]} {
            lappend near "$name ([um $gap])"
        }
    }
    set problems [found $problems $near \
        "$layer track %s comes nearer a rail via's pad than the [um $space] $layer space." \
        "$layer tracks %s come nearer a rail via's pad than the [um $space] $layer space."]

    set pitch [expr {$track_width + $space}]
    set close {}
    foreach first $names {
        foreach second [lrange $names [expr {[lsearch $names $first] + 1}] end] {
            set distance [expr {abs($y($first) - $y($second))}]
            if {[less $distance $pitch]} {
                lappend close "$first/$second ([um $distance])"
            }
        }
    }
    set problems [found $problems $close \
        "$layer track pair %s is nearer than [um $pitch], the track width plus the $layer space." \
        "$layer track pairs %s are nearer than [um $pitch], the track width plus the $layer space."]

    if {[less $track_width $width]} {
        lappend problems "The [um $track_width] track width is below the $layer minimum width of [um $width]."
    }
    return $problems
}

proc template::problems {} {
    variable check_names
    foreach name $check_names {
        if {![info exists ::template::$name]} {
            error "template variable $name is not set"
        }
        variable $name
    }
    set problems {}

    # row and site
    if {$site_name ne "CoreSite"} {
        lappend problems "The row site is $site_name, not the kit's CoreSite."
    } else {
        set size [kit_site $site_name]
        if {[llength $size] != 2} {
            error "the kit's LEF defines no site $site_name"
        }
        lassign $size kit_width kit_height
        if {[differ $site_width $kit_width]} {
            lappend problems "The site width is [um $site_width], but CoreSite is [um $kit_width] wide."
        }
        if {[differ $row_height $kit_height]} {
            lappend problems "The row height is [um $row_height], but CoreSite is [um $kit_height] high."
        }
    }

    # ring-stage width
    if {[off_multiple $ring_stage_width $site_width]} {
        lappend problems "The ring-stage width [um $ring_stage_width] is not a whole number of [um $site_width] sites."
    }
    set most [expr {$ring_stage_sites_most * $site_width}]
    if {[less $most $ring_stage_width]} {
        lappend problems "The ring-stage width [um $ring_stage_width] is over [um $most], the plan's $ring_stage_sites_most sites."
    }

    # tap contacts, one a site
    if {[differ $tap_contact_pitch $site_width]} {
        lappend problems "Tap contacts are [um $tap_contact_pitch] apart, not one a [um $site_width] site."
    }
    if {[less $tap_contact_offset 0] || [less $site_width [expr {$tap_contact_offset + 0.16}]]} {
        lappend problems "The first tap contact at [um $tap_contact_offset] does not lie within the first site."
    }

    # tracks
    set problems [track_rules Metal2 {forward reverse kz} $metal2_width $metal2_space $rail_via_metal2 $problems]
    set problems [track_rules Metal3 {vb rst ldlow ldhigh ks} $metal3_width $metal3_space $rail_via_metal3 $problems]

    # Via2 landings on Metal2 under the Metal3 tracks that cells tie down to
    set landed {}
    foreach name {ldlow ldhigh ks} {
        set y [set track_$name]
        set gap [expr {min($y, $row_height - $y) - $track_width / 2.0 - $rail_via_metal2 / 2.0}]
        if {[less $gap $metal2_space]} {
            lappend landed "$name ([um $gap])"
        }
    }
    set problems [found $problems $landed \
        "The Metal2 landing of a Via2 on track %s comes nearer a rail via's Metal2 pad than the [um $metal2_space] Metal2 space." \
        "The Metal2 landings of Via2s on tracks %s come nearer a rail via's Metal2 pad than the [um $metal2_space] Metal2 space."]

    # Via1 landings clear of the rails; KS drops a Via1 and Via2 stack onto its track
    set rail_edge [expr {$rail_width / 2.0 + $via1_landing / 2.0}]
    set crowded {}
    foreach name {forward reverse kz ks} {
        set y [set track_$name]
        set gap [expr {min($y, $row_height - $y) - $rail_edge}]
        if {[less $gap $metal1_space]} {
            lappend crowded "$name ([um $gap])"
        }
    }
    set problems [found $problems $crowded \
        "A Via1 under track %s lands nearer a rail than the [um $metal1_space] Metal1 space." \
        "Via1s under tracks %s land nearer a rail than the [um $metal1_space] Metal1 space."]

    set apart [expr {abs($track_reverse - $track_forward)}]
    if {[less $apart $handshake_separation]} {
        lappend problems "The forward and reverse tracks are [um $apart] apart, less than [um $handshake_separation]."
    }

    # device bands
    if {[differ $psd_bottom [expr {$pgate_bottom - $psd_bloat}]]
            || [differ $psd_top [expr {$pgate_top + $psd_bloat}]]} {
        lappend problems "The pSD band, [um $psd_bottom] to [um $psd_top], is not the p-gate band, [um $pgate_bottom] to [um $pgate_top], grown by [um $psd_bloat] at each end."
    }
    set inside [expr {min($pgate_bottom - $nwell_bottom, $nwell_top - $pgate_top)}]
    if {[less $inside $nwell_over_pdiff]} {
        lappend problems "The p-gate band lies [um $inside] inside the NWell, less than [um $nwell_over_pdiff]."
    }
    set below [expr {$nwell_bottom - $ndiff_top}]
    if {[less $below $nwell_to_ndiff]} {
        lappend problems "The n-diffusion band ends [um $below] below the NWell, less than [um $nwell_to_ndiff]."
    }
    set above [expr {$ndiff_bottom - $ptap_top - $ptap_psd_overhang}]
    if {[less $above $psd_to_ngate]} {
        lappend problems "The n-diffusion band starts [um $above] above the pSD of the substrate tap, less than [um $psd_to_ngate]."
    }
    set under [expr {$ntap_bottom - $pgate_top}]
    if {[less $under $gate_to_tap]} {
        lappend problems "The p-gate band ends [um $under] below the NWell tap, less than [um $gate_to_tap]."
    }

    return $problems
}
