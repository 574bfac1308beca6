source [file join [file dirname [file normalize [info script]]] delay_bench.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tools ring_intervals.tcl]

namespace eval ring {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable stages 17
    variable tokens 3
    variable ports {Y0 VDD VSS}

    # run guard, gate delays a stage
    variable stage_gates 20

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# evenly spread token places
proc ring::places {stages count} {
    if {![string is integer -strict $count] || $count < 1 || $count >= $stages} {
        error "a ring of $stages stages cannot start with $count tokens"
    }
    if {($stages - $count) % 2} {
        error "a ring of $stages inverting stages holds an even number of bubbles, so not $count tokens"
    }
    set places {}
    for {set i 0} {$i < $count} {incr i} {
        lappend places [expr {($i * $stages + $count - 1) / $count}]
    }
    return $places
}

# stages holding a token
proc ring::holding {levels} {
    set stages [llength $levels]
    set places {}
    for {set i 0} {$i < $stages} {incr i} {
        if {[lindex $levels $i] == [lindex $levels [expr {($i + 1) % $stages}]]} {
            lappend places $i
        }
    }
    return $places
}

# Y levels, Y0 low
proc ring::levels {stages places} {
    set wanted [lsort -integer -unique $places]
    if {[llength $wanted] != [llength $places]} {
        error "token places $places repeat a stage"
    }
    foreach place $wanted {
        if {$place < 0 || $place >= $stages} {
            error "token place $place is outside stages 0 to [expr {$stages - 1}]"
        }
    }
    set levels {0}
    for {set i 0} {$i < $stages - 1} {incr i} {
        set level [lindex $levels end]
        lappend levels [expr {$i in $wanted ? $level : 1 - $level}]
    }
    set held [holding $levels]
    if {$held ne $wanted} {
        error "a ring of $stages stages cannot hold tokens at $places alone: closing it puts tokens at $held"
    }
    return $levels
}

# Name the nodes here only. Stage 0's Y is the ring's port, so it takes the
# net name of the instance line; the extracted ring is flat, with inner nets
# named like x5_yb.
proc ring::node {stage net} {
    if {$net eq "y"} {
        return [expr {$stage == 0 ? "v(y0)" : "v(xring.y$stage)"}]
    }
    return "v(xring.x${stage}_$net)"
}

proc ring::y_nodes {stages} {
    set nodes {}
    for {set i 0} {$i < $stages} {incr i} {
        lappend nodes [node $i y]
    }
    return $nodes
}

proc ring::read_text {paths} {
    set text ""
    foreach path $paths {
        if {![file readable $path]} {
            error "cannot read the netlist $path"
        }
        set channel [open $path]
        append text [read $channel] \n
        close $channel
    }
    return $text
}

# subcircuit ports and lines
proc ring::subckt {text cell} {
    set joined [regsub -all {\n\+} $text " "]
    set inside 0
    set lines {}
    foreach line [split $joined \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$keyword eq ".ends"} {
            return [list $ports $lines]
        }
        lappend lines $line
    }
    if {$inside} {
        error "the subcircuit $cell has no .ends"
    }
    error "the netlist defines no subcircuit $cell"
}

proc ring::check_ports {text cell} {
    variable ports
    set found [lindex [subckt $text $cell] 0]
    if {[string toupper $found] ne [string toupper $ports]} {
        error "$cell has ports '$found', and the bench connects '$ports'"
    }
}

# named yb for the tokens
proc ring::check_nets {text cell} {
    foreach line [lindex [subckt $text $cell] 1] {
        if {[regexp -nocase {(^|\s)x0_yb(\s|$)} $line]} {
            return
        }
    }
    error "$cell has no net x0_yb to place a token on"
}

# ring transient deck
proc ring::deck {cell laps gate_ps vdd includes} {
    variable stages
    variable tokens
    variable stage_gates

    if {![string is integer -strict $laps] || $laps < 1} {
        error "laps must be a whole number of at least 1, not '$laps'"
    }
    set places [places $stages $tokens]
    set levels [levels $stages $places]
    set half [format %g [expr {$vdd / 2.0}]]
    set guard [format %.6g [expr {($laps + 2) * $stages * $stage_gates * $gate_ps * 1e-12}]]
    set edges [expr {$tokens * ($laps + 1)}]
    set nodes [y_nodes $stages]

    set lines [list "* $cell, $laps laps from $tokens tokens at stages [join $places {, }]"]
    foreach path $includes {
        lappend lines ".include \"$path\""
    }
    lappend lines "" "vdd VDD 0 {vdd}" "vss VSS 0 0" "xring Y0 VDD VSS $cell" ""

    # token initial conditions
    foreach level $levels i [intervals::indices $stages] {
        set y [expr {$level ? $vdd : 0}]
        set yb [expr {$level ? 0 : $vdd}]
        lappend lines ".ic [node $i y]=$y [node $i yb]=$yb"
    }
    lappend lines "" ".save [join $nodes]" ""

    # Stop by counting stage 0's crossings, not by time. Each stop is set again
    # in the other sense, because a condition that still holds would stop
    # ngspice again at once.
    set up [expr {[lindex $levels 0] ? "<" : ">"}]
    set down [expr {$up eq ">" ? "<" : ">"}]
    set y0 [lindex $nodes 0]
    lappend lines ".control" "set filetype=ascii" \
        "stop when $y0 $up $half" \
        "tran 10p $guard" \
        "let edges = 1" \
        "while edges < $edges" \
        "  if time\[length(time) - 1\] >= $guard" \
        "    break" \
        "  end" \
        "  delete all" \
        "  if edges % 2" \
        "    stop when $y0 $down $half" \
        "  else" \
        "    stop when $y0 $up $half" \
        "  end" \
        "  resume" \
        "  let edges = edges + 1" \
        "end" \
        "write ring.raw [join $nodes]" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# numpy reading's output
proc ring::xcheck_read {output} {
    variable number
    set passages ""
    set pairs {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^passages = (\d+)$} $line -> count] && $passages eq ""} {
            set passages $count
            continue
        }
        if {[regexp {^pair (\d+) = (\S+) (\S+) (\S+)$} $line -> index first second third]
                && $index == [llength $pairs]
                && [regexp $number $first] && [regexp $number $second] && [regexp $number $third]} {
            lappend pairs [list [scan $first %g] [scan $second %g] [scan $third %g]]
            continue
        }
        error "unparsed line from ring_xcheck: $line"
    }
    if {$passages eq ""} {
        error "ring_xcheck printed no passages"
    }
    return [list $passages $pairs]
}

# largest interval difference, ps
proc ring::xcheck_ps {ours theirs} {
    if {[llength $ours] != [llength $theirs]} {
        error "the extractor found [llength $ours] lap pairs and ring_xcheck [llength $theirs]"
    }
    if {[llength $ours] == 0} {
        error "no lap pair to compare"
    }
    set largest 0.0
    foreach mine $ours other $theirs pair [intervals::indices [llength $ours]] {
        if {[llength $mine] != [llength $other]} {
            error "pair $pair has [llength $mine] intervals in the extractor and [llength $other] in ring_xcheck"
        }
        foreach interval $mine reading $other {
            set largest [expr {max($largest, abs($interval - $reading))}]
        }
    }
    return $largest
}

proc ring::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

proc ring::xcheck {raw vdd node} {
    variable root
    variable tokens
    set script [file join $root tools ring_xcheck.py]
    set command [list [python] $script $raw --vdd $vdd --tokens $tokens --node $node]
    if {[catch {exec {*}$command 2>@1} output options]} {
        regsub {\nchild process exited abnormally$} $output {} output
        error "ring_xcheck failed: [string trim $output]"
    }
    return [xcheck_read $output]
}

# extractor against numpy reading
proc ring::cross_check {analysis raw vdd} {
    variable stages
    variable tokens
    set problems [dict get $analysis problems]
    set pairs {}
    if {[dict exists $analysis pairs]} {
        set pairs [dict get $analysis pairs]
    }
    if {[dict get $analysis tokens] != $tokens || [llength [dict get $analysis anomalies]]} {
        # Skip the cross-check when the ring lost or gained tokens: the numpy
        # reading assumes that they cycle at stage 0. The tokens row then fails
        # on its value, not the whole bench.
        lappend problems "no cross-check: the ring did not keep its $tokens tokens"
        return [list "" $problems 0]
    }
    if {[llength $pairs] == 0} {
        lappend problems "no cross-check: no lap pair was completed"
        return [list "" $problems 0]
    }
    if {[catch {
        lassign [xcheck $raw $vdd [lindex [y_nodes $stages] 0]] passages theirs
        xcheck_ps $pairs $theirs
    } result]} {
        lappend problems "cross-check failed: $result"
        return [list "" $problems 1]
    }
    return [list $result $problems 0]
}

proc ring::mean {values} {
    expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}
}

# figures in print order
proc ring::figures {analysis read gate_ps cpu xcheck_ps} {
    set figures [dict create tokens [dict get $analysis tokens]]
    if {[dict exists $analysis laps]} {
        dict set figures laps [dict get $analysis laps]
    }
    # Print fixed decimals: the two readings agree to rounding, and signoff
    # takes a figure like 4e-06 ps for one that lost its unit's prefix.
    if {$xcheck_ps ne ""} {
        dict set figures xcheck_ps [format %.4f $xcheck_ps]
    }
    foreach name {spread_first spread_last drift_gd_per_lap alternation_gd} {
        if {[dict exists $analysis $name]} {
            dict set figures $name [format %.6g [dict get $analysis $name]]
        }
    }
    dict set figures gate_ps [format %.6g $gate_ps]
    foreach end {first last} {
        if {[dict exists $analysis lap_${end}_ps]} {
            dict set figures lap_${end}_ns [format %.6g [expr {[dict get $analysis lap_${end}_ps] / 1000.0}]]
        }
    }
    foreach end {first last} {
        if {[dict exists $analysis lap_${end}_gd]} {
            dict set figures lap_${end}_gd [format %.6g [dict get $analysis lap_${end}_gd]]
        }
    }
    set pairs {}
    if {[dict exists $analysis pairs_gd]} {
        set pairs [dict get $analysis pairs_gd]
    }
    if {[llength $pairs]} {
        foreach end {first last} pair [list [lindex $pairs 0] [lindex $pairs end]] {
            foreach interval $pair j [intervals::indices [llength $pair]] {
                dict set figures interval${j}_${end}_gd [format %.6g $interval]
            }
        }
    }
    set simulated_ns [expr {[dict get $read end_time] * 1e9}]
    dict set figures simulated_ns [format %.6g $simulated_ns]
    set edges 0
    foreach crossing [dict get $read crossings] {
        if {[lindex $crossing 1] == 0} {
            incr edges
        }
    }
    dict set figures edges $edges
    dict set figures cpu_s [format %.1f $cpu]
    set laps {}
    if {[dict exists $analysis single]} {
        set laps [dict get $analysis single]
    }
    if {[llength $laps] && $simulated_ns > 0} {
        set lap_ns [expr {[mean [lmap lap $laps {tcl::mathop::+ 0.0 {*}$lap}]] / 1000.0}]
        dict set figures cpu_per_lap_s [format %.3g [expr {$cpu / $simulated_ns * $lap_ns}]]
    }
    return $figures
}

# Print problems without '=', because signoff reads every "name = number"
# line as a figure.
proc ring::report {problems figures} {
    set text ""
    foreach problem $problems {
        append text [string map {= :} $problem] \n
    }
    dict for {name value} $figures {
        append text "$name = $value" \n
    }
    return $text
}

proc ring::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# one bench run
proc ring::measure {cell laps corner folder vdd header netlists} {
    variable stages

    set text [read_text $netlists]
    check_ports $text $cell
    check_nets $text $cell
    set includes [concat [list $header] $netlists]

    # nominal gate delay
    set output [delaybench::run $folder "nominal gate delay for the ring bench" $includes]
    if {[catch {delaybench::figure gate_ps $output} gate_ps]} {
        error "$gate_ps, see [file join $folder delay delay.log]"
    }

    # ring run
    set run [file join $folder ring]
    file delete -force $run
    file mkdir $run
    write [file join $run ring.cir] [deck $cell $laps $gate_ps $vdd $includes]
    lassign [dict get [ngspice::pool [list [list $run ring.cir]] 1] $run] output cpu
    if {[catch {ngspice::check $output} message]} {
        error "$message, see [file join $run ring.log]"
    }

    # interval analysis
    set raw [file join $run ring.raw]
    set read [intervals::read $raw [y_nodes $stages] $vdd]
    set analysis [intervals::analyse $read $vdd $gate_ps $laps]
    write [file join $run analysis.dict] $analysis\n
    write [file join $run ring.svg] [intervals::svg [list [list "$cell at $corner" $analysis]]]

    # numpy cross-check
    lassign [cross_check $analysis $raw $vdd] xcheck_ps problems failed
    return [list $problems [figures $analysis $read $gate_ps $cpu $xcheck_ps] $failed]
}

proc ring::main {arguments} {
    variable root
    set usage "usage: tclsh bench/ring.tcl CELL LAPS \[-corner CORNER -folder DIR\]"
    if {[llength $arguments] < 2 || [llength $arguments] % 2} {
        error $usage
    }
    set options [lassign $arguments cell laps]
    foreach {option value} $options {
        if {$option ni {-corner -folder}} {
            error $usage
        }
        set settings($option) $value
    }

    if {[array size settings]} {
        # outside signoff
        if {![info exists settings(-corner)] || ![info exists settings(-folder)]} {
            error $usage
        }
        set corner $settings(-corner)
        set folder [file normalize $settings(-folder)]
        set corners [ngspice::corners]
        if {![dict exists $corners $corner]} {
            error "no corner $corner in the specification"
        }
        set vdd [dict get $corners $corner supply]
        file mkdir $folder
        set header [file join $folder header.spice]
        write $header [ngspice::header $corner]\n
        # Copy the netlists once, so that both runs simulate the same ones even
        # when the cells are extracted again meanwhile.
        set netlist [file join $folder netlist.spice]
        write $netlist [read_text [lmap name [list $cell sg13g2_inv_1 sw_cstage] {
            file join $root build extracted $name.spice
        }]]
        set netlists [list $netlist]
    } else {
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
            if {![info exists ::env($name)]} {
                error "$name is not set: run under signoff, or give -corner and -folder"
            }
        }
        set corner $::env(SIGNOFF_CORNER)
        set folder [file normalize $::env(SIGNOFF_DIR)]
        set vdd $::env(SIGNOFF_VDD)
        set header $::env(SIGNOFF_HEADER)
        set netlists [list $::env(SIGNOFF_NETLIST)]
    }

    lassign [measure $cell $laps $corner $folder $vdd $header $netlists] problems figures failed
    puts -nonewline [report $problems $figures]
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ring::main $::argv} failed]} {
        puts stderr "ring: $failed"
        exit 1
    }
    exit $failed
}
