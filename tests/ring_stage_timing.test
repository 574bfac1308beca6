package require tcltest 2.5
namespace import ::tcltest::*

namespace eval stage_timing_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build stage_timing_test]
    variable script [file join $root tools ring_stage_timing.py]
    variable liberty [file join $root tools ring_stage_liberty.tcl]
    variable cases [file join $root tests cases]

    variable stages 17
    variable vdd 1.2
    variable turns {0 8 9 16}

    # the reading's window, ps
    variable after 5000

    # agreement with the simulated ring, ps
    variable agreement 1e-3
}
source [file join $stage_timing_test::root tests support.tcl]

# Y levels with tokens at the given stages, Y0 low
proc stage_timing_test::levels {positions} {
    variable stages
    set levels {0}
    for {set stage 0} {$stage < $stages - 1} {incr stage} {
        set level [lindex $levels end]
        lappend levels [expr {$stage in $positions ? $level : 1 - $level}]
    }
    return $levels
}

# Ideal ring: a stage fires a delay after the later of its F and R events, the
# delay an expression in stage, count (its firings so far), rising and lead
# (F's event less R's, ps).
# Forced flips, {time stage} each, are illegal firings. Each firing is
# {time stage rising delay lead}, delay and lead as seen from F.
proc stage_timing_test::simulate {levels end delay {forced {}}} {
    variable stages
    set delay [list apply [list {stage count rising lead} [list expr $delay]]]
    set changed [lrepeat $stages 0.0]
    set counts [lrepeat $stages 0]
    set firings {}
    set forced [lsort -real -index 0 $forced]
    while {true} {
        set next {}
        for {set stage 0} {$stage < $stages} {incr stage} {
            set before [expr {($stage - 1) % $stages}]
            set after [expr {($stage + 1) % $stages}]
            set level [lindex $levels $stage]
            if {[lindex $levels $before] == $level && [lindex $levels $after] != $level} {
                set f [lindex $changed $before]
                set lead [expr {$f - [lindex $changed $after]}]
                set time [expr {max($f, [lindex $changed $after]) + [{*}$delay $stage [lindex $counts $stage] [expr {1 - $level}] $lead]}]
                if {$next eq "" || $time < [lindex $next 0]} {
                    set next [list $time $stage [expr {1 - $level}] [expr {$time - $f}] $lead]
                }
            }
        }
        if {[llength $forced] && ($next eq "" || [lindex $forced 0 0] <= [lindex $next 0])} {
            lassign [lindex $forced 0] time stage
            set next [list $time $stage [expr {1 - [lindex $levels $stage]}] 0 0]
            set forced [lrange $forced 1 end]
        }
        if {$next eq "" || [lindex $next 0] > $end} {
            return $firings
        }
        lassign $next time stage rising
        lset levels $stage $rising
        lset changed $stage $time
        lset counts $stage [expr {[lindex $counts $stage] + 1}]
        lappend firings $next
    }
}

# Y waveforms: a linear ramp centred on each firing, its width an expression
# in stage and rising, sampled at every ramp corner up to stop. Points are
# {seconds volts...}.
proc stage_timing_test::points {levels firings width stop} {
    variable stages
    variable vdd
    set width [list apply [list {stage rising} [list expr $width]]]
    set ramps [lrepeat $stages {}]
    set times [list 0.0 $stop]
    foreach firing $firings {
        lassign $firing time stage rising
        set half [expr {[{*}$width $stage $rising] / 2.0}]
        lset ramps $stage [linsert [lindex $ramps $stage] end [list [expr {$time - $half}] [expr {$time + $half}]]]
        foreach corner [list [expr {$time - $half}] [expr {$time + $half}]] {
            if {$corner < $stop} {
                lappend times $corner
            }
        }
    }
    set times [lsort -real -unique $times]

    set columns {}
    foreach level $levels list $ramps {
        set column {}
        set next 0
        foreach time $times {
            while {$next < [llength $list] && [lindex $list $next 1] <= $time} {
                set level [expr {1 - $level}]
                incr next
            }
            set share 0.0
            if {$next < [llength $list] && $time > [lindex $list $next 0]} {
                lassign [lindex $list $next] start end
                set share [expr {($time - $start) / ($end - $start)}]
            }
            lappend column [expr {$vdd * abs($level - $share)}]
        }
        lappend columns $column
    }

    set points {}
    set index 0
    foreach time $times {
        lappend points [list [expr {$time * 1e-12}] {*}[lmap column $columns {lindex $column $index}]]
        incr index
    }
    return $points
}

# A case as an ASCII raw file under build/, with the bench's vector names.
# Options: -change {point vector text}, -drop vector.
proc stage_timing_test::raw {case points args} {
    variable folder
    variable stages
    set options [dict merge {-change {} -drop {}} $args]
    set names {time v(y0)}
    for {set stage 1} {$stage < $stages} {incr stage} {
        lappend names v(xring.y$stage)
    }
    set kept [lsearch -all -not -exact $names [dict get $options -drop]]
    lassign [dict get $options -change] change_point change_name change_text

    set lines [list "Title: * ring_stage_timing test case $case" "Plotname: Transient Analysis" "Flags: real" \
        "No. Variables: [llength $kept]" "No. Points: [llength $points]" "Variables:"]
    set index 0
    foreach column $kept {
        set name [lindex $names $column]
        lappend lines "\t$index\t$name\t[expr {$name eq "time" ? "time" : "voltage"}]"
        incr index
    }
    lappend lines "Values:"
    set index 0
    foreach point $points {
        set prefix " $index"
        foreach column $kept {
            set text [format %.15e [lindex $point $column]]
            if {$index eq $change_point && [lindex $names $column] eq $change_name} {
                set text $change_text
            }
            lappend lines $prefix\t$text
            set prefix ""
        }
        lappend lines ""
        incr index
    }

    file mkdir $folder
    set path [file join $folder $case.raw]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Cases: name {token stages, end and stop in ps, delay, ramp width, forced flips}.
# Turn stages carry other ramps, and the turns and stages 1 and 10 other
# delays, which the slews and the slopes must leave out.
namespace eval stage_timing_test {
    variable specs {
        plain {{0 6 12} 20000 20400 {$rising ? 105 : 95} {$rising ? 100 : 75} {}}
        swapped {{0 6 12} 20000 20400 {$rising ? 95 : 105} {$rising ? 75 : 100} {}}
        bunching {{0 6 12} 20000 20400
            {($rising ? 100 + 0.5 * ($lead - 400) / 100 : 95 + 0.25 * ($lead - 400) / 100)
                + ($stage in {0 8 9 16} ? 20 : $stage in {1 10} ? 10 : 0)}
            {$stage in {0 8 9 16} ? 150 : $rising ? 100 : 75} {}}
        evening {{0 5 13} 20000 20400
            {($rising ? 100 - 1.0 * ($lead - 400) / 100 : 95 - 0.5 * ($lead - 400) / 100)
                + ($stage in {0 8 9 16} ? 20 : $stage in {1 10} ? 10 : 0)}
            {$stage in {0 8 9 16} ? 50 : $rising ? 100 : 75} {}}
        single {{0} 20000 20400 {$rising ? 105 : 95} {$rising ? 100 : 75} {}}
        wobble {{0} 20000 20400 {($rising ? 105 : 95) + ($stage == 5 && $count % 4 == 1 ? 0.0011 : 0)}
            {$rising ? 100 : 75} {}}
        steady {{0} 20000 20400 {($rising ? 105 : 95) + ($stage == 5 && $count % 4 == 1 ? 0.0009 : 0)}
            {$rising ? 100 : 75} {}}
        forced {{0 6 12} 20000 20400 {$rising ? 105 : 95} {$rising ? 100 : 75} {{9050 3}}}
    }
    variable built [dict create]
}

# {points firings width} of a case
proc stage_timing_test::table {case} {
    variable specs
    variable built
    if {![dict exists $built $case]} {
        lassign [dict get $specs $case] positions end stop delay width forced
        set levels [levels $positions]
        set firings [simulate $levels $end $delay $forced]
        dict set built $case [list [points $levels $firings $width $stop] $firings $width]
    }
    dict get $built $case
}

proc stage_timing_test::path {case args} {
    raw $case [lindex [table $case] 0] {*}$args
}

# exit status and merged output of a command
proc stage_timing_test::run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "cannot run [lindex $args 0]: $output"
        }
        set status [lindex $code 2]
    }
    list $status $output
}

# the reading's figures, or its error
proc stage_timing_test::reading {path args} {
    variable script
    variable vdd
    lassign [run [support::python] $script $path --vdd $vdd {*}$args] status output
    if {$status} {
        error "ring_stage_timing exited with status $status: $output"
    }
    set figures [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "ring_stage_timing printed '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# The figures worked out from the simulated firings: edges inside the window
# and complete before the file stops, slews from the ramps off the turns.
proc stage_timing_test::expected {case} {
    variable specs
    variable turns
    variable after
    lassign [dict get $specs $case] positions end stop
    lassign [table $case] points firings width
    set width [list apply [list {stage rising} [list expr $width]]]
    set sums [dict create]
    foreach firing $firings {
        lassign $firing time stage rising delay lead
        set ramp [{*}$width $stage $rising]
        if {$time < $after || $time + 0.3 * $ramp > $stop} continue
        if {$lead <= 0} {
            error "case $case has R last at stage $stage at $time ps, where the delay from F is not the one set"
        }
        set sense [expr {$rising ? "rise" : "fall"}]
        dict lappend sums ${sense}_delay $delay
        dict lappend sums lead $lead
        if {$stage ni $turns} {
            dict lappend sums ${sense}_slew [expr {0.6 * $ramp}]
            dict lappend sums off_turns_lead $lead
        }
    }
    set mean {{values} {expr {[tcl::mathop::+ {*}$values] / double([llength $values])}}}
    dict create edges [llength [dict get $sums lead]] \
        rise_slew_ps [apply $mean [dict get $sums rise_slew]] \
        fall_slew_ps [apply $mean [dict get $sums fall_slew]] \
        fall_delay_ps [apply $mean [dict get $sums fall_delay]] \
        rise_delay_ps [apply $mean [dict get $sums rise_delay]] \
        lead_mean_ps [apply $mean [dict get $sums lead]] \
        lead_least_ps [tcl::mathfunc::min {*}[dict get $sums lead]] \
        lead_greatest_ps [tcl::mathfunc::max {*}[dict get $sums lead]] \
        off_turns_lead_least_ps [tcl::mathfunc::min {*}[dict get $sums off_turns_lead]] \
        off_turns_lead_greatest_ps [tcl::mathfunc::max {*}[dict get $sums off_turns_lead]]
}

# figures of the reading that differ from the simulated ones
proc stage_timing_test::differences {case} {
    variable agreement
    set reading [reading [path $case]]
    set differences {}
    dict for {name value} [expected $case] {
        if {![dict exists $reading $name] || abs([dict get $reading $name] - $value) > $agreement} {
            lappend differences $name
        }
    }
    return $differences
}

# whether the greatest and least leads in the window come early or late
proc stage_timing_test::extremes {case} {
    variable after
    set leads {}
    foreach firing [lindex [table $case] 1] {
        lassign $firing time stage rising delay lead
        if {$time >= $after} {
            lappend leads $lead
        }
    }
    set middle [expr {[llength $leads] / 2}]
    set greatest [lsearch -exact $leads [tcl::mathfunc::max {*}$leads]]
    set least [lsearch -exact $leads [tcl::mathfunc::min {*}$leads]]
    lmap place [list $greatest $least] {expr {$place < $middle ? "early" : "late"}}
}

proc stage_timing_test::rounded {figures names} {
    lmap name $names {
        set value [dict get $figures $name]
        expr {abs($value) < 1e-9 ? 0 : [format %.6g $value]}
    }
}

# readings of the ideal ring

test ring_stage_timing-1.1 {plain ring: rise and fall delays, slews and lap as set, no drafting} -body {
    set reading [stage_timing_test::reading [stage_timing_test::path plain]]
    list [stage_timing_test::rounded $reading {rise_delay_ps fall_delay_ps rise_slew_ps fall_slew_ps lap_ps
        rise_slope_ps_per_100ps fall_slope_ps_per_100ps cut}] [stage_timing_test::differences plain]
} -result {{105 95 60 45 1700 0 0 0} {}}

test ring_stage_timing-1.2 {rise and fall swapped: the delays and slews follow the edges} -body {
    set reading [stage_timing_test::reading [stage_timing_test::path swapped]]
    list [stage_timing_test::rounded $reading {rise_delay_ps fall_delay_ps rise_slew_ps fall_slew_ps lap_ps}] \
        [stage_timing_test::differences swapped]
} -result {{95 105 45 60 1700} {}}

test ring_stage_timing-1.3 {drafting: the slopes come out as set, past the turns' and stages 1 and 10's offsets} -body {
    set reading [stage_timing_test::reading [stage_timing_test::path bunching]]
    list [stage_timing_test::rounded $reading {rise_slope_ps_per_100ps fall_slope_ps_per_100ps
        rise_slope_error_ps_per_100ps fall_slope_error_ps_per_100ps rise_slew_ps fall_slew_ps}] \
        [stage_timing_test::differences bunching]
} -result {{0.5 0.25 0 0 60 45} {}}

test ring_stage_timing-1.4 {negative slopes come out as set} -body {
    set reading [stage_timing_test::reading [stage_timing_test::path evening]]
    list [stage_timing_test::rounded $reading {rise_slope_ps_per_100ps fall_slope_ps_per_100ps rise_slew_ps
        fall_slew_ps}] [stage_timing_test::differences evening]
} -result {{-1 -0.5 60 45} {}}

# picks in both orders

test ring_stage_timing-2.1 {bunching ring: the extreme leads come late, and the range holds them} -body {
    list [stage_timing_test::extremes bunching] [stage_timing_test::differences bunching]
} -result {{late late} {}}

test ring_stage_timing-2.2 {evening ring: the extreme leads come early, and the range holds them} -body {
    list [stage_timing_test::extremes evening] [stage_timing_test::differences evening]
} -result {{early early} {}}

test ring_stage_timing-2.3 {slower and faster turn stages both stay out of the slew means} -body {
    lmap case {bunching evening} {
        stage_timing_test::rounded [stage_timing_test::reading [stage_timing_test::path $case]] {rise_slew_ps fall_slew_ps}
    }
} -result {{60 45} {60 45}}

test ring_stage_timing-2.4 {the off-turn leads are a range of their own} -body {
    set reading [stage_timing_test::reading [stage_timing_test::path bunching]]
    expr {[dict get $reading off_turns_lead_least_ps] >= [dict get $reading lead_least_ps]
        && [dict get $reading off_turns_lead_greatest_ps] <= [dict get $reading lead_greatest_ps]}
} -result 1

# window

test ring_stage_timing-3.1 {an edge cut by the run's end is counted as cut, and the figures hold} -body {
    lassign [dict get $stage_timing_test::specs plain] positions end stop delay width
    set firings [lindex [stage_timing_test::table plain] 1]
    set stop [expr {[lindex $firings end 0] + 10}]
    set points [stage_timing_test::points [stage_timing_test::levels $positions] $firings $width $stop]
    set reading [stage_timing_test::reading [stage_timing_test::raw cut $points]]
    list [expr {[dict get $reading cut] >= 1}] \
        [stage_timing_test::rounded $reading {rise_delay_ps fall_delay_ps rise_slew_ps fall_slew_ps lap_ps}]
} -result {1 {105 95 60 45 1700}}

test ring_stage_timing-3.2 {a window that starts before a stage has moved fails} -body {
    stage_timing_test::reading [stage_timing_test::path plain] --after 0
} -returnCodes error -match glob -result {*ring_stage_timing: stage *, Y * ps is its first edge}

test ring_stage_timing-3.3 {a window past the run fails} -body {
    stage_timing_test::reading [stage_timing_test::path plain] --after 1e-6
} -returnCodes error -match glob -result {*ring_stage_timing: no Y edge after 1000000.0 ps}

test ring_stage_timing-3.4 {an edge 1 fs inside the window counts, and 1 fs outside it does not} -body {
    set firing [lsearch -inline -index 0 -real -sorted -bisect [lindex [stage_timing_test::table bunching] 1] 6000]
    set path [stage_timing_test::path bunching]
    set counts [lmap offset {-0.001 0.001} {
        dict get [stage_timing_test::reading $path --after [expr {([lindex $firing 0] + $offset) * 1e-12}]] edges
    }]
    expr {[lindex $counts 0] - [lindex $counts 1]}
} -result 1

# readings that must fail

test ring_stage_timing-4.1 {leads that do not vary give no slope} -body {
    stage_timing_test::reading [stage_timing_test::path single]
} -returnCodes error -match glob -result {*ring_stage_timing: the leads of Y rising edges off the turns do not vary*}

test ring_stage_timing-4.2 {leads that spread by 1.1 fs on some stage give a slope} -body {
    stage_timing_test::rounded [stage_timing_test::reading [stage_timing_test::path wobble]] {rise_delay_ps fall_delay_ps}
} -result {105 95}

test ring_stage_timing-4.3 {leads that spread by 0.9 fs on every stage give no slope} -body {
    stage_timing_test::reading [stage_timing_test::path steady]
} -returnCodes error -match glob -result {*ring_stage_timing: the leads of Y * edges off the turns do not vary*}

test ring_stage_timing-4.4 {a stage that flips out of turn fails} -body {
    stage_timing_test::reading [stage_timing_test::path forced]
} -returnCodes error -match glob -result {*ring_stage_timing: stage *, Y * ps: * edges since its previous edge}

test ring_stage_timing-4.5 {a missing file fails} -body {
    stage_timing_test::reading [file join $stage_timing_test::folder absent.raw]
} -returnCodes error -match glob -result {*ring_stage_timing: cannot read *absent.raw*}

test ring_stage_timing-4.6 {a garbled value fails} -body {
    stage_timing_test::reading [stage_timing_test::path plain -change {9 v(xring.y5) 0.0000000.00000e+00}]
} -returnCodes error -match glob -result {*ring_stage_timing: *point 9, v(xring.y5): '0.0000000.00000e+00' is not a number}

test ring_stage_timing-4.7 {a missing node fails} -body {
    stage_timing_test::reading [stage_timing_test::path plain -drop v(y0)]
} -returnCodes error -match glob -result {*ring_stage_timing: *no vector v(y0)}

test ring_stage_timing-4.8 {a garbled supply fails} -body {
    stage_timing_test::run [support::python] $stage_timing_test::script [stage_timing_test::path plain] --vdd 1.2.0
} -result {1 {ring_stage_timing: --vdd: '1.2.0' is not a number}}

test ring_stage_timing-4.9 {a runt pulse that stops short of 80 % fails} -body {
    set points [lindex [stage_timing_test::table plain] 0]
    for {set index 1} {$index < [llength $points] - 1} {incr index} {
        if {[lindex $points $index 0] > 6e-9
                && [lindex $points $index-1 1] == 0 && [lindex $points $index 1] == 0 && [lindex $points $index+1 1] == 0} {
            break
        }
    }
    stage_timing_test::reading [stage_timing_test::path plain -change [list $index v(y0) 0.7]]
} -returnCodes error -match glob -result {*ring_stage_timing: stage 0, Y rising at * ps has no 20 to 80 % end}

# Liberty column, on the hand-written library: load 0.004 + 0.008 pF, so
# 0.05 of the way from 0.01 to 0.05 pF

test ring_stage_timing-5.1 {the Liberty delays at the ring's slews} -body {
    stage_timing_test::run [info nameofexecutable] $stage_timing_test::liberty \
        [file join $stage_timing_test::cases libread_good.lib] sw_norl 50 10
} -result {0 {load_ff = 12
fall_delay_ps = 92.5
rise_delay_ps = 87
lap_ps = 1525.75}}

test ring_stage_timing-5.2 {slews swapped: F rising takes the rise slew} -body {
    stage_timing_test::run [info nameofexecutable] $stage_timing_test::liberty \
        [file join $stage_timing_test::cases libread_good.lib] sw_norl 10 50
} -result {0 {load_ff = 12
fall_delay_ps = 82
rise_delay_ps = 97.75
lap_ps = 1527.88}}

test ring_stage_timing-5.3 {a slew off the table fails} -body {
    stage_timing_test::run [info nameofexecutable] $stage_timing_test::liberty \
        [file join $stage_timing_test::cases libread_good.lib] sw_norl 300 10
} -match glob -result {1 {ring_stage_liberty: slew 0.3 ns is outside the table's 0.01 to 0.25 ns}}

test ring_stage_timing-5.4 {a missing library fails} -body {
    stage_timing_test::run [info nameofexecutable] $stage_timing_test::liberty \
        [file join $stage_timing_test::cases absent.lib] sw_norl 50 10
} -match glob -result {1 {ring_stage_liberty: cannot read *absent.lib*}}

test ring_stage_timing-5.5 {a garbled slew fails} -body {
    stage_timing_test::run [info nameofexecutable] $stage_timing_test::liberty \
        [file join $stage_timing_test::cases libread_good.lib] sw_norl 5o 10
} -result {1 {ring_stage_liberty: rise slew: '5o' is no number}}

test ring_stage_timing-5.6 {a cell without the arcs fails} -body {
    stage_timing_test::run [info nameofexecutable] $stage_timing_test::liberty \
        [file join $stage_timing_test::cases libread_good.lib] sw_tapcap 50 10
} -match glob -result {1 {ring_stage_liberty: *}}

test ring_stage_timing-5.7 {a fall slew of zero fails} -body {
    stage_timing_test::run [info nameofexecutable] $stage_timing_test::liberty \
        [file join $stage_timing_test::cases libread_good.lib] sw_norl 50 0
} -result {1 {ring_stage_liberty: fall slew '0' is not a positive number of ps}}

cleanupTests
