package require tcltest 2.5
namespace import ::tcltest::*

namespace eval char_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build char_test]
    variable names {delay_0_0_2 supply_0_0_2 held_0_0_2 v(y_0) i(vdd_0)}
}
source [file join $char_test::root char char.tcl]
source [file join $char_test::root char datasheet.tcl]

proc char_test::sample {name} {
    variable root
    set channel [open [file join $root tests cases char_measure_$name.out]]
    set text [read $channel]
    close $channel
    return $text
}

proc char_test::kit_header {} {
    return [liberty::kit_header [liberty::kit_file [ngspice::kit] 1.2 25]]
}

# plans of the ring stage and of the reset-loadable stage, by their ports
proc char_test::plan {{kind ring}} {
    deck::plan [dict get {ring {F R Y KS KZ VDD VSS} reset {F R Y KS KZ RST LD VDD VSS}} $kind]
}

# A 1 x 1 grid with figures chosen by hand: every event draws 20 fC from the
# supply with no standing current and takes k x 10 ps with a slew of k x 2 ps
# for event k, but event 2 draws 25 fC with 0.2 nA standing, and the input
# moves 4.8 fC on event 2 and 5.04 fC on event 5.
proc char_test::plan_values {plan args} {
    set values [dict create]
    set k 0
    foreach event [dict get $plan events] levels [dict get $plan levels] {
        incr k
        set name 0_0_$k
        dict set values supply_$name -20e-15
        dict set values standing_$name 0.0
        dict set values input_$name -1e-15
        dict set values held_$name [expr {[dict get $levels Y] ? 1.2 : 0.0}]
        if {[llength [lindex $event 2]]} {
            dict set values delay_$name [expr {$k * 1e-11}]
            dict set values transition_$name [expr {$k * 2e-12}]
        }
    }
    dict set values supply_0_0_2 -25e-15
    dict set values standing_0_0_2 -2e-10
    dict set values input_0_0_2 -4.8e-15
    dict set values input_0_0_5 5.04e-15
    return [dict merge $values $args]
}

proc char_test::values {args} {
    plan_values [plan] {*}$args
}

proc char_test::tables {args} {
    return [char::tables [plan] [values {*}$args] {1e-11} {1e-15} 1.2]
}

proc char_test::reset_tables {args} {
    set plan [plan reset]
    return [char::tables $plan [plan_values $plan {*}$args] {1e-11} {1e-15} 1.2]
}

# the energy table of one Y edge from an input, under a when or none
proc char_test::energy {tables related edge {when ""}} {
    foreach group [dict get $tables power] {
        lassign $group from under energies
        if {$from eq $related && $under eq $when && [dict exists $energies $edge]} {
            return [dict get $energies $edge]
        }
    }
    error "no $edge energy from $related when '$when'"
}

# reading ngspice output
test char-1.1 {every figure asked for, as a number} -body {
    set values [measure::read [char_test::sample good] $char_test::names]
    list [dict get $values delay_0_0_2] [dict get $values i(vdd_0)]
} -result {2.327144e-10 -2.50434e-10}

test char-1.2 {a missing measure fails} -body {
    measure::read [char_test::sample missing] $char_test::names
} -returnCodes error -result {ngspice printed no supply_0_0_2}

test char-1.3 {a garbled value fails} -body {
    measure::read [char_test::sample garbled] $char_test::names
} -returnCodes error -result {ngspice printed held_0_0_2 as '3.60x016e-08', which is no number}

test char-1.4 {a NaN fails} -body {
    measure::read [char_test::sample nan] $char_test::names
} -returnCodes error -result {ngspice printed held_0_0_2 as 'nan', which is no number}

test char-1.5 {a repeated line fails} -body {
    measure::read [char_test::sample repeated] $char_test::names
} -returnCodes error -result {ngspice printed supply_0_0_2 twice}

test char-1.6 {a failed measure fails} -body {
    measure::read [char_test::sample error] $char_test::names
} -returnCodes error -match glob -result {ngspice: Error: measure  delay_0_0_2 *}

# tables from the figures
test char-2.1 {energy of a Y fall beyond the standing current, by hand} -body {
    # span 5.0567 ns (ramp 16.67 ps, wait 5.04 ns); (25 fC - 0.2 nA x 5.0567 ns) x 1.2 V
    set tables [char_test::tables]
    format %.5e [lindex [char_test::energy $tables F fall] 0 0]
} -result 2.99988e-14

test char-2.2 {energy of a Y rise less the load's CV2, by hand} -body {
    # 20 fC x 1.2 V less 1 fF x 1.44 V2
    set tables [char_test::tables]
    format %.4e [lindex [char_test::energy $tables F rise] 0 0]
} -result 2.2560e-14

test char-2.3 {input capacitance is charge over swing, by edge} -body {
    # rises: 4.8 and 5.04 fC over 1.2 V; falls: 1 fC twice
    set tables [char_test::tables]
    lmap edge {rise fall} {format %.3e [dict get $tables pins F $edge]}
} -result {4.100e-15 8.333e-16}

test char-2.4 {input energy comes from the events where Y holds} -body {
    set tables [char_test::tables]
    lmap edge {rise fall} {format %.3e [lindex [dict get $tables pins R energy $edge] 0]}
} -result {2.400e-14 2.400e-14}

test char-2.5 {arcs keep the events' order, delay and slew} -body {
    set tables [char_test::tables]
    lmap arc [dict get $tables arcs] {list {*}[lrange $arc 0 3] [lindex $arc 4 0 0] [lindex $arc 5 0 0]}
} -result {{F fall !R negative_unate 2e-11 4e-12} {R rise !F positive_unate 4e-11 8e-12} {R fall F positive_unate 6e-11 1.2e-11} {F rise R negative_unate 8e-11 1.6e-11}}

test char-2.6 {Y that has not settled by the next event fails} -body {
    char_test::tables held_0_0_4 1.15
} -returnCodes error -match glob -result {Y is at 1.15 V at the end of event 4 *: it had not settled}

test char-2.7 {Y just inside the settled band passes} -body {
    set tables [char_test::tables held_0_0_4 1.177]
    llength [dict get $tables arcs]
} -result 4

# timing sense
test char-3.1 {F rising makes Y fall: negative} -body {
    char::sense 1 fall
} -result negative_unate

test char-3.2 {F falling makes Y rise: negative} -body {
    char::sense 0 rise
} -result negative_unate

test char-3.3 {R rising makes Y rise: positive} -body {
    char::sense 1 rise
} -result positive_unate

test char-3.4 {R falling makes Y fall: positive} -body {
    char::sense 0 fall
} -result positive_unate

test char-3.5 {an unknown edge fails} -body {
    char::sense 1 up
} -returnCodes error -result {no sense for input level '1' and Y edge 'up'}

test char-3.6 {an arc whose edge disagrees with the statetable fails, either edge} -body {
    set plan [deck::ring_stage]
    set results {}
    foreach swapped [list {{F 1 {F rise !R}} 1} {{F 0 {F fall R}} 7}] {
        lassign $swapped event at
        dict set plan events [lreplace [dict get [deck::ring_stage] events] $at $at $event]
        lappend results [catch {deck::levels $plan} message] $message
    }
    set results
} -result {1 {event 2, F to 1, makes Y fall, and its arc says rise} 1 {event 8, F to 0, makes Y rise, and its arc says fall}}

# hold states
test char-4.1 {a hold state that the operating point lost fails} -body {
    set starts [dict create F&!R&!Y {levels {F 1 R 0 Y 0}} !F&R&Y {levels {F 0 R 1 Y 1}}]
    char::leakage "v(y_0) = 0.61\ni(vdd_0) = -2e-10\nv(y_1) = 1.2\ni(vdd_1) = -3e-10\n" $starts 1.2
} -returnCodes error -result {the operating point of F&!R&!Y has Y at 0.61 V}

test char-4.2 {leakage is supply current times VDD} -body {
    set starts [dict create F&!R&!Y {levels {F 1 R 0 Y 0}} !F&R&Y {levels {F 0 R 1 Y 1}}]
    char::leakage "v(y_0) = 0.01\ni(vdd_0) = -2e-10\nv(y_1) = 1.19\ni(vdd_1) = -3e-10\n" $starts 1.2
} -result {F&!R&!Y 2.4e-10 !F&R&Y 3.6e-10}

# Liberty tables
test char-5.1 {a full table in the library's units} -body {
    set row {1e-11 2e-11 3e-11 4e-11 5e-11 6e-11 7e-11}
    set text [liberty::table cell_rise [char_test::kit_header] TIMING_DELAY_7x7ds1 [lrepeat 7 $row] 1e-9 0]
    string trimright [string trim [lindex [split $text \n] 2]] " \\"
} -result {"0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07",}

test char-5.2 {a row just past the load grid fails} -body {
    set row {1 2 3 4 5 6 7 8}
    liberty::table cell_rise [char_test::kit_header] TIMING_DELAY_7x7ds1 [lrepeat 7 $row] 1e-9 0
} -returnCodes error -result {cell_rise has a row of 8 values for 7 loads of TIMING_DELAY_7x7ds1}

test char-5.3 {a row just past the slew grid fails} -body {
    liberty::table cell_rise [char_test::kit_header] TIMING_DELAY_7x7ds1 [lrepeat 8 {1 2 3 4 5 6 7}] 1e-9 0
} -returnCodes error -result {cell_rise has 8 rows for 7 slews of TIMING_DELAY_7x7ds1}

test char-5.4 {an input table just past its grid fails} -body {
    liberty::table rise_power [char_test::kit_header] passive_POWER_7x1ds1 {1 2 3 4 5 6 7 8} 1e-12 0
} -returnCodes error -result {rise_power has 8 values for 7 slews of passive_POWER_7x1ds1}

test char-5.5 {a NaN in a table fails} -body {
    liberty::table cell_rise [char_test::kit_header] TIMING_DELAY_7x7ds1 [lrepeat 7 {1 2 3 NaN 5 6 7}] 1e-9 0
} -returnCodes error -result {'NaN' is no number for a table}

test char-5.6 {when in SDF's form} -body {
    list [liberty::sdf !R] [liberty::sdf F]
} -result {{R == 1'b0} {F == 1'b1}}

# output load limit
proc char_test::arcs {args} {
    set fast {0.02e-9 0.2e-9 0.3e-9 0.5e-9 0.8e-9 1.3e-9 2.0e-9}
    set arcs {}
    foreach slowest $args {
        lappend arcs [list F fall !R negative_unate {} [lrepeat 7 [lreplace $fast end end $slowest]]]
    }
    return $arcs
}

test char-5.7 {no transition past the grid: the last load} -body {
    liberty::max_capacitance [char_test::arcs 2.4e-9] [char_test::kit_header]
} -result 0.3

test char-5.8 {a transition past the grid: where it crosses, by hand} -body {
    # between 0.18 pF (1.3 ns) and 0.3 pF (3.0 ns): 0.18 + 0.12 x 1.2074 / 1.7
    format %.5f [liberty::max_capacitance [char_test::arcs 3.0e-9] [char_test::kit_header]]
} -result 0.26523

test char-5.9 {the earliest crossing of any arc, either first} -body {
    # the 4.0 ns arc: 0.18 + 0.12 x 1.2074 / 2.7
    set header [char_test::kit_header]
    list [format %.5f [liberty::max_capacitance [char_test::arcs 3.0e-9 4.0e-9] $header]] \
        [format %.5f [liberty::max_capacitance [char_test::arcs 4.0e-9 3.0e-9] $header]]
} -result {0.23366 0.23366}

test char-5.10 {a transition past the grid at the lightest load fails} -body {
    liberty::max_capacitance [list [list F fall !R negative_unate {} [lrepeat 7 {2.6e-9 2.7e-9 2.8e-9 2.9e-9 3e-9 3.1e-9 3.2e-9}]]] [char_test::kit_header]
} -returnCodes error -result {an output transition exceeds 2.5074 ns at the lightest load}

# kit Liberty
test char-6.1 {the kit's grid} -body {
    set header [char_test::kit_header]
    list [liberty::index $header TIMING_DELAY_7x7ds1 1] [liberty::index $header TIMING_DELAY_7x7ds1 2]
} -result {{0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}}

test char-6.2 {a corner the kit has no Liberty for fails} -body {
    liberty::kit_file [ngspice::kit] 0.9 25
} -returnCodes error -result {expected one kit Liberty at 0.9 V and 25 C, found 0}

test char-6.3 {a kit Liberty in other units fails} -setup {
    file mkdir $char_test::folder
    set path [file join $char_test::folder nokit.lib]
    set channel [open [liberty::kit_file [ngspice::kit] 1.2 25]]
    set text [string map {{time_unit : "1ns"} {time_unit : "1ps"}} [read $channel]]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
} -body {
    liberty::kit_header $path
} -returnCodes error -result {library sg13g2_stdcell_typ_1p20V_25C gives time_unit "1ps", and it is read as "1ns"}

test char-6.4 {a kit Liberty without a template fails} -setup {
    file mkdir $char_test::folder
    set path [file join $char_test::folder nokit.lib]
    set channel [open [liberty::kit_file [ngspice::kit] 1.2 25]]
    set text [string map {POWER_7x7ds1 POWER_5x5} [read $channel]]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
} -body {
    liberty::kit_header $path
} -returnCodes error -result {nokit.lib has no template POWER_7x7ds1}

# decks
test char-7.1 {events keep the settling time after each edge} -body {
    lmap time [deck::times [char_test::plan] 0.6e-9 0.1e-12] {format %.3f [expr {$time * 1e9}]}
} -result {9.000 19.000 29.000 39.000 49.000 59.000 69.000 79.000 89.000}

test char-7.2 {each input moves on its own events} -body {
    set plan [char_test::plan]
    list [deck::source $plan F 0.6e-9 0.1e-12 1.2] [deck::source $plan R 0.6e-9 0.1e-12 1.2]
} -result {{pwl(0 0.0 1.9e-08 0.0 2e-08 1.2 2.9e-08 1.2 3e-08 0.0 4.9e-08 0.0 5e-08 1.2 7.9e-08 1.2 8e-08 0.0)} {pwl(0 1.2 9e-09 1.2 1e-08 0.0 3.9e-08 0.0 4e-08 1.2 5.9e-08 1.2 6e-08 0.0 6.9e-08 0.0 7e-08 1.2)}}

test char-7.4 {an event with a scaled wait waits longer for each pF of load, and only it} -body {
    # ramp 1 ns; wait 5 ns and 40 ns a pF, at 0.1 pF 4 ns, or 12 ns scaled by 3
    set times [deck::times [char_test::plan reset] 0.6e-9 0.1e-12]
    lmap k {27 28 29} {format %.3f [expr {([lindex $times $k] - [lindex $times $k-1]) * 1e9}]}
} -result {10.000 18.000 10.000}

test char-7.5 {a wait scaled below 1 fails} -body {
    set plan [deck::reset_stage]
    dict set plan events [lreplace [dict get $plan events] 27 27 {RST 1 {RST rise LD preset} 0.5}]
    deck::levels $plan
} -returnCodes error -result {event 28, RST to 1, scales its wait by '0.5', which is no number of 1 or more}

test char-7.3 {a netlist without the cell fails} -setup {
    file mkdir $char_test::folder
    set path [file join $char_test::folder other.spice]
    set channel [open $path w]
    puts $channel ".subckt other A Y VDD VSS\n.ends"
    close $channel
} -body {
    deck::subckt $path sw_cstage
} -returnCodes error -match glob -result {*other.spice has no .subckt sw_cstage}

# the reset-loadable stage

test char-9.1 {the reset stage's statetable: RST high loads LD, RST low is the ring stage} -body {
    set plan [char_test::plan reset]
    set found {}
    foreach vector {0000 0001 0010 0011 0100 0101 0110 0111 1000 1001 1010 1011 1100 1101 1110 1111} {
        set levels [dict create]
        foreach pin {F R RST LD} level [split $vector ""] {
            dict set levels $pin $level
        }
        lappend found $vector:[deck::next $plan $levels 0][deck::next $plan $levels 1]
    }
    set found
} -result {0000:01 0001:01 0010:00 0011:11 0100:11 0101:11 0110:00 0111:11 1000:00 1001:00 1010:00 1011:11 1100:01 1101:01 1110:00 1111:11}

test char-9.2 {the arcs of RST and LD, each with its when, sense and timing type} -body {
    lmap arc [dict get [char_test::reset_tables] arcs] {
        if {[lindex $arc 0] ni {RST LD}} continue
        list {*}[lrange $arc 0 3] [lindex $arc 6]
    }
} -result {{RST fall !LD negative_unate clear} {LD rise RST positive_unate combinational} {LD fall RST positive_unate combinational} {RST rise !F&R negative_unate combinational} {RST rise LD positive_unate preset} {RST fall F&!R positive_unate combinational}}

test char-9.3 {the F and R arcs of the reset stage hold under RST low, whatever LD} -body {
    lmap arc [dict get [char_test::reset_tables] arcs] {
        if {[lindex $arc 0] ni {F R}} continue
        lrange $arc 0 3
    }
} -result {{F fall !R&!RST negative_unate} {R rise !F&!RST positive_unate} {R fall F&!RST positive_unate} {F rise R&!RST negative_unate}}

test char-9.4 {each side state of each arc is made: the preset from three F and R, LD at all four} -body {
    set plan [char_test::plan reset]
    set found [dict create]
    set before [dict merge [dict get $plan start] {Y 1}]
    foreach event [dict get $plan events] levels [dict get $plan levels] {
        lassign $event pin new arc
        if {[lindex $arc 0] in {RST LD}} {
            dict lappend found [join [lrange $arc 0 2]] [dict get $before F][dict get $before R]
        }
        set before $levels
    }
    dict map {arc sides} $found {lsort $sides}
} -result {{RST fall !LD} {00 01 11} {LD rise RST} {00 01 10 11} {LD fall RST} {00 01 10 11} {RST rise !F&R} 01 {RST rise LD} {00 10 11} {RST fall F&!R} 10}

test char-9.5 {a plan that leaves out a change of Y fails} -body {
    set plan [dict create inputs {F R} start {F 0 R 1} table [dict get [deck::ring_stage] table] \
        events {{R 0 {}} {F 1 {F fall !R}} {F 0 {}} {R 1 {R rise !F}}} leakage {}]
    dict set plan levels [deck::levels $plan]
    deck::covers $plan
} -returnCodes error -result {no event moves F from F&R&!Y, where it makes Y rise}

test char-9.6 {an arc takes the slowest of its side states, in either order} -body {
    # events 8 and 27 both make F fall when !R&!RST, at LD low and high
    lmap order {{3e-10 2e-10 5e-11 4e-11 -3e-14 -2e-14} {2e-10 3e-10 4e-11 5e-11 -2e-14 -3e-14}} {
        lassign $order first second slow fast more less
        set tables [char_test::reset_tables delay_0_0_8 $first delay_0_0_27 $second \
            transition_0_0_8 $slow transition_0_0_27 $fast supply_0_0_8 $more supply_0_0_27 $less]
        set arc [lsearch -inline -index 2 -exact [dict get $tables arcs] !R&!RST]
        list [lindex $arc 4 0 0] [lindex $arc 5 0 0] [format %.3e [lindex [char_test::energy $tables F fall] 0 0]]
    }
} -result {{3e-10 5e-11 3.600e-14} {3e-10 5e-11 3.600e-14}}

test char-9.7 {one arc made by both edges of its input fails} -body {
    # event 2 raises RST and event 29 lowers it, and both now claim one arc
    set plan [char_test::plan reset]
    dict set plan events [lreplace [dict get $plan events] 1 1 {RST 1 {RST fall F&!R}}]
    char::tables $plan [char_test::plan_values $plan] {1e-11} {1e-15} 1.2
} -returnCodes error -result {RST to Y fall when F&!R is made both combinational negative_unate and combinational positive_unate}

test char-9.8 {a preset arc that makes Y fall fails} -body {
    set plan [deck::reset_stage]
    dict set plan events [lreplace [dict get $plan events] 1 1 {RST 1 {RST fall !LD preset}}]
    deck::levels $plan
} -returnCodes error -result {event 2, RST to 1, has a preset arc, which makes Y rise only}

test char-9.9 {an input whose every rise moves Y has no input energy, and fails} -body {
    set plan [dict create inputs {F R} start {F 0 R 1} table [dict get [deck::ring_stage] table] \
        events {{R 0 {}} {F 1 {F fall !R}} {F 0 {}} {R 1 {R rise !F}}} leakage {}]
    dict set plan levels [deck::levels $plan]
    char::tables $plan [char_test::plan_values $plan] {1e-11} {1e-15} 1.2
} -returnCodes error -result {no rise of F in the deck leaves Y alone, so F has no input energy}

test char-9.10 {Y of a preset that has not settled fails} -body {
    char_test::reset_tables held_0_0_28 1.15
} -returnCodes error -match glob -result {Y is at 1.15 V at the end of event 28 *: it had not settled}

# leakage of the reset stage: the states with RST low are named without LD,
# so each is the mean of its two LD levels
proc char_test::reset_leakage {} {
    set plan [char_test::plan reset]
    set starts [char::hold_starts $plan [char_test::plan_values $plan] {}]
    set text ""
    set point 0
    dict for {state start} $starts {
        append text "v(y_$point) = [expr {[dict get $start levels Y] ? 1.19 : 0.01}]\n"
        append text "i(vdd_$point) = -[expr {($point + 1) * 1e-10}]\n"
        incr point
    }
    list $plan $starts [char::leakage $text $starts 1.2]
}

test char-9.11 {the hold states of the reset stage: twelve with RST low, eight with RST high} -body {
    lassign [char_test::reset_leakage] plan starts
    set keys [dict keys $starts]
    list [llength [lsearch -all $keys *&!RST&*]] [llength [lsearch -all $keys *&RST&*]]
} -result {12 8}

test char-9.12 {leakage under a when with RST low is the mean over LD} -body {
    lassign [char_test::reset_leakage] plan starts leakage
    set states [char::leakage_states $plan $starts $leakage]
    set low [dict get $leakage !F&!R&!RST&!LD&Y]
    set high [dict get $leakage !F&!R&!RST&LD&Y]
    list [dict size $states] [expr {[dict get $states !F&!R&!RST&Y] == ($low + $high) / 2}] \
        [expr {[dict get $states F&!R&RST&LD] == [dict get $leakage F&!R&RST&LD&Y]}]
} -result {14 1 1}

test char-9.13 {a leakage when that no hold state meets fails} -body {
    lassign [char_test::reset_leakage] plan starts leakage
    dict lappend plan leakage F&R&RST&!LD&Y
    char::leakage_states $plan $starts $leakage
} -returnCodes error -result {the deck leaves the stage in no state that meets the leakage when F&R&RST&!LD&Y}

test char-9.14 {a missing line of the reset stage's hold run fails} -body {
    lassign [char_test::reset_leakage] plan starts
    set text ""
    set point 0
    dict for {state start} $starts {
        if {$point != 7} {
            append text "v(y_$point) = [expr {[dict get $start levels Y] ? 1.19 : 0.01}]\n"
        }
        append text "i(vdd_$point) = -1e-10\n"
        incr point
    }
    char::leakage $text $starts 1.2
} -returnCodes error -result {ngspice printed no v(y_7)}

test char-9.15 {a garbled current of the reset stage's hold run fails} -body {
    lassign [char_test::reset_leakage] plan starts
    set text ""
    set point 0
    dict for {state start} $starts {
        append text "v(y_$point) = [expr {[dict get $start levels Y] ? 1.19 : 0.01}]\n"
        append text "i(vdd_$point) = [expr {$point == 3 ? "-1.2e-1o" : "-1e-10"}]\n"
        incr point
    }
    char::leakage $text $starts 1.2
} -returnCodes error -result {ngspice printed i(vdd_3) as '-1.2e-1o', which is no number}

test char-9.16 {input energy is the mean over the edges that leave Y alone: LD rises at events 23, 36 and 44} -body {
    set tables [char_test::reset_tables supply_0_0_23 -30e-15 supply_0_0_44 -10e-15]
    format %.3e [lindex [dict get $tables pins LD energy rise] 0]
} -result 2.400e-14

# area

test char-10.1 {area comes from lef/ before a folder of -lef} -body {
    set folder [file join $char_test::folder lef]
    file mkdir $folder
    char::write [file join $folder sw_norl.lef] "MACRO sw_norl\n  SIZE 1 BY 1 ;\nEND sw_norl\n"
    format %.4f [char::area [list [file join $char_test::root lef] $folder] sw_norl]
} -result 48.9888

test char-10.2 {a cell with a LEF in neither folder fails} -body {
    char::area [list [file join $char_test::root lef] [file join $char_test::folder lef]] sw_nokit
} -returnCodes error -match glob -result {no LEF of sw_nokit to give its area: none of */lef/sw_nokit.lef, */build/char_test/lef/sw_nokit.lef}

# The datasheet's delays at the ring-neighbour point come from the Liberty
# tables by interpolation, which signoff does not simulate. A plain deck of
# our own, apart from the characteriser's, runs the stage at that point: F
# rises with R low, F falls with R high, R falls with F high and R rises with
# F low, each 5 ns after the other input.
proc char_test::second {cell corner slew load} {
    variable root
    variable folder
    set vdd [dict get [ngspice::corners] $corner supply]
    set ramp [format %.6g [expr {$slew / 0.6 * 1e9}]]
    set netlist [file join $root build extracted $cell.spice]
    if {![file exists $netlist]} {
        error "no $netlist: run make liberty first"
    }
    lassign [deck::subckt $netlist $cell] ports
    set low 0
    set high $vdd
    set lines [list "* $cell at one point" [ngspice::header $corner] ".include \"$netlist\"" \
        "vdd vdd 0 $vdd" \
        "vf f 0 pwl(0 $low 7n $low [expr {7 + $ramp}]n $high 17n $high [expr {17 + $ramp}]n $low 22n $low [expr {22 + $ramp}]n $high 32n $high [expr {32 + $ramp}]n $low)" \
        "vr r 0 pwl(0 $high 2n $high [expr {2 + $ramp}]n $low 12n $low [expr {12 + $ramp}]n $high 27n $high [expr {27 + $ramp}]n $low 37n $low [expr {37 + $ramp}]n $high)" \
        [deck::instance x $cell $ports] "c y 0 [format %.6g $load]p" \
        ".option $deck::options" ".control" "tran 1p 42n 0 20p"]
    set half [expr {$vdd / 2}]
    foreach {name input sense edge from} {F_fall f rise fall 7n F_rise f fall rise 17n R_fall r fall fall 27n R_rise r rise rise 37n} {
        lappend lines "meas tran $name trig v($input) val=$half $sense=1 td=$from targ v(y) val=$half $edge=1 td=$from"
    }
    lappend lines "quit" ".endc" ".end"

    set run [file join $folder second_$cell]
    file mkdir $run
    set channel [open [file join $run point.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set values [measure::read [ngspice::run $run point.log {ngspice -b point.sp}] {F_fall F_rise R_fall R_rise}]
    return [dict map {name value} $values {expr {$value * 1e12}}]
}

test char-8.1 {datasheet delays of sw_norl at tt against a second simulation} -body {
    set library [libread::load [file join $char_test::root lib tt swdraft_tt.lib]]
    set kit [libread::load [liberty::kit_file [ngspice::kit] 1.2 25] sg13g2_inv_1]
    set figures [datasheet::figures $library $kit sw_norl]
    set simulated [char_test::second sw_norl tt [expr {[dict get $figures slew] * 1e-12}] [expr {[dict get $figures load] * 1e-3}]]

    # within 2 %, well inside the 8 % between F rise and F fall
    set misses {}
    foreach name {F_fall F_rise R_fall R_rise} {
        set stated [dict get $figures $name]
        set found [dict get $simulated $name]
        if {abs($stated - $found) > 0.02 * $found} {
            lappend misses [format "%s %.1f ps against %.1f ps" $name $stated $found]
        }
    }
    set misses
} -result {}

cleanupTests
