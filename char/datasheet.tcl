# Timing and power tables of the ring stages for the datasheets:
#   tclsh char/datasheet.tcl ?LIBRARIES? ?OUTPUT?
# reads LIBRARIES/CORNER/swdraft_CORNER.lib (lib/ unless named) and writes
# OUTPUT/CELL.rst (doc/cells/timing/ unless named).

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable inverter sg13g2_inv_1
}
source [file join $datasheet::root char libread.tcl]
source [file join $datasheet::root bench page.tcl]
source [file join $datasheet::root bench ngspice.tcl]
source [file join $datasheet::root char liberty.tcl]

# {corner {liberty PATH kit PATH}} for each corner of the specification
proc datasheet::sources {folder} {
    set sources [dict create]
    dict for {corner setting} [ngspice::corners] {
        set kit [liberty::kit_file [ngspice::kit] [dict get $setting supply] [dict get $setting temperature]]
        dict set sources $corner [dict create liberty [file join $folder $corner swdraft_$corner.lib] kit $kit]
    }
    return $sources
}

# cells with the pins of a ring stage
proc datasheet::stages {library} {
    set found {}
    foreach group [libread::groups $library cell] {
        set cell [lindex $group 2 0]
        set names [lmap pin [libread::pins $library $cell] {lindex $pin 0}]
        if {"F" in $names && "R" in $names && "Y" in $names} {
            lappend found $cell
        }
    }
    return $found
}

# one corner's figures of a stage, in ps, fF, pW and fJ
proc datasheet::figures {library kit cell} {
    variable inverter
    lassign [libread::ring_point $library $cell] slew load
    set figures [dict create slew [expr {$slew * 1e3}] load [expr {$load * 1e3}]]
    foreach related {F R} {
        foreach edge {fall rise} {
            set table [libread::timing $library $cell Y $related cell_$edge]
            dict set figures ${related}_$edge [expr {[libread::interpolate $table $slew $load] * 1e3}]
        }
    }
    foreach edge {fall rise} {
        set table [libread::timing $kit $inverter Y A cell_$edge]
        dict set figures inverter_$edge [expr {[libread::interpolate $table $slew $load] * 1e3}]
    }
    dict set figures gates [expr {([dict get $figures F_rise] + [dict get $figures F_fall]) \
        / ([dict get $figures inverter_rise] + [dict get $figures inverter_fall])}]

    foreach pin {F R} {
        dict set figures ${pin}_capacitance [expr {[libread::capacitance $library $cell $pin] * 1e3}]
    }
    dict set figures leakage [libread::leakage $library $cell]
    foreach edge {rise fall} {
        set table [libread::power $library $cell Y F ${edge}_power]
        dict set figures energy_$edge [expr {[libread::interpolate $table $slew $load] * 1e3}]
    }
    return $figures
}

proc datasheet::listed_or_none {items} {
    if {![llength $items]} {
        return none
    }
    listed $items
}

proc datasheet::listed {items} {
    if {[llength $items] < 3} {
        return [join $items " and "]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# {cell text} of the page of each stage; sources as from datasheet::sources
proc datasheet::pages {sources} {
    variable inverter

    # libraries
    set readings [dict create]
    set stages {}
    dict for {corner source} $sources {
        set library [libread::load [dict get $source liberty]]
        libread::check_units $library
        set kit [libread::load [dict get $source kit] [list $inverter]]
        libread::check_units $kit
        set cells [stages $library]
        if {![dict size $readings]} {
            set first $corner
            set stages $cells
        } elseif {[lsort $cells] ne [lsort $stages]} {
            error "the library at $corner holds the stages [listed_or_none $cells],\
                and the one at $first [listed_or_none $stages]"
        }
        dict set readings $corner [dict create library $library kit $kit \
            shown [libread::shown [dict get $source liberty]] comment [libread::comment $library] \
            kit_file [file tail [dict get $source kit]]]
    }
    if {![llength $stages]} {
        error "the libraries hold no ring stage"
    }

    set pages [dict create]
    foreach cell $stages {
        set timing {}
        set power {}
        dict for {corner reading} $readings {
            if {[catch {figures [dict get $reading library] [dict get $reading kit] $cell} figures]} {
                error "$cell at $corner: $figures"
            }
            set row [list $corner]
            foreach {name form} {slew %.1f load %.2f F_fall %.1f F_rise %.1f R_fall %.1f R_rise %.1f
                inverter_fall %.1f inverter_rise %.1f gates %.2f} {
                lappend row [format $form [dict get $figures $name]]
            }
            lappend timing $row
            set row [list $corner]
            foreach {name form} {F_capacitance %.2f R_capacitance %.2f leakage %.1f energy_rise %.1f energy_fall %.1f} {
                lappend row [format $form [dict get $figures $name]]
            }
            lappend power $row
        }

        set shown [lmap reading [dict values $readings] {dict get $reading shown}]
        set comments [lmap reading [dict values $readings] {dict get $reading comment}]
        set kits [lmap {corner reading} $readings {string cat [dict get $reading kit_file] " at " $corner}]
        set text ".. Generated by char/datasheet.tcl from [listed $shown]; regenerate with make lib.\n\n"
        append text [page::wrap "The figures are read from the Liberty of [join $comments {, and of }]."] \n\n
        append text [page::wrap "Each row is taken at the ring-neighbour point of its corner. There Y\
            carries the F input of the next stage and the R input of the previous one, both of the same\
            cell, so the load is the capacitance of F plus that of R. The slew at F is the one that Y of\
            the previous stage gives: the input slew for which the mean of the rise and fall transitions\
            of the F arcs is that slew again. F fall and F rise are the delays from F to Y falling and\
            rising, and likewise for R. The $inverter columns are the kit's cell_fall and cell_rise tables\
            ([listed $kits]) at the same slew and load, and the last column is the mean of F fall and F\
            rise over the mean of the two $inverter delays."] \n\n
        append text [page::table {Corner {Slew (ps)} {Load (fF)} {F fall (ps)} {F rise (ps)} {R fall (ps)}
            {R rise (ps)} {inv_1 fall (ps)} {inv_1 rise (ps)} {F in inv_1}} $timing] \n\n
        append text [page::wrap "F and R are the capacitances of the two inputs, and leakage is the\
            Liberty's cell_leakage_power. The energies are the internal energy of a Y edge that F causes,\
            at the same point."] \n\n
        append text [page::table {Corner {F (fF)} {R (fF)} {Leakage (pW)} {Y rise (fJ)} {Y fall (fJ)}} $power] \n
        dict set pages $cell $text
    }
    return $pages
}

proc datasheet::main {arguments} {
    variable root
    if {[llength $arguments] > 2} {
        error "usage: tclsh char/datasheet.tcl ?LIBRARIES? ?OUTPUT?"
    }
    lassign $arguments folder output
    if {$folder eq ""} {
        set folder [file join $root lib]
    }
    if {$output eq ""} {
        set output [file join $root doc cells timing]
    }
    set pages [pages [sources $folder]]
    file mkdir $output
    dict for {cell text} $pages {
        set channel [open [file join $output $cell.rst] w]
        puts -nonewline $channel $text
        close $channel
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
