source [file join [file dirname [info script]] .. template swdraft.tcl]

# drawing helpers, in um
namespace eval draw {
    variable contact 0.16
    variable via 0.20
    variable via_end 0.045
    variable cell ""
    variable width 0
    namespace export rect cut polycut via1 via2 wire track label name
}

proc draw::box {x1 y1 x2 y2} {
    ::magic::box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    ::magic::paint $layer
}

# contact cut with Metal1 pad
proc draw::cut {type x y {along y}} {
    variable contact
    set half [expr {$contact / 2.0}]
    if {$along eq "y"} {
        rect m1 [expr {$x - $half}] [expr {$y - $half - 0.05}] [expr {$x + $half}] [expr {$y + $half + 0.05}]
    } else {
        rect m1 [expr {$x - $half - 0.05}] [expr {$y - $half}] [expr {$x + $half + 0.05}] [expr {$y + $half}]
    }
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# poly contact and poly pad
proc draw::polycut {x y {along x}} {
    variable contact
    set half [expr {$contact / 2.0}]
    rect poly [expr {$x - $half - 0.07}] [expr {$y - $half - 0.07}] [expr {$x + $half + 0.07}] [expr {$y + $half + 0.07}]
    cut pc $x $y $along
}

# metal pad around a via
proc draw::pad {layer x y along} {
    variable via
    variable via_end
    set side [expr {$via / 2.0 + 0.005}]
    set end [expr {$via / 2.0 + $via_end + 0.005}]
    if {$along eq "x"} {
        rect $layer [expr {$x - $end}] [expr {$y - $side}] [expr {$x + $end}] [expr {$y + $side}]
    } else {
        rect $layer [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
    }
}

# Via1, Metal2 pad along x
proc draw::via1 {x y {along x}} {
    variable via
    set half [expr {$via / 2.0}]
    pad m1 $x $y $along
    pad m2 $x $y x
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc draw::via2 {x y} {
    variable via
    set half [expr {$via / 2.0}]
    pad m2 $x $y x
    pad m3 $x $y x
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# straight wire along one axis
proc draw::wire {layer x1 y1 x2 y2 {width 0.16}} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
}

# piece of a template track
proc draw::track {y x1 x2 {layer m2}} {
    set half [expr {$::template::track_width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc draw::label {name layer x1 y1 x2 y2 index class use} {
    box $x1 $y1 $x2 $y2
    ::magic::label $name FreeSans 0.1 0 0 0 c $layer
    port make $index
    # Set the class and use by name, not on the box: the K pins of a NOR stage
    # share one box on two metals.
    port $name class $class
    port $name use $use
}

# net name, not a port
proc draw::name {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    ::magic::label $name FreeSans 0.1 0 0 0 c $layer
}

# new cell, rails, taps, wells
proc draw::start {name cell_width vdd_index vss_index} {
    variable cell $name
    variable width $cell_width
    namespace upvar ::template \
        row_height height rail_width rail_width \
        nwell_bottom nwell_bottom nwell_top nwell_top nwell_overhang nwell_overhang \
        psd_bottom psd_bottom psd_top psd_top psd_overhang psd_overhang \
        ptap_bottom ptap_bottom ptap_top ptap_top ntap_bottom ntap_bottom ntap_top ntap_top \
        ptap_psd_overhang ptap_psd_overhang

    drc off
    snap internal
    load $name -silent
    select top cell
    erase *

    rect nwell [expr {-$nwell_overhang}] $nwell_bottom [expr {$cell_width + $nwell_overhang}] $nwell_top

    # taps, one cut a site
    rect psd 0 $ptap_bottom $cell_width $ptap_top
    rect nsd 0 $ntap_bottom $cell_width $ntap_top
    set pitch $::template::tap_contact_pitch
    for {set x $::template::tap_contact_offset} {$x + 0.16 < $cell_width} {set x [expr {$x + $pitch}]} {
        rect psc $x -0.08 [expr {$x + 0.16}] 0.08
        rect nsc $x [expr {$height - 0.08}] [expr {$x + 0.16}] [expr {$height + 0.08}]
    }

    # rails and supply pins
    set half_rail [expr {$rail_width / 2.0}]
    rect m1 0 [expr {-$half_rail}] $cell_width $half_rail
    rect m1 0 [expr {$height - $half_rail}] $cell_width [expr {$height + $half_rail}]
    label VDD m1 0 [expr {$height - $half_rail}] $cell_width [expr {$height + $half_rail}] $vdd_index inout power
    label VSS m1 0 [expr {-$half_rail}] $cell_width $half_rail $vss_index inout ground

    # Add the kit's pSD band as mask hints, because Magic grows pSD only
    # around p diffusion. Every p device stays inside the band.
    property MASKHINTS_PSD [join [list \
        [expr {-$psd_overhang}] $psd_bottom [expr {$cell_width + $psd_overhang}] $psd_top \
        [expr {-$psd_overhang}] [expr {$ptap_bottom - $ptap_psd_overhang}] [expr {$cell_width + $psd_overhang}] [expr {$ptap_top + $ptap_psd_overhang}]]]
    property FIXED_BBOX [list 0 0 $cell_width $height]
    property LEFclass "CORE"
    property LEFsite $::template::site_name
    property LEFsymmetry "X Y"
}

proc draw::finish {magdir gdsdir lefdir} {
    variable cell
    select top cell
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    if {$count > 0} {
        puts stderr "$cell: $count Magic DRC errors"
        foreach {why boxes} [drc listall why] {
            foreach area [lrange $boxes 0 5] {
                puts stderr "  $why: [lmap value $area {format %.3f $value}]"
            }
        }
    }
    cellname filepath $cell [file normalize $magdir]
    save
    gds write [file join $gdsdir $cell.gds]
    lef write [file join $lefdir $cell.lef] -hide
    return $count
}
