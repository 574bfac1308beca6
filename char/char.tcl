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

# area from the LEF in the first folder that has one
proc char::area {folders cell} {
    set tried {}
    foreach folder $folders {
        set path [file join $folder $cell.lef]
        if {[file exists $path]} break
        lappend tried $path
    }
    if {[llength $tried] == [llength $folders]} {
        error "no LEF of $cell to give its area: none of [join $tried {, }]"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "[file tail $path] gives no SIZE"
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
proc char::names {plan point} {
    set names {}
    foreach event [dict get $plan events] k [deck::range 1 [expr {[llength [dict get $plan events]] + 1}]] {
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

# columns of a list of rows
proc char::transpose {rows} {
    set columns {}
    foreach column [deck::range [llength [lindex $rows 0]]] {
        lappend columns [lmap row $rows {lindex $row $column}]
    }
    return $columns
}

# the larger of two tables, entry by entry
proc char::larger {first second} {
    lmap one $first other $second {
        lmap a $one b $other {expr {max($a, $b)}}
    }
}

# Tables of one stage. An arc made by several events, one for each side state
# that its when allows, takes the largest entry of each table over them.
proc char::tables {plan values slews loads vdd} {
    set events [dict get $plan events]
    set arcs [dict create]
    set pins [dict create]
    set energy [dict create]
    set charge [dict create]

    foreach event $events k [deck::range 1 [expr {[llength $events] + 1}]] {
        lassign $event pin new arc
        set edge [expr {$new ? "rise" : "fall"}]
        set level [dict get [lindex [dict get $plan levels] $k-1] Y]
        set delays {}
        set transitions {}
        set energies {}
        foreach slew $slews i [deck::range [llength $slews]] {
            set delay_row {}
            set transition_row {}
            set energy_row {}
            foreach load $loads j [deck::range [llength $loads]] {
                set name ${i}_${j}_$k
                set times [deck::times $plan $slew $load]
                set span [expr {[lindex $times $k] - [lindex $times $k-1]}]

                # Check that Y settled within the deck's wait: at most 2 % of VDD
                # from its rail when the next event starts, so that no more than
                # 2 % of the load's C*VDD^2 lands in the next event's energy.
                set held [dict get $values held_$name]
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
            lassign $arc related out when type
            if {$type eq ""} {
                set type combinational
            }
            set sense [sense $new $out]
            set key [list $related $out $when]
            if {[dict exists $arcs $key]} {
                set found [dict get $arcs $key]
                if {[dict get $found sense] ne $sense || [dict get $found type] ne $type} {
                    error "$related to Y $out when $when is made both [dict get $found type] [dict get $found sense]\
                        and $type $sense"
                }
                foreach table {delays transitions energies} {
                    dict set found $table [larger [dict get $found $table] [set $table]]
                }
                dict set arcs $key $found
            } else {
                dict set arcs $key [dict create sense $sense type $type delays $delays \
                    transitions $transitions energies $energies]
            }
        } else {
            # input energy, lightest load
            dict lappend energy $pin,$edge [lmap row $energies {lindex $row 0}]
        }
    }

    # Input energy and capacitance are means over the input's edges.
    foreach pin [dict get $plan inputs] {
        set setting [dict create]
        foreach edge {rise fall} {
            if {![dict exists $energy $pin,$edge]} {
                error "no $edge of $pin in the deck leaves Y alone, so $pin has no input energy"
            }
            set rows [dict get $energy $pin,$edge]
            dict set setting energy $edge [lmap values [transpose $rows] {
                expr {[tcl::mathop::+ {*}$values] / [llength $values]}
            }]
            set charges [dict get $charge $pin,$edge]
            dict set setting $edge [expr {[tcl::mathop::+ {*}$charges] / [llength $charges]}]
        }
        dict set pins $pin $setting
    }

    # Internal power goes in one group for each input where each Y edge has one
    # arc, and in one group for each arc, under its when, where an edge has two.
    set listed {}
    set power {}
    dict for {key found} $arcs {
        lassign $key related out when
        lappend listed [list $related $out $when [dict get $found sense] [dict get $found delays] \
            [dict get $found transitions] [dict get $found type]]
    }
    set inputs {}
    foreach key [dict keys $arcs] {
        if {[lindex $key 0] ni $inputs} {
            lappend inputs [lindex $key 0]
        }
    }
    foreach related $inputs {
        set mine [dict filter $arcs script {key found} {expr {[lindex $key 0] eq $related}}]
        set edges [lmap key [dict keys $mine] {lindex $key 1}]
        if {[llength $edges] == [llength [lsort -unique $edges]]} {
            set tables [dict create]
            foreach edge {rise fall} {
                dict for {key found} $mine {
                    if {[lindex $key 1] eq $edge} {
                        dict set tables $edge [dict get $found energies]
                    }
                }
            }
            lappend power [list $related "" $tables]
        } else {
            dict for {key found} $mine {
                lappend power [list $related [lindex $key 2] [dict create [lindex $key 1] [dict get $found energies]]]
            }
        }
    }
    return [dict create arcs $listed power $power pins $pins]
}

# Hold-state start points, each state once, from the first event that leaves
# the stage in it: {key {levels L output V nets {net V}}}
proc char::hold_starts {plan values nets} {
    set starts [dict create]
    foreach levels [dict get $plan levels] k [deck::range 1 [expr {[llength [dict get $plan events]] + 1}]] {
        set state [deck::key [dict get $plan inputs] $levels]
        if {[dict exists $starts $state]} continue
        set volts [dict create]
        foreach net $nets {
            dict set volts $net [dict get $values net_${k}_$net]
        }
        dict set starts $state [dict create levels $levels output [dict get $values held_0_0_$k] nets $volts]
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
        set want [expr {[dict get $start levels Y] ? $vdd : 0.0}]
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

# Leakage under each when of the plan: the mean over the hold states that
# meet it, of which there must be one
proc char::leakage_states {plan starts leakage} {
    set found [dict create]
    foreach when [dict get $plan leakage] {
        set watts {}
        dict for {state start} $starts {
            if {[deck::meets $when [dict get $start levels]]} {
                lappend watts [dict get $leakage $state]
            }
        }
        if {![llength $watts]} {
            error "the deck leaves the stage in no state that meets the leakage when $when"
        }
        dict set found $when [expr {[tcl::mathop::+ 0.0 {*}$watts] / [llength $watts]}]
    }
    return $found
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
    # A cell with no LEF in lef/ yet may take its area from one in a folder
    # of -lef.
    set lefs [list [file join $root lef]]
    if {[lindex $arguments 0] eq "-lef"} {
        set arguments [lassign $arguments option extra]
        lappend lefs $extra
    }
    if {[llength $arguments] < 2 || [string match -* [lindex $arguments 0]]} {
        error "usage: tclsh char/char.tcl ?-lef FOLDER? OUTPUT CELL..."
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
            if {[catch {deck::plan $ports} plan]} {
                error "$cell: $plan"
            }
            # Runs of one output folder have their own folders, so that two
            # characterisations can run side by side.
            set folder [file join $root build char [file tail $output] $corner $cell]
            foreach i [deck::range [llength $slews]] {
                set row [file join $folder slew$i]
                file mkdir $row
                write [file join $row grid.sp] [deck::row $plan $cell $netlist $models $vdd $slews $i $loads]
                lappend runs [list $row grid.sp]
            }
            dict set stages $cell [list $folder $netlist $ports $nets $plan]
        }
        set cpu 0.0
        set results [ngspice::pool $runs $workers]

        # tables and hold operating points
        set tables [dict create]
        set runs {}
        dict for {cell stage} $stages {
            lassign $stage folder netlist ports nets plan
            set text ""
            foreach i [deck::range [llength $slews]] {
                lassign [dict get $results [file join $folder slew$i]] printed seconds
                append text $printed
                set cpu [expr {$cpu + $seconds}]
            }
            set names {}
            foreach i [deck::range [llength $slews]] {
                foreach j [deck::range [llength $loads]] {
                    lappend names {*}[names $plan ${i}_$j]
                }
            }
            foreach k [deck::range 1 [expr {[llength [dict get $plan events]] + 1}]] {
                foreach net $nets {
                    lappend names net_${k}_$net
                }
            }
            if {[catch {measure::read $text $names} values]} {
                error "$cell at $corner: $values"
            }
            if {[catch {tables $plan $values $slews $loads $vdd} found]} {
                error "$cell at $corner: $found"
            }
            dict set tables $cell $found
            dict set tables $cell starts [hold_starts $plan $values $nets]
            set hold [file join $folder hold]
            file mkdir $hold
            write [file join $hold hold.sp] [deck::hold $plan $cell $netlist $models $vdd [dict get $tables $cell starts]]
            lappend runs [list $hold hold.sp]
        }
        set holds [ngspice::pool $runs $workers]

        # Liberty of the corner
        set library [dict create]
        foreach cell $cells {
            set entry [dict create area [area $lefs $cell]]
            if {[dict exists $stages $cell]} {
                lassign [dict get $stages $cell] folder netlist ports nets plan
                lassign [dict get $holds [file join $folder hold]] text seconds
                set cpu [expr {$cpu + $seconds}]
                set starts [dict get $tables $cell starts]
                if {[catch {leakage_states $plan $starts [leakage $text $starts $vdd]} leakage]} {
                    error "$cell at $corner: $leakage"
                }
                dict set entry leakage $leakage
                set entry [dict merge $entry [dict remove [dict get $tables $cell] starts]]
                dict set entry statetable [dict filter $plan key inputs table]
                dict set entry analog [lmap port $ports {
                    if {$port in [concat [dict get $plan inputs] Y VDD VSS]} continue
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
