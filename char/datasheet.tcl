# Timing, power and pin tables of the ring stages, written into the datasheets:
#   tclsh char/datasheet.tcl ?LIBRARIES? ?PAGES?
# reads LIBRARIES/CORNER/swdraft_CORNER.lib (lib/ unless named) and replaces
# each stage's marked section in PAGES/*.rst (doc/cells/ unless named).

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable inverter sg13g2_inv_1

    # section markers, rst comments that name the cell
    variable opening {^\.\. char/datasheet\.tcl writes (\S+) from here$}
    variable closing {^\.\. char/datasheet\.tcl writes (\S+) up to here$}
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

# one corner's figures of a stage at the ring-neighbour point, in ps, fF, pW and fJ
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

    dict set figures leakage [libread::leakage $library $cell]
    foreach edge {rise fall} {
        set table [libread::power $library $cell Y F ${edge}_power]
        dict set figures energy_$edge [expr {[libread::interpolate $table $slew $load] * 1e3}]
    }
    return $figures
}

# {name direction capacitance max_capacitance} of each port, in pF or empty.
# An internal pin, such as the state node of a statetable, is no port.
proc datasheet::ports {library cell} {
    set ports {}
    foreach {name direction} [concat {*}[libread::pins $library $cell]] {
        if {$direction eq "internal"} continue
        set group [libread::pin $library $cell $name]
        set values {}
        foreach attribute {capacitance max_capacitance} {
            if {[libread::has $group $attribute]} {
                lappend values [libread::number [libread::attribute $group $attribute] "$attribute of $cell $name"]
            } else {
                lappend values ""
            }
        }
        lassign $values capacitance most
        if {$direction eq "input" && $capacitance eq ""} {
            error "$cell input $name has no capacitance"
        }
        if {$direction eq "output" && $most eq ""} {
            error "$cell output $name has no max_capacitance"
        }
        lappend ports [list $name $direction $capacitance $most]
    }
    return $ports
}

# The entry of an index nearest x; of two as near, the lower.
proc datasheet::nearest {index x} {
    set best [lindex $index 0]
    foreach value [lrange $index 1 end] {
        if {abs($value - $x) < abs($best - $x)} {
            set best $value
        }
    }
    return $best
}

# the row of a table at a slew that its index holds
proc datasheet::row_at {table slew what} {
    lassign $table slews loads rows
    set i 0
    foreach value $slews {
        if {abs($value - $slew) <= 1e-9 * abs($slew)} {
            return [lindex $rows $i]
        }
        incr i
    }
    error [format "%s has no slew %.10g ns in its index" $what $slew]
}

# {label output edge related when delay transition type} of each timing arc,
# with the delay and transition rows at one slew, in ns, and the loads in pF.
# Where one input makes one output edge under two whens, each label names its
# when.
proc datasheet::arcs {library cell slew} {
    set arcs {}
    set loads {}
    foreach port [ports $library $cell] {
        lassign $port output direction
        if {$direction ni {output inout}} continue
        foreach timing [libread::groups [libread::pin $library $cell $output] timing] {
            set related [libread::attribute $timing related_pin]
            set when ""
            if {[libread::has $timing when]} {
                set when [libread::attribute $timing when]
            }
            set type combinational
            if {[libread::has $timing timing_type]} {
                set type [libread::attribute $timing timing_type]
            }
            set label "$related to $output"
            set found 0
            foreach edge {rise fall} {
                set delays [libread::groups $timing cell_$edge]
                set transitions [libread::groups $timing ${edge}_transition]
                if {![llength $delays] && ![llength $transitions]} continue
                set what "$cell $output $edge from $related"
                if {[llength $delays] != 1 || [llength $transitions] != 1} {
                    error "$what has [llength $delays] cell_$edge and [llength $transitions] ${edge}_transition tables"
                }
                set rows {}
                foreach kind [list cell_$edge ${edge}_transition] group [list $delays $transitions] {
                    set table [libread::table_of $library [lindex $group 0] "$kind of $what"]
                    if {![llength $loads]} {
                        set loads [lindex $table 1]
                    } elseif {[lindex $table 1] ne $loads} {
                        error "$kind of $what has loads [join [lindex $table 1] {, }], and another arc\
                            [join $loads {, }]"
                    }
                    lappend rows [row_at $table $slew "$kind of $what at line [lindex $group 0 4]"]
                }
                lappend arcs [list "$label $edge" $output $edge $related $when {*}$rows $type]
                incr found
            }
            if {!$found} {
                error "$cell $output has a timing group from $related with no delay table"
            }
        }
    }
    if {![llength $arcs]} {
        error "$cell has no timing arc"
    }
    set labels [lmap arc $arcs {lindex $arc 0}]
    set arcs [lmap arc $arcs {
        if {[llength [lsearch -all -exact $labels [lindex $arc 0]]] > 1} {
            lset arc 0 "[lindex $arc 0] when [lindex $arc 4]"
        }
        set arc
    }]
    return [list [lsort -index 0 $arcs] $loads]
}

# {slew ring arcs loads ports} of a stage at one corner: the grid slew nearest
# the ring-neighbour one and every arc's delay and transition at it
proc datasheet::sweep {library cell} {
    lassign [libread::ring_point $library $cell] ring
    set index [lindex [libread::timing $library $cell Y F rise_transition] 0]
    set slew [nearest $index $ring]
    lassign [arcs $library $cell $slew] arcs loads
    list $slew $ring $arcs $loads [ports $library $cell]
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

proc datasheet::femto {value} {
    format %.2f [expr {$value * 1e3}]
}

# pin table over the corners, from the sweeps of each corner: a row for
# each figure that the Liberty gives a port, or one that says it gives none
proc datasheet::pin_table {sweeps} {
    set corners [dict keys $sweeps]
    set first [lindex [dict get $sweeps [lindex $corners 0]] 4]
    set names [lmap port $first {lindex $port 0}]
    foreach corner [lrange $corners 1 end] {
        set others [lmap port [lindex [dict get $sweeps $corner] 4] {lindex $port 0}]
        if {$others ne $names} {
            error "the ports at $corner are [listed_or_none $others], and at [lindex $corners 0]\
                [listed_or_none $names]"
        }
    }

    set rows {}
    foreach port $first {
        lassign $port name direction
        set found 0
        foreach figure {capacitance max_capacitance} column {2 3} {
            set given {}
            set missing {}
            set row [list $name $direction $figure]
            foreach corner $corners {
                set value [lindex [lsearch -inline -index 0 -exact [lindex [dict get $sweeps $corner] 4] $name] $column]
                if {$value eq ""} {
                    lappend missing $corner
                } else {
                    lappend given $corner
                    lappend row [femto $value]
                }
            }
            if {![llength $given]} continue
            if {[llength $missing]} {
                error "$figure of $name is given at [listed $given] but not at [listed $missing]"
            }
            lappend rows $row
            incr found
        }
        if {!$found} {
            lappend rows [list $name $direction none]
        }
    }
    page::table [list Pin Direction {Liberty figure} {*}[lmap corner $corners {string cat $corner " (fF)"}]] $rows
}

# delay and transition against load at one corner, of the arcs from some
# inputs; a load above an output's max_capacitance is marked
proc datasheet::arc_table {sweep inputs} {
    lassign $sweep slew ring arcs loads ports
    set arcs [lmap arc $arcs {
        if {[lindex $arc 3] ni $inputs} continue
        set arc
    }]
    set header [list {Load (fF)}]
    foreach arc $arcs {
        lassign $arc label output edge
        lappend header $label "$output $edge slew"
    }
    set limit Inf
    foreach arc $arcs {
        set most [lindex [lsearch -inline -index 0 -exact $ports [lindex $arc 1]] 3]
        if {$most ne "" && $most < $limit} {
            set limit $most
        }
    }
    set rows {}
    set column 0
    foreach load $loads {
        set row [list [format %.1f [expr {$load * 1e3}]]]
        if {$load > $limit} {
            lset row 0 "[lindex $row 0] *"
        }
        foreach arc $arcs {
            lassign $arc label output edge related when delays transitions type
            lappend row [format %.1f [expr {[lindex $delays $column] * 1e3}]] \
                [format %.1f [expr {[lindex $transitions $column] * 1e3}]]
        }
        lappend rows $row
        incr column
    }
    list [page::table $header $rows] [expr {[lindex $loads end] > $limit}]
}

# {cell text} of the section of each stage; sources as from datasheet::sources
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
        set sweeps [dict create]
        set states [dict create]
        dict for {corner reading} $readings {
            if {[catch {figures [dict get $reading library] [dict get $reading kit] $cell} figures]} {
                error "$cell at $corner: $figures"
            }
            if {[catch {sweep [dict get $reading library] $cell} sweep]} {
                error "$cell at $corner: $sweep"
            }
            dict set sweeps $corner $sweep
            if {[catch {libread::leakage_states [dict get $reading library] $cell} found]} {
                error "$cell at $corner: $found"
            }
            dict set states $corner $found
            set row [list $corner]
            foreach {name form} {slew %.1f load %.2f F_fall %.1f F_rise %.1f R_fall %.1f R_rise %.1f
                inverter_fall %.1f inverter_rise %.1f gates %.2f} {
                lappend row [format $form [dict get $figures $name]]
            }
            lappend timing $row
            set row [list $corner]
            foreach {name form} {leakage %.1f energy_rise %.1f energy_fall %.1f} {
                lappend row [format $form [dict get $figures $name]]
            }
            lappend power $row
        }

        set shown [lmap reading [dict values $readings] {dict get $reading shown}]
        set comments [lmap reading [dict values $readings] {dict get $reading comment}]
        set kits [lmap {corner reading} $readings {string cat [dict get $reading kit_file] " at " $corner}]

        # source
        set text [page::wrap "The text and tables from here to the next heading are generated by\
            ``make lib`` (char/datasheet.tcl) from [listed $shown]; change the writer rather than\
            the page. The figures are read from the Liberty of [join $comments {, and of }]."]
        append text \n\n

        # pins
        append text [page::wrap "The Liberty gives the capacitance of each input and the\
            max_capacitance of each output, the largest load that it may drive."] \n\n
        append text [pin_table $sweeps] \n\n

        # ring-neighbour point
        append text [page::wrap "Each row below is taken at the ring-neighbour point of its corner.\
            There Y carries the F input of the next stage and the R input of the previous one, both of\
            the same cell, so the load is the capacitance of F plus that of R. The slew at F is the one\
            that Y of the previous stage gives: the input slew for which the mean of the rise and fall\
            transitions of the F arcs is that slew again. F fall and F rise are the delays from F to Y\
            falling and rising, and likewise for R. The $inverter columns are the kit's cell_fall and\
            cell_rise tables ([listed $kits]) at the same slew and load, and the last column is the mean\
            of F fall and F rise over the mean of the two $inverter delays."] \n\n
        append text [page::table {Corner {Slew (ps)} {Load (fF)} {F fall (ps)} {F rise (ps)} {R fall (ps)}
            {R rise (ps)} {inv_1 fall (ps)} {inv_1 rise (ps)} {F in inv_1}} $timing] \n\n

        # arcs against load
        set first [lindex [dict values $sweeps] 0]
        set conditions [lmap arc [lindex $first 2] {
            lassign $arc label output edge related when delays transitions type
            set condition "$related to $output $edge"
            if {$when eq ""} {
                append condition ", with no condition"
            } else {
                append condition " when " $when
            }
            if {$type ne "combinational"} {
                append condition " (a $type arc)"
            }
            set condition
        }]
        set groups [list {F R}]
        foreach arc [lindex $first 2] {
            if {[lindex $arc 3] ni [concat {*}$groups]} {
                lappend groups [list [lindex $arc 3]]
            }
        }
        set line "The tables below give every timing arc of the Liberty against the load, each at one\
            row of its tables: the grid's input slew nearest the ring-neighbour slew, so the figures\
            are the Liberty's own, not interpolated. Each arc has a delay column and a column for the\
            transition of its output."
        if {[llength $groups] > 1} {
            append line " The arcs from F and R are in the first table of each corner, and those of\
                [listed [lmap group [lrange $groups 1 end] {lindex $group 0}]] each in a table of\
                [expr {[llength $groups] > 2 ? "their" : "its"}] own."
        }
        append text [page::wrap "$line The arcs hold under these conditions: [listed $conditions]."] \n\n
        dict for {corner sweep} $sweeps {
            lassign $sweep slew ring
            set tables {}
            set marked 0
            foreach inputs $groups {
                lassign [arc_table $sweep $inputs] table mark
                lappend tables $table
                set marked [expr {$marked || $mark}]
            }
            set line [format "At %s, input slew %.1f ps (ring-neighbour slew %.1f ps); delays and\
                slews in ps." $corner \
                [expr {$slew * 1e3}] [expr {$ring * 1e3}]]
            if {$marked} {
                append line " A load marked * is above the output's max_capacitance."
            }
            append text [page::wrap $line] \n\n [join $tables \n\n] \n\n
        }

        # power
        append text [page::wrap "Leakage is the Liberty's cell_leakage_power. The energies are the\
            internal energy of a Y edge that F causes, at the ring-neighbour point."] \n\n
        append text [page::table {Corner {Leakage (pW)} {Y rise (fJ)} {Y fall (fJ)}} $power] \n\n

        # leakage states
        append text [page::wrap "The Liberty gives the leakage of each state below, named by its\
            when."] \n\n
        append text [state_table $cell $states] \n
        dict set pages $cell $text
    }
    return $pages
}

# leakage of each state over the corners, from {corner {{when watts} ...}};
# every corner must name the same states
proc datasheet::state_table {cell states} {
    set corners [dict keys $states]
    set first [lindex $corners 0]
    set whens [lmap state [dict get $states $first] {lindex $state 0}]
    if {![llength $whens]} {
        error "$cell at $first has no leakage_power state"
    }
    foreach corner [lrange $corners 1 end] {
        set others [lmap state [dict get $states $corner] {lindex $state 0}]
        if {$others ne $whens} {
            error "$cell has leakage states [listed_or_none $others] at $corner, and [listed_or_none $whens] at $first"
        }
    }
    set rows [lmap when $whens {list $when}]
    foreach corner $corners {
        set k 0
        foreach state [dict get $states $corner] {
            lset rows $k end+1 [format %.1f [lindex $state 1]]
            incr k
        }
    }
    page::table [list State {*}[lmap corner $corners {string cat $corner " (pW)"}]] $rows
}

# {path text} of each page that the sections change; every section must have
# one marked place, and every marked place a section
proc datasheet::placed {pages folder} {
    variable opening
    variable closing
    set places [dict create]
    set changed [dict create]
    foreach path [lsort [glob -nocomplain -directory $folder *.rst]] {
        set channel [open $path]
        set old [read $channel]
        close $channel
        set name [libread::shown $path]

        set lines {}
        set inside ""
        set number 0
        foreach line [split $old \n] {
            incr number
            if {[regexp $opening $line -> cell]} {
                if {$inside ne ""} {
                    error "$name line $number: a section of $cell opens inside that of $inside"
                }
                if {[dict exists $places $cell]} {
                    error "$name line $number: a second section of $cell, after [dict get $places $cell]"
                }
                if {![dict exists $pages $cell]} {
                    error "$name line $number: a section of $cell, which the libraries hold no stage of"
                }
                dict set places $cell "$name line $number"
                set inside $cell
                lappend lines $line "" {*}[split [string trimright [dict get $pages $cell] \n] \n] ""
                continue
            }
            if {[regexp $closing $line -> cell]} {
                if {$cell ne $inside} {
                    error "$name line $number: the end of a section of $cell, [expr {$inside eq ""
                        ? "outside any section" : "inside that of $inside"}]"
                }
                set inside ""
                lappend lines $line
                continue
            }
            if {$inside eq ""} {
                lappend lines $line
            }
        }
        if {$inside ne ""} {
            error "$name: the section of $inside has no end"
        }
        set new [join $lines \n]
        if {$new ne $old} {
            dict set changed $path $new
        }
    }
    foreach cell [dict keys $pages] {
        if {![dict exists $places $cell]} {
            error "no page in [libread::shown $folder] has a section of $cell"
        }
    }
    return $changed
}

proc datasheet::main {arguments} {
    variable root
    if {[llength $arguments] > 2} {
        error "usage: tclsh char/datasheet.tcl ?LIBRARIES? ?PAGES?"
    }
    lassign $arguments folder output
    if {$folder eq ""} {
        set folder [file join $root lib]
    }
    if {$output eq ""} {
        set output [file join $root doc cells]
    }

    # Every page is checked before any is written.
    set changed [placed [pages [sources $folder]] $output]
    dict for {path text} $changed {
        set channel [open $path w]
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
