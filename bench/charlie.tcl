source [file join [file dirname [file normalize [info script]]] delay_bench.tcl]
source [file join [file dirname [file normalize [info script]]] page.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tools charlie_fit.tcl]

namespace eval charlie {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cells {sw_cstage sg13g2_inv_1}

    # Half-separations in stage delays: steps of a half out to 10, and of a
    # tenth within 1, where the knee lies.
    variable reach 10
    variable step 0.5
    variable knee_reach 1
    variable knee_step 0.1

    # quiet time before the first input edge and after the last, s, and the
    # extra tail in stage delays that covers Y's delay from its last input
    variable settle 0.2e-9
    variable tail 0.5e-9
    variable tail_stages 4

    # Each point is its own transient at this print step. At tt a 5 ps step
    # moved the crossings by at most 0.2 ps against 1 ps.
    variable print_step 5p
    variable ramp 20p

    variable page [file join doc reports charlie.rst]
    variable plot [file join doc reports charlie.svg]
}

proc charlie::grid {} {
    variable reach
    variable step
    variable knee_reach
    variable knee_step
    set outer {}
    for {set index [expr {int(round($reach / $step))}]} {$index * $step > $knee_reach + 1e-9} {incr index -1} {
        lappend outer [expr {$index * $step}]
    }
    set knee {}
    set count [expr {int(round($knee_reach / $knee_step))}]
    for {set index -$count} {$index <= $count} {incr index} {
        lappend knee [expr {$index * $knee_step}]
    }
    set grid [concat [lmap s $outer {expr {-$s}}] $knee [lreverse $outer]]
    lmap s $grid {format %g [expr {round($s * 1000) / 1000.0}]}
}

# One deck an output edge, a transient a point. A kit inverter shapes each
# input edge; Y carries the inputs of the next and the previous stage, as in
# the delay bench.
proc charlie::deck {edge stage_ps vdd includes} {
    variable settle
    variable tail
    variable tail_stages
    variable print_step
    variable ramp

    if {![string is double -strict $stage_ps] || $stage_ps <= 0} {
        error "the stage delay '$stage_ps' is not a positive number of ps"
    }
    # Y falls when F rises and R falls, so F's inverter input falls and R's rises.
    switch -- $edge {
        fall {
            set forward [list "{vdd}" 0]
            set reverse [list 0 "{vdd}"]
        }
        rise {
            set forward [list 0 "{vdd}"]
            set reverse [list "{vdd}" 0]
        }
        default {
            error "no output edge '$edge': fall or rise"
        }
    }
    set stage [expr {$stage_ps * 1e-12}]
    set half [format %g [expr {$vdd / 2.0}]]
    set grid [grid]

    set lines [list "* sw_cstage Charlie diagram, Y [dict get {fall falling rise rising} $edge],\
        [llength $grid] points"]
    foreach path $includes {
        lappend lines ".include \"$path\""
    }
    lassign $forward f0 f1
    lassign $reverse r0 r1
    lappend lines "" ".param separation=0 middle=1n ramp=$ramp" \
        "vdd vdd 0 {vdd}" \
        "vforward a 0 pwl(0 $f0 {middle+separation} $f0 {middle+separation+ramp} $f1)" \
        "vreverse b 0 pwl(0 $r0 {middle-separation} $r0 {middle-separation+ramp} $r1)" \
        "xforward f a vdd 0 sg13g2_inv_1" \
        "xreverse r b vdd 0 sg13g2_inv_1" \
        "xnext y 0 ynext vdd 0 sw_cstage" \
        "xprevious 0 y yprevious vdd 0 sw_cstage" \
        "xdut f r y vdd 0 sw_cstage" \
        "" \
        "* Hold states of the loads, as in the delay bench, so that neither switches" \
        "* when Y does: the next stage holds its Y low and the previous one high." \
        ".nodeset v(ynext)=0 v(yprevious)={vdd}" \
        "" ".control"

    # Each transient starts its earlier edge after the settling time and
    # stops a tail after the later one, so the runs near s = 0 are short.
    set index 0
    foreach s $grid {
        set separation [expr {$s * $stage}]
        set middle [expr {$settle + abs($separation)}]
        set stop [expr {$middle + abs($separation) + $tail_stages * $stage + $tail}]
        lappend lines "alterparam separation=[format %.6g $separation]" \
            "alterparam middle=[format %.6g $middle]" \
            "reset" \
            "tran $print_step [format %.6g $stop]" \
            "meas tran tf when v(f)=$half cross=1" \
            "meas tran tr when v(r)=$half cross=1" \
            "meas tran ty when v(y)=$half cross=1" \
            "echo point $index \$&tf \$&tr \$&ty" \
            "destroy all"
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# crossings of each point, ps, from the echo lines: {index {tf tr ty}} in order
proc charlie::crossings {output count} {
    ngspice::check $output
    set found [dict create]
    foreach line [split $output \n] {
        if {![regexp {^\s*point\s} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        lassign $words - index tf tr ty
        if {[llength $words] != 5 || ![string is entier -strict $index]
                || ![diagram::is_number $tf] || ![diagram::is_number $tr] || ![diagram::is_number $ty]} {
            error "unparsed point line: [string trim $line]"
        }
        if {[dict exists $found $index]} {
            error "point $index printed twice"
        }
        dict set found $index [lmap value [list $tf $tr $ty] {expr {[scan $value %g] * 1e12}}]
    }
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $found $index]} {
            error "no point $index in the output"
        }
    }
    if {[dict size $found] != $count} {
        error "[dict size $found] points printed, and the grid has $count"
    }
    return $found
}

# the point table that tools/charlie_fit.tcl and tools/charlie_xcheck.py read
proc charlie::table {corner stage_ps runs} {
    set grid [grid]
    set lines [list "# sw_cstage Charlie diagram at $corner, written by bench/charlie.tcl" \
        "stage_ps [format %.4f $stage_ps]" "points [llength $grid]" \
        "# edge point s_gd tf_ps tr_ps ty_ps"]
    foreach edge $diagram::edges {
        set found [dict get $runs $edge]
        set index 0
        foreach s $grid {
            lappend lines [format "%s %d %s %.4f %.4f %.4f" $edge $index $s {*}[dict get $found $index]]
            incr index
        }
    }
    return [join $lines \n]\n
}

proc charlie::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

# the numpy reading's four slopes: {name value ...}
proc charlie::xcheck_read {output} {
    set slopes [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(slope_(?:pos|neg)_(?:fall|rise)) = (\S+)$} [string trim $line] -> name value]
                || ![diagram::is_number $value]} {
            error "unparsed line from charlie_xcheck: $line"
        }
        if {[dict exists $slopes $name]} {
            error "charlie_xcheck printed $name twice"
        }
        dict set slopes $name [scan $value %g]
    }
    foreach name [slope_names] {
        if {![dict exists $slopes $name]} {
            error "charlie_xcheck printed no $name"
        }
    }
    return $slopes
}

proc charlie::slope_names {} {
    set names {}
    foreach side {pos neg} {
        foreach edge $diagram::edges {
            lappend names slope_${side}_$edge
        }
    }
    return $names
}

proc charlie::xcheck {path} {
    variable root
    set command [list [python] [file join $root tools charlie_xcheck.py] $path]
    if {[catch {exec {*}$command 2>@1} output]} {
        regsub {\nchild process exited abnormally$} $output {} output
        error "charlie_xcheck failed: [string trim $output]"
    }
    return [xcheck_read $output]
}

# largest difference between our slopes and the numpy reading's
proc charlie::xcheck_slope {analysis theirs} {
    set largest 0.0
    foreach name [slope_names] {
        regexp {^slope_(pos|neg)_(fall|rise)$} $name -> side edge
        set ours [dict get $analysis $edge slope_$side]
        set largest [expr {max($largest, abs($ours - [dict get $theirs $name]))}]
    }
    return $largest
}

# Largest difference of the forward delays at s = +10 from the delay bench's
# F to Y delays, which that bench takes with R settled 1.5 ns and 2 ns before.
# delays is {fall PS rise PS}.
proc charlie::forward_check {analysis delays} {
    set largest 0.0
    foreach edge $diagram::edges {
        set difference [expr {abs([dict get $analysis $edge forward] - [dict get $delays $edge])}]
        set largest [expr {max($largest, $difference)}]
    }
    return $largest
}

# figures in print order
proc charlie::figures {analysis xcheck cpu delays} {
    set figures [dict create stage_ps [format %.3f [dict get $analysis stage_ps]]]
    foreach name [slope_names] {
        regexp {^slope_(pos|neg)_(fall|rise)$} $name -> side edge
        dict set figures $name [format %.5f [dict get $analysis $edge slope_$side]]
    }
    foreach edge $diagram::edges {
        dict set figures magnitude_${edge}_ps [format %.3f [dict get $analysis $edge magnitude]]
    }
    foreach edge $diagram::edges {
        dict set figures knee_${edge}_ps [format %.3f [dict get $analysis $edge knee]]
    }
    foreach edge $diagram::edges {
        dict set figures crossing_${edge}_ps [format %.3f [dict get $analysis $edge crossing_s]]
        dict set figures charlie0_${edge}_ps [format %.3f [dict get $analysis $edge charlie0]]
    }
    foreach side {pos neg} {
        foreach edge $diagram::edges {
            dict set figures slope4_${side}_$edge [format %.5f [dict get $analysis $edge local_$side]]
        }
    }
    foreach edge $diagram::edges {
        dict set figures forward_${edge}_ps [format %.3f [dict get $analysis $edge forward]]
        dict set figures reverse_${edge}_ps [format %.3f [dict get $analysis $edge reverse]]
    }
    foreach edge $diagram::edges {
        dict set figures delay_${edge}_ps [format %.3f [dict get $delays $edge]]
    }
    dict set figures forward_check_ps [format %.3f [forward_check $analysis $delays]]
    dict set figures xcheck_slope [format %.5f $xcheck]
    dict set figures points [llength [grid]]
    dict set figures cpu_s [format %.1f $cpu]
    return $figures
}

proc charlie::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc charlie::workers {} {
    expr {min(2, [ngspice::workers])}
}

# One corner: the stage delay from the delay bench, then both sweeps side by
# side. Returns {figures table analysis}.
proc charlie::measure {corner folder vdd header netlists} {
    set includes [concat [list $header] $netlists]

    # stage delay
    set output [delaybench::run $folder "stage delay for the Charlie bench" $includes]
    if {[catch {
        set rise [delaybench::figure rise_ps $output]
        set fall [delaybench::figure fall_ps $output]
    } message]} {
        error "$message, see [file join $folder delay delay.log]"
    }
    set stage_ps [expr {($rise + $fall) / 2.0}]

    # sweeps
    set runs {}
    foreach edge $diagram::edges {
        set run [file join $folder $edge]
        file delete -force $run
        file mkdir $run
        write [file join $run charlie.cir] [deck $edge $stage_ps $vdd $includes]
        lappend runs [list $run charlie.cir]
    }
    set results [ngspice::pool $runs [workers]]
    set found [dict create]
    set cpu 0.0
    foreach edge $diagram::edges {
        set run [file join $folder $edge]
        lassign [dict get $results $run] output seconds
        set cpu [expr {$cpu + $seconds}]
        if {[catch {crossings $output [llength [grid]]} points]} {
            error "$points, see [file join $run charlie.log]"
        }
        dict set found $edge $points
    }

    # diagram
    set path [file join $folder charlie.table]
    write $path [table $corner $stage_ps $found]
    set table [diagram::read $path]
    set analysis [diagram::analyse $table]
    write [file join $folder charlie.svg] \
        [diagram::svg "sw_cstage Charlie diagram at $corner" [list [list $corner $table $analysis]]]

    # cross-check
    set xcheck [xcheck_slope $analysis [xcheck $path]]
    set delays [dict create fall $fall rise $rise]
    return [list [figures $analysis $xcheck $cpu $delays] $table $analysis]
}

proc charlie::report {figures} {
    set text ""
    dict for {name value} $figures {
        append text "$name = $value" \n
    }
    return $text
}

# report page

proc charlie::page_text {corners results command revision} {
    set rows {
        {"Stage delay (ps)" stage_ps}
        {"Slope, s positive, Y falling" slope_pos_fall}
        {"Slope, s positive, Y rising" slope_pos_rise}
        {"Slope, s negative, Y falling" slope_neg_fall}
        {"Slope, s negative, Y rising" slope_neg_rise}
        {"Local slope at s = +4, Y falling" slope4_pos_fall}
        {"Local slope at s = +4, Y rising" slope4_pos_rise}
        {"Local slope at s = -4, Y falling" slope4_neg_fall}
        {"Local slope at s = -4, Y rising" slope4_neg_rise}
        {"Charlie at s = 0, Y falling (ps)" charlie0_fall_ps}
        {"Charlie at s = 0, Y rising (ps)" charlie0_rise_ps}
        {"Charlie magnitude, Y falling (ps)" magnitude_fall_ps}
        {"Charlie magnitude, Y rising (ps)" magnitude_rise_ps}
        {"Charlie above the crossing at its s, Y falling (ps)" knee_fall_ps}
        {"Charlie above the crossing at its s, Y rising (ps)" knee_rise_ps}
        {"Asymptotes cross at s, Y falling (ps)" crossing_fall_ps}
        {"Asymptotes cross at s, Y rising (ps)" crossing_rise_ps}
        {"F to Y at s = +10, Y falling (ps)" forward_fall_ps}
        {"F to Y at s = +10, Y rising (ps)" forward_rise_ps}
        {"R to Y at s = -10, Y falling (ps)" reverse_fall_ps}
        {"R to Y at s = -10, Y rising (ps)" reverse_rise_ps}
        {"Delay bench, F to Y, Y falling (ps)" delay_fall_ps}
        {"Delay bench, F to Y, Y rising (ps)" delay_rise_ps}
        {"F to Y at s = +10 against the delay bench (ps)" forward_check_ps}
        {"Slopes against the numpy reading" xcheck_slope}
        {"Points an edge" points}
        {"CPU (s)" cpu_s}
    }
    set header [list Figure {*}$corners]
    set table {}
    foreach row $rows {
        lassign $row label name
        set line [list $label]
        foreach corner $corners {
            lappend line [dict get $results $corner $name]
        }
        lappend table $line
    }

    set title "Charlie diagram of sw_cstage"
    set lines [list \
        ".. Generated by $command; do not edit." "" \
        $title [string repeat = [string length $title]] "" \
        [page::wrap "Written by $command at commit $revision, on the\
            netlists of sw_cstage and sg13g2_inv_1 from signoff extract. The\
            half-separation s runs from -10 to +10 stage delays, in steps of\
            half a stage delay and of a tenth within one stage delay of zero,\
            each point its own transient; the stage delay is the mean of the\
            delay bench's F to Y rise and fall at the corner. The asymptote\
            slopes are least-squares lines over the points from 4 to 10 stage\
            delays on each side, and each local slope is the line through the\
            three points within half a stage delay of 4. The Charlie magnitude\
            is Charlie at s = 0 less the value where the two asymptotes cross;\
            the knee is Charlie above that value at the crossing's own s."] "" \
        [page::table $header $table] "" \
        ".. image:: charlie.svg" "" ""]
    return [join [lrange $lines 0 end-1] \n]
}

# every corner outside signoff, on the netlists make extracted wrote
proc charlie::local {settings} {
    variable root
    variable cells
    variable page
    variable plot

    # Read the commit first: the page and plot written below would make it
    # read as changed.
    set revision [page::revision]
    set corners [dict get $settings corners]
    set results [dict create]
    set curves {}
    foreach corner $corners {
        set folder [file join $root build charlie $corner]
        file mkdir $folder
        set header [file join $folder header.spice]
        write $header [ngspice::header $corner]\n
        set netlist [file join $folder netlist.spice]
        set text ""
        foreach cell $cells {
            set path [file join $root build extracted $cell.spice]
            if {![file readable $path]} {
                error "cannot read $path: make extracted_rings first"
            }
            set channel [open $path]
            append text [read $channel] \n
            close $channel
        }
        write $netlist $text
        set vdd [dict get [ngspice::corners] $corner supply]
        lassign [measure $corner $folder $vdd $header [list $netlist]] figures table analysis
        puts "at $corner:"
        puts -nonewline [report $figures]
        dict set results $corner $figures
        lappend curves [list $corner $table $analysis]
    }

    if {[dict get $settings report]} {
        set command "tclsh bench/charlie.tcl -report"
        if {$corners ne [dict keys [ngspice::corners]]} {
            append command " -corners \"$corners\""
        }
        write [file join $root $plot] [diagram::svg "sw_cstage Charlie diagram" $curves]\n
        write [file join $root $page] [page_text $corners $results $command $revision]\n
        puts "wrote $page and $plot"
    }
}

proc charlie::main {arguments} {
    if {[llength $arguments]} {
        local [ngspice::report_arguments bench/charlie.tcl $arguments]
        return
    }
    set settings [ngspice::signoff_settings "-report or -corners"]
    set folder [file normalize [dict get $settings SIGNOFF_DIR]]
    lassign [measure [dict get $settings SIGNOFF_CORNER] $folder [dict get $settings SIGNOFF_VDD] \
        [dict get $settings SIGNOFF_HEADER] [list [dict get $settings SIGNOFF_NETLIST]]] figures
    puts -nonewline [report $figures]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {charlie::main $::argv} message]} {
        puts stderr "charlie: $message"
        exit 1
    }
    exit 0
}
