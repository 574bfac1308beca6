source [file join [file dirname [file normalize [info script]]] plot.tcl]

namespace eval intervals {
    variable number {[-+]?(?:(?:0|[1-9][0-9]*)(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # read block size, bytes
    variable block_bytes 1048576
}

proc intervals::fail {message} {
    return -code error -errorcode {INTERVALS} $message
}

proc intervals::positive {value label} {
    variable number
    if {![regexp "^$number\$" $value] || [scan $value %g] <= 0 || [scan $value %g] == Inf} {
        fail "$label '$value' is not a positive number"
    }
}

# value or default
proc intervals::get {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

proc intervals::count {number noun} {
    expr {$number == 1 ? "1 $noun" : "$number ${noun}s"}
}

proc intervals::indices {count} {
    set indices {}
    for {set index 0} {$index < $count} {incr index} {
        lappend indices $index
    }
    return $indices
}

# header and variables
proc intervals::header {channel path} {
    set header [dict create]
    while {true} {
        if {[gets $channel line] < 0} {
            fail "$path: no Variables section"
        }
        set line [string trim $line]
        if {$line eq "Variables:"} {
            break
        }
        set colon [string first : $line]
        if {$colon > 0} {
            dict set header [string trim [string range $line 0 $colon-1]] \
                [string trim [string range $line $colon+1 end]]
        }
    }

    set flags [get $header Flags ""]
    if {$flags ne "real"} {
        fail "$path: flags '$flags', only real (transient) raw files are read"
    }
    foreach key {{No. Variables} {No. Points}} {
        if {![dict exists $header $key] || ![regexp {^[0-9]+$} [dict get $header $key]]} {
            fail "$path: no count in '$key'"
        }
        # Strip leading zeros before the count reaches expr, which reads them
        # as octal.
        dict set header $key [scan [dict get $header $key] %d]
    }

    set names {}
    for {set index 0} {$index < [dict get $header {No. Variables}]} {incr index} {
        if {[gets $channel line] < 0} {
            fail "$path: the Variables section ends after $index of [dict get $header {No. Variables}]"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 3 || [lindex $fields 0] ne $index} {
            fail "$path: garbled variable line '[string trim $line]'"
        }
        lappend names [string tolower [lindex $fields 1]]
    }

    gets $channel line
    set line [string trim $line]
    if {$line eq "Binary:"} {
        fail "$path is a binary raw file; the ring benches write ASCII (set filetype=ascii)"
    }
    if {$line ne "Values:"} {
        fail "$path: no Values section after [llength $names] variables"
    }
    list [dict get $header {No. Points}] $names
}

# where a bad token sits
proc intervals::locate {path text before width names} {
    variable number
    set position $before
    foreach token [regexp -all -inline {\S+} $text] {
        if {![regexp "^$number\$" $token]} {
            set point [expr {$position / $width}]
            set column [expr {$position % $width}]
            if {$column == 0} {
                fail "$path: point $point is numbered '$token'"
            }
            fail "$path, point $point, [lindex $names $column-1]: '$token' is not a number"
        }
        incr position
    }
    fail "$path: unparsed values after point [expr {$before / $width}]"
}

proc intervals::read {path nodes vdd} {
    variable number
    variable block_bytes
    positive $vdd "supply"
    set level [expr {$vdd / 2.0}]

    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    fconfigure $channel -encoding iso8859-1
    try {
        lassign [header $channel $path] expected names

        # node columns, point number first
        if {[lindex $names 0] ne "time"} {
            fail "$path: the first vector is '[lindex $names 0]', not time"
        }
        set columns {}
        foreach node $nodes {
            set column [lsearch -exact $names [string tolower $node]]
            if {$column < 0} {
                fail "$path: no vector $node"
            }
            lappend columns [expr {$column + 1}]
        }

        set width [expr {[llength $names] + 1}]
        set valid "^\\s*(?:${number}\\s+)*\$"
        set carry ""
        set pending {}
        set index 0
        set crossings {}
        while {true} {
            set text $carry[::read $channel $block_bytes]
            set ended [eof $channel]
            if {$ended} {
                append text \n
                set carry ""
            } else {
                set cut [string last \n $text]
                set carry [string range $text $cut+1 end]
                set text [string range $text 0 $cut]
            }

            if {![regexp $valid $text]} {
                locate $path $text [expr {$index * $width + [llength $pending]}] $width $names
            }
            # Check value by value only the blocks that hold an exponent of 100
            # or more, the only ones that can overflow.
            set large [regexp {[eE]\+?0*[1-9][0-9]{2}} $text]
            lappend pending {*}$text

            # points of the block
            set total [llength $pending]
            for {set at 0} {$at + $width <= $total} {incr at $width} {
                if {$index == $expected} {
                    fail "$path: more points than the $expected in the header"
                }
                set point [lrange $pending $at [expr {$at + $width - 1}]]
                if {[lindex $point 0] ne $index} {
                    fail "$path: point $index is numbered '[lindex $point 0]'"
                }
                if {$large} {
                    foreach value [lrange $point 1 end] name $names {
                        if {abs($value) == Inf} {
                            fail "$path, point $index, $name: '$value' is not a finite number"
                        }
                    }
                }
                set time [lindex $point 1]
                set voltages [lmap column $columns {lindex $point $column}]
                set below [lmap voltage $voltages {expr {$voltage < $level}}]

                if {$index == 0} {
                    set start $voltages
                } else {
                    if {!($time > $previous_time)} {
                        fail "$path: time does not increase at point $index ($time s after $previous_time s)"
                    }
                    if {$below ne $previous_below} {
                        set stage 0
                        foreach was $previous_below now $below before $previous_voltages after $voltages {
                            if {$was != $now} {
                                set moment [expr {$previous_time
                                    + ($level - $before) * ($time - $previous_time) / ($after - $before)}]
                                lappend crossings [list $moment $stage $was]
                            }
                            incr stage
                        }
                    }
                }
                set previous_time $time
                set previous_below $below
                set previous_voltages $voltages
                incr index
            }
            set pending [lrange $pending $at end]
            if {$ended} {
                break
            }
        }
    } finally {
        close $channel
    }

    if {[llength $pending]} {
        fail "$path: truncated, point $index has [llength $pending] of $width fields"
    }
    if {$index != $expected} {
        fail "$path: $index points where the header gives $expected"
    }
    if {$index < 2} {
        fail "$path: $index point, at least two are needed"
    }

    # Sort by stage first: the sort is stable, so ties in time keep stage order.
    set crossings [lsort -real -index 0 [lsort -integer -index 1 $crossings]]
    dict create points $index end_time $previous_time start $start crossings $crossings
}

# least-squares slope
proc intervals::slope {xs ys} {
    set count [llength $xs]
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set product 0.0
    set square 0.0
    foreach x $xs y $ys {
        set product [expr {$product + ($x - $x_mean) * ($y - $y_mean)}]
        set square [expr {$square + ($x - $x_mean) ** 2}]
    }
    expr {$product / $square}
}

proc intervals::spread {intervals} {
    set mean [expr {[tcl::mathop::+ {*}$intervals] / double([llength $intervals])}]
    expr {([tcl::mathfunc::max {*}$intervals] - [tcl::mathfunc::min {*}$intervals]) / $mean}
}

proc intervals::ps {seconds} {
    expr {$seconds * 1e12}
}

proc intervals::analyse {read vdd gate_ps laps_asked} {
    positive $vdd "supply"
    positive $gate_ps "gate delay"
    if {![string is entier -strict $laps_asked] || $laps_asked < 0} {
        fail "laps asked '$laps_asked' is not a count"
    }
    set start [dict get $read start]
    set stages [llength $start]
    if {$stages < 3} {
        fail "$stages stages, a ring needs at least three"
    }
    set problems {}

    # initial state
    set state {}
    set stage 0
    foreach voltage $start {
        if {$voltage < 0.1 * $vdd} {
            lappend state 0
        } elseif {$voltage > 0.9 * $vdd} {
            lappend state 1
        } else {
            fail "stage $stage starts undecided at [format %g $voltage] V"
        }
        incr stage
    }
    set holders {}
    set tokens_start 0
    for {set stage 0} {$stage < $stages} {incr stage} {
        if {[lindex $state $stage] == [lindex $state [expr {($stage + 1) % $stages}]]} {
            lappend holders $stage
            incr tokens_start
        }
    }
    if {$tokens_start == 0} {
        fail "no token at start"
    }

    # Number the tokens by their arrival at stage 0; a token already there
    # arrives last.
    set owner [lrepeat $stages {}]
    set order [lsort -integer -index 0 [lmap holder $holders {
        list [expr {(0 - $holder) % $stages == 0 ? $stages : (0 - $holder) % $stages}] $holder
    }]]
    set token 0
    foreach entry $order {
        lset owner [lindex $entry 1] $token
        incr token
    }
    set moves [lrepeat $tokens_start 0]
    set next_token $tokens_start

    # passages and anomalies
    set anomalies {}
    set passages {}
    foreach crossing [dict get $read crossings] {
        lassign $crossing seconds stage rising
        set time [ps $seconds]
        set before [expr {($stage - 1) % $stages}]
        set after [expr {($stage + 1) % $stages}]
        if {[lindex $state $stage] == $rising} {
            fail "stage $stage crosses [expr {$rising ? "up" : "down"}] at [format %.1f $time] ps, where it already is"
        }
        set token_before [expr {[lindex $state $before] == [lindex $state $stage]}]
        set token_here [expr {[lindex $state $stage] == [lindex $state $after]}]
        lset state $stage $rising

        if {$token_before && !$token_here} {
            set token [lindex $owner $before]
            lset owner $stage $token
            lset owner $before {}
            if {$token ne "" && $token < $tokens_start} {
                lset moves $token [expr {[lindex $moves $token] + 1}]
            }
            if {$stage == 0} {
                lappend passages [list $time $token]
            }
            continue
        }
        if {$token_before} {
            set kind lost
            lset owner $before {}
            lset owner $stage {}
        } elseif {$token_here} {
            set kind backward
            set token [lindex $owner $stage]
            lset owner $before $token
            lset owner $stage {}
            if {$token ne "" && $token < $tokens_start} {
                lset moves $token [expr {[lindex $moves $token] - 1}]
            }
        } else {
            set kind created
            lset owner $before $next_token
            lset owner $stage [expr {$next_token + 1}]
            incr next_token 2
        }
        lappend anomalies [list $time $stage $kind]
        set verb [dict get {lost lost created created backward {moved back}} $kind]
        lappend problems "token $verb at stage $stage at [format %.1f $time] ps"
    }

    # tokens and laps
    set tokens 0
    for {set stage 0} {$stage < $stages} {incr stage} {
        incr tokens [expr {[lindex $state $stage] == [lindex $state [expr {($stage + 1) % $stages}]]}]
    }
    if {$tokens != $tokens_start} {
        lappend problems "$tokens_start tokens at start, $tokens at the end"
    }
    set laps_by_token [lmap moved $moves {expr {$moved / $stages}}]
    set laps [tcl::mathfunc::min {*}$laps_by_token]
    set short [expr {$laps < $laps_asked}]
    if {$short} {
        lappend problems "$laps laps completed of $laps_asked asked"
    }

    # stage 0 cycle
    set cycle $tokens_start
    set times {}
    foreach passage $passages {
        lassign $passage time token
        set expected [expr {[llength $times] % $cycle}]
        if {$token ne $expected} {
            lappend problems "passage [llength $times] at stage 0 at [format %.1f $time] ps is token\
                [expr {$token eq "" ? "unknown" : $token}], where token $expected was due; intervals end there"
            break
        }
        lappend times $time
    }

    # single laps and lap pairs
    set single {}
    for {set lap 0} {($lap + 1) * $cycle < [llength $times]} {incr lap} {
        set first [expr {$lap * $cycle}]
        lappend single [lmap j [indices $cycle] {
            expr {[lindex $times [expr {$first + $j + 1}]] - [lindex $times [expr {$first + $j}]]}
        }]
    }
    set pairs {}
    for {set pair 0} {2 * $pair + 1 < [llength $single]} {incr pair} {
        set first [expr {2 * $pair}]
        lappend pairs [lmap one [lindex $single $first] two [lindex $single $first+1] {
            expr {($one + $two) / 2.0}
        }]
    }
    set pairs_gd [lmap intervals $pairs {lmap interval $intervals {expr {$interval / $gate_ps}}}]

    set result [dict create stages $stages tokens_start $tokens_start tokens $tokens anomalies $anomalies \
        laps $laps laps_by_token $laps_by_token short $short passages $passages \
        single $single pairs $pairs pairs_gd $pairs_gd]

    # figures of the run
    if {[llength $pairs] == 0} {
        lappend problems "no complete lap pair at stage 0, so no spread or lap time"
    } else {
        dict set result spread_first [spread [lindex $pairs 0]]
        dict set result spread_last [spread [lindex $pairs end]]
        foreach name {first last} which {0 end} {
            set lap_ps [tcl::mathop::+ {*}[lindex $pairs $which]]
            dict set result lap_${name}_ps $lap_ps
            dict set result lap_${name}_gd [expr {$lap_ps / $gate_ps}]
        }
    }
    if {[llength $pairs] < 2} {
        lappend problems "[count [llength $pairs] {lap pair}] at stage 0, so no drift"
    } else {
        set centres [lmap j [indices [llength $pairs]] {expr {2 * $j + 0.5}}]
        set ranges [lmap intervals $pairs_gd {
            expr {[tcl::mathfunc::max {*}$intervals] - [tcl::mathfunc::min {*}$intervals]}
        }]
        dict set result drift_gd_per_lap [slope $centres $ranges]
        dict set result drift_interval_gd_per_lap [lmap j [indices $cycle] {
            slope $centres [lmap intervals $pairs_gd {lindex $intervals $j}]
        }]
    }
    if {[llength $single] < 2} {
        lappend problems "[count [llength $single] lap] at stage 0, so no alternation"
    } else {
        set swing 0.0
        set terms 0
        foreach was [lrange $single 0 end-1] now [lrange $single 1 end] {
            foreach one $was two $now {
                set swing [expr {$swing + abs($two - $one)}]
                incr terms
            }
        }
        dict set result alternation_gd [expr {$swing / $terms / $gate_ps}]
    }

    dict set result problems $problems
    return $result
}

# interval plots

proc intervals::svg {panels} {
    set colours $plot::colours
    set dashes $plot::dashes

    set width 640
    set height 260
    set left 70
    set right 130
    set top 34
    set bottom 48
    set plot_width [expr {$width - $left - $right}]
    set plot_height [expr {$height - $top - $bottom}]

    set lines [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\"\
        height=\"[expr {$height * [llength $panels]}]\" font-family=\"sans-serif\" font-size=\"12\">"]
    lappend lines "<rect width=\"100%\" height=\"100%\" fill=\"white\"/>"

    set offset 0
    foreach panel $panels {
        lassign $panel title analysis
        set pairs [get $analysis pairs_gd {}]
        set x0 $left
        set y0 [expr {$offset + $top}]
        lappend lines "<g>"
        lappend lines "<text x=\"[expr {$width / 2}]\" y=\"[expr {$offset + 20}]\" text-anchor=\"middle\"\
            font-size=\"14\">[plot::escape $title]</text>"
        lappend lines "<rect x=\"$x0\" y=\"$y0\" width=\"$plot_width\" height=\"$plot_height\"\
            fill=\"none\" stroke=\"black\"/>"

        if {[llength $pairs] == 0} {
            lappend lines "<text x=\"[expr {$x0 + $plot_width / 2}]\" y=\"[expr {$y0 + $plot_height / 2}]\"\
                text-anchor=\"middle\">no complete lap pair</text>"
            lappend lines "</g>"
            incr offset $height
            continue
        }

        # plot scales
        set centres [lmap j [indices [llength $pairs]] {expr {2 * $j + 0.5}}]
        set values [concat {*}$pairs]
        set x_low [expr {[lindex $centres 0] - 1}]
        set x_high [expr {[lindex $centres end] + 1}]
        set y_low [tcl::mathfunc::min {*}$values]
        set y_high [tcl::mathfunc::max {*}$values]
        set margin [expr {max(0.05 * ($y_high - $y_low), 1e-3 * max(abs($y_high), 1.0))}]
        set y_low [expr {$y_low - $margin}]
        set y_high [expr {$y_high + $margin}]
        set x_scale [expr {$plot_width / ($x_high - $x_low)}]
        set y_scale [expr {$plot_height / ($y_high - $y_low)}]

        # plot axes
        lappend lines {*}[plot::axes $x0 $y0 $plot_width $plot_height $x_low $x_high $y_low $y_high \
            lap "interval, nominal gate delays"]

        # interval lines and legend
        set count [llength [lindex $pairs 0]]
        for {set j 0} {$j < $count} {incr j} {
            set colour [lindex $colours [expr {$j % [llength $colours]}]]
            set dash [lindex $dashes [expr {$j % [llength $dashes]}]]
            set style "fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\""
            if {$dash ne ""} {
                append style " stroke-dasharray=\"[join $dash ,]\""
            }
            set points [lmap centre $centres intervals $pairs {
                format %.2f,%.2f [expr {$x0 + ($centre - $x_low) * $x_scale}] \
                    [expr {$y0 + $plot_height - ([lindex $intervals $j] - $y_low) * $y_scale}]
            }]
            lappend lines "<polyline $style points=\"[join $points]\"/>"

            set x [expr {$x0 + $plot_width + 12}]
            set y [expr {$y0 + 12 + 18 * $j}]
            lappend lines "<line x1=\"$x\" y1=\"$y\" x2=\"[expr {$x + 28}]\" y2=\"$y\" $style/>"
            lappend lines "<text x=\"[expr {$x + 34}]\" y=\"$y\" dominant-baseline=\"middle\">interval $j</text>"
        }
        lappend lines "</g>"
        incr offset $height
    }
    lappend lines "</svg>"
    join $lines \n
}

# command line

proc intervals::main {arguments} {
    set usage "usage: tclsh ring_intervals.tcl RAW -vdd V -gate PS -laps N \[-stages 17\]\
        \[-nodes v(xring.y%d)\] \[-svg FILE -title TEXT\]"
    if {[llength $arguments] < 1 || [llength $arguments] % 2 != 1} {
        fail $usage
    }
    set options [dict create -stages 17 -nodes v(xring.y%d)]
    set raw [lindex $arguments 0]
    foreach {name value} [lrange $arguments 1 end] {
        if {$name ni {-vdd -gate -laps -stages -nodes -svg -title}} {
            fail "unknown option $name; $usage"
        }
        dict set options $name $value
    }
    foreach name {-vdd -gate -laps} {
        if {![dict exists $options $name]} {
            fail "$name is required; $usage"
        }
    }
    set stages [dict get $options -stages]
    if {![string is entier -strict $stages] || $stages < 3} {
        fail "-stages '$stages' is not a count of three or more"
    }
    if {![string match *%d* [dict get $options -nodes]]} {
        fail "-nodes '[dict get $options -nodes]' has no %d for the stage"
    }
    set nodes [lmap stage [indices $stages] {format [dict get $options -nodes] $stage}]

    set vdd [dict get $options -vdd]
    set read [read $raw $nodes $vdd]
    set analysis [analyse $read $vdd [dict get $options -gate] [dict get $options -laps]]

    foreach name {stages tokens_start tokens laps short spread_first spread_last drift_gd_per_lap
        alternation_gd lap_first_ps lap_last_ps lap_first_gd lap_last_gd} {
        if {[dict exists $analysis $name]} {
            puts "$name = [format %.9g [dict get $analysis $name]]"
        }
    }
    set pair 0
    foreach intervals [dict get $analysis pairs] {
        puts "pair $pair = [join [lmap interval $intervals {format %.9g $interval}]]"
        incr pair
    }

    if {[dict exists $options -svg]} {
        set channel [open [dict get $options -svg] w]
        puts $channel [svg [list [list [get $options -title [file tail $raw]] $analysis]]]
        close $channel
    }

    foreach problem [dict get $analysis problems] {
        puts stderr $problem
    }
    return [expr {[llength [dict get $analysis problems]] > 0}]
}

if {[info script] eq $::argv0} {
    if {[catch {intervals::main $::argv} status]} {
        puts stderr "ring_intervals: $status"
        exit 1
    }
    exit $status
}
