namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $char::root bench ngspice.tcl]
source [file join $char::root char deck.tcl]
source [file join $char::root char measure.tcl]
source [file join $char::root char liberty.tcl]

# ring stage: F, R, Y
proc char::is_stage {ports} {
    return [expr {"F" in $ports && "R" in $ports && "Y" in $ports}]
}

proc char::area {cell} {
    variable root
    set channel [open [file join $root lef $cell.lef]]
    set text [read $channel]
    close $channel
    if {![regexp {\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "lef/$cell.lef gives no SIZE"
    }
    return [expr {$width * $height}]
}

proc char::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# measure names of one point
proc char::names {point} {
    set names {}
    foreach event $deck::events k [deck::range 1 [expr {[llength $deck::events] + 1}]] {
        set name ${point}_$k
        lappend names supply_$name standing_$name input_$name held_$name
        if {[llength [lindex $event 2]]} {
            lappend names delay_$name transition_$name
        }
    }
    return $names
}

# timing sense of an arc
proc char::sense {level edge} {
    if {$level ni {0 1} || $edge ni {rise fall}} {
        error "no sense for input level '$level' and Y edge '$edge'"
    }
    return [expr {($level == 1) == ($edge eq "rise") ? "positive_unate" : "negative_unate"}]
}

# tables of one stage
proc char::tables {values slews loads vdd} {
    set arcs {}
    set power [dict create]
    set pins [dict create]
    set energy [dict create]
    set charge [dict create]
    set senses [dict create]

    foreach event $deck::events k [deck::range 1 [expr {[llength $deck::events] + 1}]] {
        lassign $event pin new arc
        set edge [expr {$new ? "rise" : "fall"}]
        set delays {}
        set transitions {}
        set energies {}
        foreach slew $slews i [deck::range [llength $slews]] {
            set delay_row {}
            set transition_row {}
            set energy_row {}
            foreach load $loads j [deck::range [llength $loads]] {
                set name ${i}_${j}_$k
                set times [deck::times $slew $load]
                set span [expr {[lindex $times $k] - [lindex $times $k-1]}]

                # Check that Y settled within the deck's wait: at most 2 % of VDD
                # from its rail when the next event starts, so that no more than
                # 2 % of the load's C*VDD^2 lands in the next event's energy.
                set held [dict get $values held_$name]
                set level [expr {[lindex [split [lindex $deck::states $k-1] &] end] eq "Y" ? 1 : 0}]
                if {abs($held - $level * $vdd) > 0.02 * $vdd} {
                    error "Y is at $held V at the end of event $k at slew $slew, load $load: it had not settled"
                }

                # supply charge less standing current
                set drawn [expr {-([dict get $values supply_$name] - [dict get $values standing_$name] * $span)}]
                set joules [expr {$drawn * $vdd}]
                # Take the C*VDD^2 that VDD puts into the load off a Y rise; a
                # fall draws nothing from VDD for the load. Liberty's internal
                # power leaves that energy to STA's switching power, and
                # signoff's arcs check counts energy the same way.
                if {[llength $arc] && [lindex $arc 1] eq "rise"} {
                    set joules [expr {$joules - $load * $vdd * $vdd}]
                }
                lappend energy_row $joules
                if {[llength $arc]} {
                    lappend delay_row [dict get $values delay_$name]
                    lappend transition_row [dict get $values transition_$name]
                }
                if {$i == 0 && $j == 0} {
                    dict lappend charge $pin,$edge [expr {abs([dict get $values input_$name]) / $vdd}]
                }
            }
            lappend delays $delay_row
            lappend transitions $transition_row
            lappend energies $energy_row
        }

        if {[llength $arc]} {
            lassign $arc related out when
            set sense [sense $new $out]
            if {[dict exists $senses $related] && [dict get $senses $related] ne $sense} {
                error "$related moves Y both ways: [dict get $senses $related] and $sense"
            }
            dict set senses $related $sense
            lappend arcs [list $related $out $when $sense $delays $transitions]
            dict set power $related $out $energies
        } else {
            # input energy, lightest load
            dict set energy $pin $edge [lmap row $energies {lindex $row 0}]
        }
    }

    foreach pin {F R} {
        set setting [dict create energy [dict get $energy $pin]]
        foreach edge {rise fall} {
            set charges [dict get $charge $pin,$edge]
            dict set setting $edge [expr {[tcl::mathop::+ {*}$charges] / [llength $charges]}]
        }
        dict set pins $pin $setting
    }
    return [dict create arcs $arcs power $power pins $pins]
}

# hold-state start points
proc char::hold_starts {values nets} {
    set starts [dict create]
    foreach state $deck::states k [deck::range 1 [expr {[llength $deck::events] + 1}]] {
        if {[dict exists $starts $state]} continue
        set volts [dict create]
        foreach net $nets {
            dict set volts $net [dict get $values net_${k}_$net]
        }
        dict set starts $state [dict create output [dict get $values held_0_0_$k] nets $volts]
    }
    return $starts
}

# leakage of each hold state
proc char::leakage {text starts vdd} {
    set names {}
    foreach point [deck::range [dict size $starts]] {
        lappend names v(y_$point) i(vdd_$point)
    }
    set values [measure::read $text $names]
    set leakage [dict create]
    set point 0
    dict for {state start} $starts {
        set want [expr {[lindex [split $state &] end] eq "Y" ? $vdd : 0.0}]
        set volts [dict get $values v(y_$point)]
        # Fail a state whose operating point has Y more than 10 % of VDD from
        # its rail: the state was lost, and the current is not its leakage. 10 %
        # is the band of signoff's logic check and of the hold_cstage limit.
        if {abs($volts - $want) > 0.1 * $vdd} {
            error "the operating point of $state has Y at $volts V"
        }
        dict set leakage $state [expr {-[dict get $values i(vdd_$point)] * $vdd}]
        incr point
    }
    return $leakage
}

proc char::revision {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "cannot name the commit: $commit"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        error "cannot read the work tree: $changes"
    }
    return [expr {$changes eq "" ? $commit : "$commit with changes"}]
}

proc char::main {arguments} {
    variable root
    if {[llength $arguments] < 2} {
        error "usage: tclsh char/char.tcl OUTPUT CELL..."
    }
    set cells [lassign $arguments output]
    set revision [revision]
    set workers [ngspice::workers]
    puts "characterising [join $cells {, }] with $workers workers"

    dict for {corner setting} [ngspice::corners] {
        set started [clock milliseconds]
        set vdd [dict get $setting supply]
        set header [liberty::kit_header [liberty::kit_file [ngspice::kit] $vdd [dict get $setting temperature]]]
        set slews [lmap value [liberty::index $header TIMING_DELAY_7x7ds1 1] {expr {$value * 1e-9}}]
        set loads [lmap value [liberty::index $header TIMING_DELAY_7x7ds1 2] {expr {$value * 1e-12}}]
        set models [ngspice::header $corner]

        # grid transients
        set runs {}
        set stages {}
        foreach cell $cells {
            set netlist [file join $root build extracted $cell.spice]
            if {![file exists $netlist]} {
                error "no $netlist: run signoff extract first"
            }
            lassign [deck::subckt $netlist $cell] ports nets
            if {![is_stage $ports]} continue
            set folder [file join $root build char $corner $cell]
            foreach i [deck::range [llength $slews]] {
                set row [file join $folder slew$i]
                file mkdir $row
                write [file join $row grid.sp] [deck::row $cell $netlist $models $vdd $slews $i $loads]
                lappend runs [list $row grid.sp]
            }
            dict set stages $cell [list $folder $netlist $ports $nets]
        }
        set cpu 0.0
        set results [ngspice::pool $runs $workers]

        # tables and hold operating points
        set tables [dict create]
        set runs {}
        dict for {cell stage} $stages {
            lassign $stage folder netlist ports nets
            set text ""
            foreach i [deck::range [llength $slews]] {
                lassign [dict get $results [file join $folder slew$i]] printed seconds
                append text $printed
                set cpu [expr {$cpu + $seconds}]
            }
            set names {}
            foreach i [deck::range [llength $slews]] {
                foreach j [deck::range [llength $loads]] {
                    lappend names {*}[names ${i}_$j]
                }
            }
            foreach k [deck::range 1 [expr {[llength $deck::events] + 1}]] {
                foreach net $nets {
                    lappend names net_${k}_$net
                }
            }
            if {[catch {measure::read $text $names} values]} {
                error "$cell at $corner: $values"
            }
            dict set tables $cell [tables $values $slews $loads $vdd]
            dict set tables $cell starts [hold_starts $values $nets]
            set hold [file join $folder hold]
            file mkdir $hold
            write [file join $hold hold.sp] [deck::hold $cell $netlist $models $vdd [dict get $tables $cell starts]]
            lappend runs [list $hold hold.sp]
        }
        set holds [ngspice::pool $runs $workers]

        # Liberty of the corner
        set library [dict create]
        foreach cell $cells {
            set entry [dict create area [area $cell]]
            if {[dict exists $stages $cell]} {
                lassign [dict get $stages $cell] folder netlist ports
                lassign [dict get $holds [file join $folder hold]] text seconds
                set cpu [expr {$cpu + $seconds}]
                if {[catch {leakage $text [dict get $tables $cell starts] $vdd} leakage]} {
                    error "$cell at $corner: $leakage"
                }
                dict set entry leakage $leakage
                set entry [dict merge $entry [dict remove [dict get $tables $cell] starts]]
                dict set entry analog [lmap port $ports {
                    if {$port in {F R Y VDD VSS}} continue
                    set port
                }]
            }
            dict set library $cell $entry
        }
        set name swdraft_$corner
        set comment "swdraft at $corner, characterised by char/char.tcl at $revision"
        write [file join $output $corner $name.lib] [liberty::library $name $library $header $setting $comment]
        puts [format "=== characterisation %s: %d runs, %.0f s CPU, %.0f s wall" $corner \
            [expr {([llength $slews] + 1) * [dict size $stages]}] $cpu [expr {([clock milliseconds] - $started) / 1000.0}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
