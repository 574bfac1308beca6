namespace eval deck {
    # Wait 5 ns, and 40 ns more for each pF of load, before each edge, so that
    # Y has settled too. signoff's re-simulation waits 2 ns to about 20 ns, and
    # the Left stages' delay moves by under 1 % over such spans as K decays.
    variable settle 5e-9
    variable settle_per_farad 4e4

    # accuracy of signoff's re-simulation
    variable options "klu method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16"
}

# A plan is a dict: the inputs and their levels at the start; the statetable,
# each row the levels of the inputs (H, L or -) and the next state (L, H, or N
# to hold); the input edges in order, each {pin level arc ?scale?}, where arc
# is {related edge when ?type?} for an edge that moves Y and empty for one that
# does not, and scale multiplies the wait for each pF of load after the edge;
# and the when of each leakage state.

# ring stage, input edges from F=0, R=1
proc deck::ring_stage {} {
    dict create inputs {F R} start {F 0 R 1} \
        table {
            {{H L} L}
            {{L H} H}
            {{H H} N}
            {{L L} N}
        } \
        events {
            {R 0 {}}
            {F 1 {F fall !R}}
            {F 0 {}}
            {R 1 {R rise !F}}
            {F 1 {}}
            {R 0 {R fall F}}
            {R 1 {}}
            {F 0 {F rise R}}
        } \
        leakage {!F&!R&Y F&!R&!Y !F&!R&!Y !F&R&Y F&R&Y F&R&!Y}
}

# Reset-loadable stage, input edges from F=0, R=1, RST=0, LD=0. signoff takes
# each delay from the slowest side state that its when allows, so every arc
# is made under each of them: F and R at both levels of LD, RST rising from
# each F and R that can hold Y at the other level, and LD at each F and R.
# Each visit to reset returns to the run state it left, so the F and R cycle
# of the ring stage goes on past it. R moves one wait before each F arc, as in
# the ring stage's cycle: after a longer wait K has decayed further, and the
# table would be slower than the stage that signoff simulates from the same
# side state.
#
# Under reset with F high and R low, Z is high and turns the keeper's Z PMOS
# off, so only the narrow run PMOS feeds the keeper that pulls Y up. The
# preset and the load of a high LD there wait three times as long for each
# pF: at ss with 0.18 pF, Y was still 28 mV short of VDD after the usual wait.
proc deck::reset_stage {} {
    set events {}

    # cycle at LD low, with a clear from each F and R that hold Y high
    lappend events {R 0 {}}
    lappend events {RST 1 {RST fall !LD clear}} {LD 1 {LD rise RST}} {RST 0 {}} {LD 0 {}}
    lappend events {R 1 {}} {R 0 {}}
    lappend events {F 1 {F fall !R&!RST}} {F 0 {}} {R 1 {R rise !F&!RST}}
    lappend events {RST 1 {RST fall !LD clear}} {LD 1 {LD rise RST}} {LD 0 {LD fall RST}} {RST 0 {RST rise !F&R}}
    lappend events {F 1 {}}
    lappend events {RST 1 {RST fall !LD clear}} {LD 1 {LD rise RST}} {RST 0 {}} {LD 0 {}}
    lappend events {R 0 {R fall F&!RST}} {R 1 {}} {F 0 {F rise R&!RST}}

    # the same cycle at LD high, with a preset from each F and R that hold Y low
    lappend events {LD 1 {}}
    lappend events {RST 1 {}} {RST 0 {}}
    lappend events {R 0 {}}
    lappend events {F 1 {F fall !R&!RST}}
    lappend events {RST 1 {RST rise LD preset} 3} {LD 0 {LD fall RST}} {LD 1 {LD rise RST} 3} {RST 0 {RST fall F&!R}}
    lappend events {F 0 {}}
    lappend events {RST 1 {RST rise LD preset}} {LD 0 {LD fall RST}} {RST 0 {}} {LD 1 {}}
    lappend events {R 1 {R rise !F&!RST}} {F 1 {}} {R 0 {R fall F&!RST}} {R 1 {}}
    lappend events {RST 1 {RST rise LD preset}} {LD 0 {LD fall RST}} {RST 0 {}} {LD 1 {}}
    lappend events {R 0 {}} {R 1 {}}
    lappend events {F 0 {F rise R&!RST}}

    dict create inputs {F R RST LD} start {F 0 R 1 RST 0 LD 0} \
        table {
            {{H L L -} L}
            {{L H L -} H}
            {{H H L -} N}
            {{L L L -} N}
            {{- - H L} L}
            {{- - H H} H}
        } \
        events $events \
        leakage {
            !F&!R&!RST&Y !F&!R&!RST&!Y F&R&!RST&Y F&R&!RST&!Y F&!R&!RST&!Y !F&R&!RST&Y
            !F&!R&RST&!LD !F&!R&RST&LD !F&R&RST&!LD !F&R&RST&LD
            F&!R&RST&!LD F&!R&RST&LD F&R&RST&!LD F&R&RST&LD
        }
}

# the plan of a stage by its ports, with the levels of every input and of Y
# after each event
proc deck::plan {ports} {
    if {"RST" in $ports && "LD" in $ports} {
        set plan [reset_stage]
    } else {
        set plan [ring_stage]
    }
    foreach pin [concat [dict get $plan inputs] Y] {
        if {$pin ni $ports} {
            error "the stage has no port $pin, which its deck drives or reads"
        }
    }
    dict set plan levels [levels $plan]
    covers $plan
    return $plan
}

# Y after a change of the inputs, by the statetable; held is Y before, or
# empty where there is none to hold
proc deck::next {plan levels held} {
    set inputs [dict get $plan inputs]
    foreach row [dict get $plan table] {
        lassign $row symbols next
        if {[llength $symbols] != [llength $inputs]} {
            error "the statetable row '$symbols : $next' is for [llength $symbols] inputs, not [llength $inputs]"
        }
        set matched 1
        foreach pin $inputs symbol $symbols {
            switch -- $symbol {
                H {set matched [expr {$matched && [dict get $levels $pin] == 1}]}
                L {set matched [expr {$matched && [dict get $levels $pin] == 0}]}
                - {}
                default {error "the statetable has '$symbol' in a row, and the deck reads only H, L and -"}
            }
        }
        if {!$matched} continue
        switch -- $next {
            L {return 0}
            H {return 1}
            N {return $held}
            default {error "the statetable row '$symbols : $next' gives no L, H or N"}
        }
    }
    error "the statetable has no row for [join [lmap pin $inputs {string cat $pin = [dict get $levels $pin]}]]"
}

# Whether levels meet a when: pins and negated pins joined by &
proc deck::meets {when levels} {
    foreach term [split $when &] {
        if {![regexp {^(!?)(\w+)$} $term -> negation pin]} {
            error "the when '$when' has a term '$term' that is no pin or negated pin"
        }
        if {![dict exists $levels $pin]} {
            error "the when '$when' names $pin, which the deck does not drive"
        }
        if {[dict get $levels $pin] != ($negation eq "")} {
            return 0
        }
    }
    return 1
}

# the state of levels as a when: every input, then Y
proc deck::key {inputs levels} {
    set terms {}
    foreach pin [concat $inputs Y] {
        lappend terms [expr {[dict get $levels $pin] ? $pin : "!$pin"}]
    }
    join $terms &
}

# The levels of the inputs and Y after each event. An arc must make the Y edge
# it names from a state that meets its when, and an edge with no arc must
# leave Y where it was.
proc deck::levels {plan} {
    set now [dict get $plan start]
    set y [next $plan $now ""]
    if {$y eq ""} {
        error "the start levels hold Y, so the deck's operating point has no one state"
    }
    dict set now Y $y
    set found {}
    foreach event [dict get $plan events] k [range 1 [expr {[llength [dict get $plan events]] + 1}]] {
        lassign $event pin new arc scale
        set what "event $k, $pin to $new,"
        if {![dict exists $now $pin] || $pin eq "Y"} {
            error "$what moves no input of the plan"
        }
        if {$scale ne "" && (![string is double -strict $scale] || $scale < 1)} {
            error "$what scales its wait by '$scale', which is no number of 1 or more"
        }
        if {[dict get $now $pin] == $new} {
            error "$what leaves $pin where it was"
        }
        set before $now
        dict set now $pin $new
        dict set now Y [next $plan $now [dict get $before Y]]
        set moved [expr {[dict get $now Y] != [dict get $before Y]}]
        set made [expr {[dict get $now Y] ? "rise" : "fall"}]
        if {![llength $arc]} {
            if {$moved} {
                error "$what makes Y $made, and the plan gives it no arc"
            }
        } else {
            lassign $arc related edge when type
            if {$related ne $pin} {
                error "$what has an arc from $related"
            }
            if {!$moved} {
                error "$what leaves Y at [dict get $now Y], and its arc says $edge"
            }
            if {$made ne $edge} {
                error "$what makes Y $made, and its arc says $edge"
            }
            if {![meets $when $before]} {
                error "$what starts from [key [dict get $plan inputs] $before], which does not meet its when, $when"
            }
            if {$type ni {"" combinational preset clear}} {
                error "$what has an arc of timing_type $type, and the deck makes combinational, preset and clear ones only"
            }
            set only [dict get {"" "" combinational "" preset rise clear fall} $type]
            if {$only ne "" && $only ne $edge} {
                error "$what has a $type arc, which makes Y $only only"
            }
        }
        lappend found $now
    }
    return $found
}

# Every change of the statetable that moves Y, from each state in which the
# stage can rest, must be an event of the plan with its arc. signoff takes each
# delay from the slowest state that the arc's when allows, so an arc made from
# only some of them may be too fast.
proc deck::covers {plan} {
    set inputs [dict get $plan inputs]
    set made {}
    set before [dict merge [dict get $plan start] [dict create Y [next $plan [dict get $plan start] ""]]]
    foreach event [dict get $plan events] levels [dict get $plan levels] {
        if {[llength [lindex $event 2]]} {
            lappend made [list [lindex $event 0] [key $inputs $before]]
        }
        set before $levels
    }

    set count [llength $inputs]
    for {set vector 0} {$vector < (1 << $count)} {incr vector} {
        set levels [dict create]
        foreach pin $inputs position [range $count] {
            dict set levels $pin [expr {($vector >> ($count - 1 - $position)) & 1}]
        }
        foreach y {0 1} {
            if {[next $plan $levels $y] != $y} continue
            dict set levels Y $y
            foreach pin $inputs {
                set after [dict replace $levels $pin [expr {1 - [dict get $levels $pin]}]]
                if {[next $plan $after $y] == $y} continue
                set state [key $inputs $levels]
                if {[list $pin $state] ni $made} {
                    error "no event moves $pin from $state, where it makes Y [expr {$y ? "fall" : "rise"}]"
                }
            }
        }
    }
}

# ports and internal nets
proc deck::subckt {netlist cell} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel

    set ports {}
    set nets [dict create]
    set inside 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {!$inside} continue
        if {[string tolower [lindex $words 0]] eq ".ends"} break

        # device terminals
        switch -regexp -- [lindex $words 0] {
            {^[Xx]} {set terminals [lrange $words 1 4]}
            {^[CcRr]} {set terminals [lrange $words 1 2]}
            default {set terminals {}}
        }
        foreach net $terminals {
            if {$net ni $ports && $net ne "0"} {
                dict set nets $net {}
            }
        }
    }
    if {![llength $ports]} {
        error "$netlist has no .subckt $cell"
    }
    return [list $ports [lsort [dict keys $nets]]]
}

# event start times, and the end of the last event, in s
proc deck::times {plan slew load} {
    variable settle
    variable settle_per_farad
    set ramp [expr {$slew / 0.6}]
    set wait [expr {$settle + $settle_per_farad * $load}]
    set times [list $wait]
    set longer 0.0
    set k 0
    foreach event [dict get $plan events] {
        incr k
        set scale [lindex $event 3]
        if {$scale ne ""} {
            set longer [expr {$longer + ($scale - 1) * $settle_per_farad * $load}]
        }
        lappend times [expr {$wait + $k * ($ramp + $wait) + $longer}]
    }
    return $times
}

proc deck::seconds {value} {
    return [format %.6gn [expr {$value * 1e9}]]
}

# PWL points of one input
proc deck::points {plan pin slew load vdd} {
    set events [dict get $plan events]
    set ramp [expr {$slew / 0.6}]
    set level [dict get $plan start $pin]
    set points [list 0 [expr {$level * $vdd}]]
    foreach event $events time [lrange [times $plan $slew $load] 0 end-1] {
        lassign $event moved new
        if {$moved ne $pin} continue
        lappend points [format %.12g $time] [expr {$level * $vdd}] \
            [format %.12g [expr {$time + $ramp}]] [expr {$new * $vdd}]
        set level $new
    }
    return $points
}

proc deck::source {plan pin slew load vdd} {
    return "pwl([join [points $plan $pin $slew $load $vdd]])"
}

# instance, analog ports open
proc deck::instance {name cell ports {suffix ""}} {
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VSS {lappend nodes 0}
            default {lappend nodes [string tolower $port]$suffix}
        }
    }
    return "$name [join $nodes] $cell"
}

# transient deck of one slew
proc deck::row {plan cell netlist header vdd slews i loads} {
    variable options
    lassign [subckt $netlist $cell] ports nets
    set events [dict get $plan events]
    set inputs [dict get $plan inputs]
    set slew [lindex $slews $i]
    set lead 1e-10
    set low [expr {0.2 * $vdd}]
    set half [expr {0.5 * $vdd}]
    set high [expr {0.8 * $vdd}]

    set first [lindex $loads 0]
    set lines [list "* $cell at slew $slew over every load" $header ".include \"$netlist\"" "" "vdd vdd 0 $vdd"]
    foreach pin $inputs {
        set node [string tolower $pin]
        lappend lines "v$node $node 0 [source $plan $pin $slew $first $vdd]"
    }
    lappend lines [instance x $cell $ports] "c y 0 $first" "" ".option $options" "" ".control" \
        "save [join [lmap pin $inputs {string cat v( [string tolower $pin] )}]] v(y) i(vdd)\
            [join [lmap pin $inputs {string cat i(v [string tolower $pin] )}]]\
            [join [lmap net $nets {string cat v(x. $net )}]]"

    foreach load $loads j [range [llength $loads]] {
        set point ${i}_$j
        set times [times $plan $slew $load]
        if {$j > 0} {
            lappend lines "destroy all"
            foreach pin $inputs {
                lappend lines "alter @v[string tolower $pin]\[pwl\] = \[ [points $plan $pin $slew $load $vdd] \]"
            }
            lappend lines "alter c = $load"
        }
        lappend lines "tran 1p [seconds [expr {[lindex $times end] + 1e-10}]] 0 20p"

        foreach event $events from [lrange $times 0 end-1] to [lrange $times 1 end] k [range 1 [expr {[llength $events] + 1}]] {
            lassign $event pin new arc
            set input [string tolower $pin]
            set name ${point}_$k
            set from [seconds $from]
            set to [seconds $to]
            # Read the standing current 0.1 ns before the next edge starts: the
            # edge's first step already draws current through its coupling.
            set before [seconds [expr {[string trimright $to n] * 1e-9 - $lead}]]
            lappend lines \
                "meas tran supply_$name integ i(vdd) from=$from to=$to" \
                "meas tran standing_$name find i(vdd) at=$before" \
                "meas tran input_$name integ i(v$input) from=$from to=$to" \
                "meas tran held_$name find v(y) at=$to"
            if {[llength $arc]} {
                lassign $arc related edge
                set sense [expr {$new ? "rise" : "fall"}]
                set marks [expr {$edge eq "rise" ? [list $low $high] : [list $high $low]}]
                lappend lines \
                    "meas tran delay_$name trig v($input) val=$half $sense=1 td=$from targ v(y) val=$half $edge=1 td=$from" \
                    "meas tran transition_$name trig v(y) val=[lindex $marks 0] $edge=1 td=$from targ v(y) val=[lindex $marks 1] $edge=1 td=$from"
            }
            # Record the internal nets at the first point only: they start the
            # operating points of the hold states.
            if {$i == 0 && $j == 0} {
                foreach net $nets {
                    lappend lines "meas tran net_${k}_$net find v(x.$net) at=$to"
                }
            }
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# hold-state operating points; states is {key {levels L output V nets {net V}}}
proc deck::hold {plan cell netlist header vdd states} {
    lassign [subckt $netlist $cell] ports
    set lines [list "* $cell in its hold states" $header ".include \"$netlist\"" ""]
    set prints {}
    set point 0
    # Start each state from the levels the transient left, or the operating
    # point of a bistable stage may settle in the other state.
    dict for {state start} $states {
        lappend lines "* $state" "vdd_$point vdd_$point 0 $vdd"
        foreach pin [dict get $plan inputs] {
            set node [string tolower $pin]
            lappend lines "v${node}_$point ${node}_$point 0 [expr {[dict get $start levels $pin] * $vdd}]"
        }
        lappend lines [instance x_$point $cell $ports _$point] ".nodeset v(y_$point)=[dict get $start output]"
        dict for {net value} [dict get $start nets] {
            lappend lines ".nodeset v(x_$point.$net)=$value"
        }
        lappend prints "print v(y_$point) i(vdd_$point)"
        incr point
    }
    lappend lines "" ".control" "op" {*}$prints "quit" ".endc" ".end"
    return [join $lines \n]\n
}

proc deck::range {from {to ""}} {
    if {$to eq ""} {
        set to $from
        set from 0
    }
    set values {}
    for {set value $from} {$value < $to} {incr value} {
        lappend values $value
    }
    return $values
}
