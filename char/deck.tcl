namespace eval deck {
    # Wait 5 ns, and 40 ns more for each pF of load, before each edge, so that
    # Y has settled too. signoff's re-simulation waits 2 ns to about 20 ns, and
    # the Left stages' delay moves by under 1 % over such spans as K decays.
    variable settle 5e-9
    variable settle_per_farad 4e4

    # input edges from F=0, R=1
    variable events {
        {R 0 {}}
        {F 1 {F fall !R}}
        {F 0 {}}
        {R 1 {R rise !F}}
        {F 1 {}}
        {R 0 {R fall F}}
        {R 1 {}}
        {F 0 {F rise R}}
    }

    # hold state after each event
    variable states {!F&!R&Y F&!R&!Y !F&!R&!Y !F&R&Y F&R&Y F&!R&!Y F&R&!Y !F&R&Y}

    # accuracy of signoff's re-simulation
    variable options "klu method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16"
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

# event start times, in s
proc deck::times {slew load} {
    variable settle
    variable settle_per_farad
    variable events
    set ramp [expr {$slew / 0.6}]
    set wait [expr {$settle + $settle_per_farad * $load}]
    set times {}
    for {set k 0} {$k <= [llength $events]} {incr k} {
        lappend times [expr {$wait + $k * ($ramp + $wait)}]
    }
    return $times
}

proc deck::seconds {value} {
    return [format %.6gn [expr {$value * 1e9}]]
}

# PWL points of one input
proc deck::points {pin start slew load vdd} {
    variable events
    set ramp [expr {$slew / 0.6}]
    set level $start
    set points [list 0 [expr {$level * $vdd}]]
    foreach event $events time [lrange [times $slew $load] 0 end-1] {
        lassign $event moved new
        if {$moved ne $pin} continue
        lappend points [format %.12g $time] [expr {$level * $vdd}] \
            [format %.12g [expr {$time + $ramp}]] [expr {$new * $vdd}]
        set level $new
    }
    return $points
}

proc deck::source {pin start slew load vdd} {
    return "pwl([join [points $pin $start $slew $load $vdd]])"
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
proc deck::row {cell netlist header vdd slews i loads} {
    variable events
    variable options
    lassign [subckt $netlist $cell] ports nets
    set slew [lindex $slews $i]
    set lead 1e-10
    set low [expr {0.2 * $vdd}]
    set half [expr {0.5 * $vdd}]
    set high [expr {0.8 * $vdd}]

    set first [lindex $loads 0]
    set lines [list "* $cell at slew $slew over every load" $header ".include \"$netlist\"" "" \
        "vdd vdd 0 $vdd" \
        "vf f 0 [source F 0 $slew $first $vdd]" \
        "vr r 0 [source R 1 $slew $first $vdd]" \
        [instance x $cell $ports] \
        "c y 0 $first" \
        "" ".option $options" "" ".control" \
        "save v(f) v(r) v(y) i(vdd) i(vf) i(vr) [join [lmap net $nets {string cat v(x. $net )}]]"]

    foreach load $loads j [range [llength $loads]] {
        set point ${i}_$j
        set times [times $slew $load]
        if {$j > 0} {
            lappend lines "destroy all" \
                "alter @vf\[pwl\] = \[ [points F 0 $slew $load $vdd] \]" \
                "alter @vr\[pwl\] = \[ [points R 1 $slew $load $vdd] \]" \
                "alter c = $load"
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

# hold-state operating points
proc deck::hold {cell netlist header vdd states} {
    lassign [subckt $netlist $cell] ports
    set lines [list "* $cell in its hold states" $header ".include \"$netlist\"" ""]
    set prints {}
    set point 0
    # Start each state from the levels the transient left, or the operating
    # point of a bistable stage may settle in the other state.
    dict for {state start} $states {
        set levels [dict create F [expr {[string first !F $state] < 0}] R [expr {[string first !R $state] < 0}]]
        lappend lines "* $state" \
            "vdd_$point vdd_$point 0 $vdd" \
            "vf_$point f_$point 0 [expr {[dict get $levels F] * $vdd}]" \
            "vr_$point r_$point 0 [expr {[dict get $levels R] * $vdd}]" \
            [instance x_$point $cell $ports _$point] \
            ".nodeset v(y_$point)=[dict get $start output]"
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
