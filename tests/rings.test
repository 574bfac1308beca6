package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ring_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build ring_test]
    variable tool [file join $root tools ring_intervals.tcl]
    variable script [file join $root tools ring_xcheck.py]

    variable stages 17
    variable vdd 1.2
    variable gate_ps 50

    # agreement of the numpy reading with the extractor on a synthetic file
    variable agreement_ps 0.001

    variable nodes {}
    for {set stage 0} {$stage < $stages} {incr stage} {
        lappend nodes v(xring.y$stage)
    }
}
source [file join $ring_test::root tools ring_intervals.tcl]
source [file join $ring_test::root tests support.tcl]

# Y levels with tokens at the given stages, Y0 low
proc ring_test::load {positions} {
    variable stages
    set levels {0}
    for {set stage 0} {$stage < $stages - 1} {incr stage} {
        set level [lindex $levels end]
        lappend levels [expr {$stage in $positions ? $level : 1 - $level}]
    }
    return $levels
}

# Ideal ring: a stage fires at the later of its F and R events plus a delay,
# an expression in stage, count (its firings so far) and rising. Forced flips,
# {time stage} each, are the illegal firings. Firing times by stage, in ps.
proc ring_test::simulate {levels end delay {forced {}}} {
    variable stages
    set delay [list apply [list {stage count rising} [list expr $delay]]]
    set changed [lrepeat $stages 0]
    set counts [lrepeat $stages 0]
    set firings [lrepeat $stages {}]
    set forced [lsort -real -index 0 $forced]
    while {true} {
        set next {}
        for {set stage 0} {$stage < $stages} {incr stage} {
            set before [expr {($stage - 1) % $stages}]
            set after [expr {($stage + 1) % $stages}]
            set level [lindex $levels $stage]
            if {[lindex $levels $before] == $level && [lindex $levels $after] != $level} {
                set time [expr {max([lindex $changed $before], [lindex $changed $after])
                    + [{*}$delay $stage [lindex $counts $stage] [expr {1 - $level}]]}]
                if {$next eq "" || $time < [lindex $next 0]} {
                    set next [list $time $stage]
                }
            }
        }
        if {[llength $forced] && ($next eq "" || [lindex $forced 0 0] <= [lindex $next 0])} {
            set next [lindex $forced 0]
            set forced [lrange $forced 1 end]
        }
        if {$next eq "" || [lindex $next 0] > $end} {
            return $firings
        }
        lassign $next time stage
        lset levels $stage [expr {1 - [lindex $levels $stage]}]
        lset changed $stage $time
        lset counts $stage [expr {[lindex $counts $stage] + 1}]
        lset firings $stage [linsert [lindex $firings $stage] end $time]
    }
}

# Y waveforms with 20 ps edges centred on the firings, sampled at every ramp corner
proc ring_test::points {levels firings} {
    variable vdd
    set times {0}
    foreach list $firings {
        foreach time $list {
            lappend times [expr {$time - 10}] [expr {$time + 10}]
        }
    }
    set times [lsort -real -unique $times]

    set columns {}
    foreach level $levels list $firings {
        set column {}
        set next 0
        foreach time $times {
            while {$next < [llength $list] && [lindex $list $next] + 10 <= $time} {
                set level [expr {1 - $level}]
                incr next
            }
            set share 0.0
            if {$next < [llength $list] && $time > [lindex $list $next] - 10} {
                set share [expr {($time - [lindex $list $next] + 10) / 20.0}]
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

# A case as an ASCII raw file under build/. Options: -change {point vector text},
# -drop vector, -flags text, -cut lines (taken off the end).
proc ring_test::raw {case points args} {
    variable folder
    variable nodes
    set options [dict merge {-change {} -drop {} -flags real -cut 0} $args]
    set names [list time {*}$nodes]
    set kept [lsearch -all -not -exact $names [dict get $options -drop]]
    lassign [dict get $options -change] change_point change_name change_text

    set lines [list "Title: * rings test case $case" "Plotname: Transient Analysis" \
        "Flags: [dict get $options -flags]" "No. Variables: [llength $kept]" "No. Points: [llength $points]" \
        "Variables:"]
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
    set lines [lrange $lines 0 end-[dict get $options -cut]]

    file mkdir $folder
    set path [file join $folder $case.raw]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# one regsub on a written file
proc ring_test::edit {path pattern replacement} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regsub $pattern $text $replacement text]} {
        error "no '$pattern' in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Cases share their simulations: name {token stages, end in ps, delay, forced flips}.
# Token 1 passes stage 0 on every third firing there, from the second on. In
# the lost case stage 10's seventh firing waits 2 ns: token 1 sits at stage 9,
# token 2 comes up behind it at stage 8, and the flip of stage 9 destroys both;
# token 0 then waits out the same firing.
namespace eval ring_test {
    variable cases {
        hand {{0 6 12} 18000 100 {}}
        largest_first {{0 5 13} 18000 100 {}}
        largest_last {{0 5 9} 18000 100 {}}
        slower {{0 6 12} 24000 {$stage == 0 && $count % 3 == 1 ? 104 : 100} {}}
        faster {{0 5 13} 24000 {$stage == 0 && $count % 3 == 1 ? 96 : 100} {}}
        edges {{0 6 12} 18000 {$rising ? 105 : 95} {}}
        short {{0 6 12} 7000 100 {}}
        lost {{0 6 12} 12000 {$stage == 10 && $count == 6 ? 2000 : 100} {{4500 9}}}
        created {{0 6 12} 6000 100 {{50 3}}}
        backward {{0 6 12} 6000 100 {{50 12}}}
    }
    variable built [dict create]
}

# point table of a case
proc ring_test::table {case} {
    variable cases
    variable built
    if {![dict exists $built $case]} {
        lassign [dict get $cases $case] positions end delay forced
        set levels [load $positions]
        dict set built $case [points $levels [simulate $levels $end $delay $forced]]
    }
    dict get $built $case
}

proc ring_test::analysis {case laps args} {
    variable nodes
    variable vdd
    variable gate_ps
    set path [raw $case [table $case] {*}$args]
    intervals::analyse [intervals::read $path $nodes $vdd] $vdd $gate_ps $laps
}

# numbers to six digits, inside lists too
proc ring_test::rounded {value} {
    if {[string is double -strict $value]} {
        return [expr {abs($value) < 1e-9 ? 0 : [format %.6g $value]}]
    }
    if {[llength $value] > 1 || ([llength $value] == 1 && [lindex $value 0] ne $value)} {
        return [lmap item $value {rounded $item}]
    }
    return $value
}

# figures by name, absent ones named so
proc ring_test::figures {analysis names} {
    set result {}
    foreach name $names {
        if {[dict exists $analysis $name]} {
            lappend result $name [rounded [dict get $analysis $name]]
        } else {
            lappend result $name absent
        }
    }
    return $result
}

proc ring_test::pairs {analysis {key pairs}} {
    lmap intervals [dict get $analysis $key] {rounded $intervals}
}

# exit status and merged output of a command
proc ring_test::run {args} {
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

proc ring_test::command {path args} {
    variable tool
    variable vdd
    variable gate_ps
    run [info nameofexecutable] $tool $path -vdd $vdd -gate $gate_ps {*}$args
}

# numpy reading: passages and pairs, or the error
proc ring_test::xcheck {path args} {
    variable script
    variable vdd
    lassign [run [support::python] $script $path --vdd $vdd --tokens 3 {*}$args] status output
    if {$status} {
        error "ring_xcheck exited with status $status: $output"
    }
    set passages {}
    set pairs {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^passages = (\d+)$} $line -> passages]} {
            continue
        }
        if {![regexp {^pair (\d+) = (\S+) (\S+) (\S+)$} $line -> pair one two three] || $pair != [llength $pairs]} {
            error "ring_xcheck printed '$line'"
        }
        lappend pairs [list $one $two $three]
    }
    if {$passages eq ""} {
        error "ring_xcheck printed no passages"
    }
    list $passages $pairs
}

# largest difference of two pair lists, ps
proc ring_test::difference {ours theirs} {
    if {[llength $ours] != [llength $theirs]} {
        error "[llength $ours] pairs against [llength $theirs]"
    }
    set largest 0.0
    foreach one $ours two $theirs {
        foreach a $one b $two {
            set largest [expr {max($largest, abs($a - $b))}]
        }
    }
    return $largest
}

# intervals by hand: 100 ps a stage, tokens at 0, 6 and 12

test rings-1.1 {constant stage delay gives the hand-computed figures} -body {
    ring_test::figures [ring_test::analysis hand 10] {stages tokens_start tokens laps short spread_first spread_last
        drift_gd_per_lap drift_interval_gd_per_lap alternation_gd lap_first_ps lap_last_ps lap_first_gd lap_last_gd
        anomalies problems}
} -result {stages 17 tokens_start 3 tokens 3 laps 10 short 0 spread_first 0.176471 spread_last 0.176471 drift_gd_per_lap 0 drift_interval_gd_per_lap {0 0 0} alternation_gd 0 lap_first_ps 1700 lap_last_ps 1700 lap_first_gd 34 lap_last_gd 34 anomalies {} problems {}}

test rings-1.2 {tokens are named by their first arrival at stage 0} -body {
    lmap passage [lrange [dict get [ring_test::analysis hand 10] passages] 0 3] {
        list [format %.6g [lindex $passage 0]] [lindex $passage 1]
    }
} -result {{500 0} {1100 1} {1700 2} {2200 0}}

test rings-1.3 {every lap pair holds 600, 600 and 500 ps} -body {
    set analysis [ring_test::analysis hand 10]
    list [lsort -unique [ring_test::pairs $analysis]] [llength [dict get $analysis pairs]] \
        [lsort -unique [ring_test::pairs $analysis pairs_gd]]
} -result {{{600 600 500}} 5 {{12 12 10}}}

test rings-1.4 {crossings land on the firing times} -body {
    set read [intervals::read [ring_test::raw hand [ring_test::table hand]] $ring_test::nodes 1.2]
    list [lmap voltage [dict get $read start] {format %g $voltage}] [lmap crossing [lrange [dict get $read crossings] 0 3] {
        lassign $crossing time stage rising
        list [format %.6g [expr {$time * 1e12}]] $stage $rising
    }]
} -result {{0 0 1.2 0 1.2 0 1.2 1.2 0 1.2 0 1.2 0 0 1.2 0 1.2} {{100 1 1} {100 7 0} {100 13 1} {200 2 0}}}

test rings-1.5 {the command prints the figures and the pairs} -body {
    lassign [ring_test::command [ring_test::raw hand [ring_test::table hand]] -laps 10] status output
    list $status [lsearch -all -inline -regexp [split $output \n] {^(laps|spread_first|lap_first_ps|pair [04]) = }]
} -result {0 {{laps = 10} {spread_first = 0.176470588} {lap_first_ps = 1700} {pair 0 = 600 600 500} {pair 4 = 600 600 500}}}

# the spread, with the largest interval first and then last

test rings-2.1 {largest interval first and smallest last} -body {
    set analysis [ring_test::analysis largest_first 10]
    list [lindex [ring_test::pairs $analysis] 0] {*}[ring_test::figures $analysis {spread_first spread_last}]
} -result {{800 500 400} spread_first 0.705882 spread_last 0.705882}

test rings-2.2 {largest interval last and smallest first} -body {
    set analysis [ring_test::analysis largest_last 10]
    list [lindex [ring_test::pairs $analysis] 0] {*}[ring_test::figures $analysis {spread_first spread_last}]
} -result {{400 500 800} spread_first 0.705882 spread_last 0.705882}

# drift and alternation

test rings-3.1 {token 1 4 ps slower at stage 0: interval 0 grows 4 ps a lap} -body {
    set analysis [ring_test::analysis slower 10]
    list [lindex [ring_test::pairs $analysis] 0] [lindex [ring_test::pairs $analysis] end] \
        {*}[ring_test::figures $analysis {drift_gd_per_lap drift_interval_gd_per_lap spread_first spread_last
            alternation_gd}]
} -result {{606 594 500} {646 554 500} drift_gd_per_lap 0.08 drift_interval_gd_per_lap {0.08 -0.08 0} spread_first 0.187059 spread_last 0.257647 alternation_gd 0.0533333}

test rings-3.2 {token 1 4 ps faster at stage 0: the spread shrinks} -body {
    set analysis [ring_test::analysis faster 10]
    list [lindex [ring_test::pairs $analysis] 0] [lindex [ring_test::pairs $analysis] end] \
        {*}[ring_test::figures $analysis {drift_gd_per_lap drift_interval_gd_per_lap spread_first spread_last}]
} -result {{794 506 400} {754 546 400} drift_gd_per_lap -0.08 drift_interval_gd_per_lap {-0.08 0.08 0} spread_first 0.695294 spread_last 0.624706}

test rings-3.3 {rise 10 ps slower than fall: intervals swing 10 ps a lap} -body {
    set analysis [ring_test::analysis edges 10]
    list [lsort -unique [ring_test::pairs $analysis]] \
        {*}[ring_test::figures $analysis {alternation_gd drift_gd_per_lap drift_interval_gd_per_lap}]
} -result {{{595 605 500}} alternation_gd 0.2 drift_gd_per_lap 0 drift_interval_gd_per_lap {0 0 0}}

# raw files that must fail

test rings-4.1 {a missing node fails} -body {
    ring_test::analysis hand 10 -drop v(xring.y7)
} -returnCodes error -match glob -result {*hand.raw: no vector v(xring.y7)}

test rings-4.2 {a garbled value fails} -body {
    ring_test::analysis hand 10 -change {9 v(xring.y3) 0.0000000.00000e+00}
} -returnCodes error -match glob -result {*hand.raw, point 9, v(xring.y3): '0.0000000.00000e+00' is not a number}

test rings-4.3 {a NaN fails} -body {
    ring_test::analysis hand 10 -change {9 v(xring.y3) nan}
} -returnCodes error -match glob -result {*hand.raw, point 9, v(xring.y3): 'nan' is not a number}

test rings-4.4 {a value beyond the double range fails} -body {
    ring_test::analysis hand 10 -change {9 v(xring.y3) 1.0e+400}
} -returnCodes error -match glob -result {*hand.raw, point 9, v(xring.y3): '1.0e+400' is not a finite number}

test rings-4.5 {a truncated Values section fails} -body {
    ring_test::analysis hand 10 -cut 7
} -returnCodes error -match glob -result {*hand.raw: truncated, point * has 13 of 19 fields}

test rings-4.6 {a binary raw file fails} -body {
    set path [file join $ring_test::folder binary.raw]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel "Title: * binary\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
    puts -nonewline $channel "No. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(xring.y0)\tvoltage\nBinary:\n"
    puts -nonewline $channel [binary format d4 {0 0 1e-9 1.2}]
    close $channel
    intervals::read $path {v(xring.y0)} 1.2
} -returnCodes error -match glob -result {*binary.raw is a binary raw file*}

test rings-4.7 {a complex raw file fails} -body {
    ring_test::analysis hand 10 -flags complex
} -returnCodes error -match glob -result {*hand.raw: flags 'complex', only real*}

test rings-4.8 {time that goes back fails} -body {
    ring_test::analysis hand 10 -change {12 time 1.0e-12}
} -returnCodes error -match glob -result {*hand.raw: time does not increase at point 12 *}

test rings-4.9 {a single point fails} -body {
    set path [ring_test::raw single [lrange [ring_test::table hand] 0 0]]
    intervals::read $path $ring_test::nodes 1.2
} -returnCodes error -match glob -result {*single.raw: 1 point, at least two are needed}

test rings-4.10 {a missing file fails} -body {
    intervals::read [file join $ring_test::folder absent.raw] $ring_test::nodes 1.2
} -returnCodes error -match glob -result {cannot read *absent.raw*}

test rings-4.11 {a point numbered out of order fails} -body {
    set path [ring_test::edit [ring_test::raw hand [ring_test::table hand]] "\n 12\t" "\n 13\t"]
    intervals::read $path $ring_test::nodes 1.2
} -returnCodes error -match glob -result {*hand.raw: point 12 is numbered '13'}

test rings-4.12 {more points than the header gives fails} -body {
    set path [ring_test::edit [ring_test::raw hand [ring_test::table hand]] {No. Points: \d+} {No. Points: 100}]
    intervals::read $path $ring_test::nodes 1.2
} -returnCodes error -match glob -result {*hand.raw: more points than the 100 in the header}

# start voltages at the 0.1 and 0.9 VDD limits; stage 3 starts low, stage 4 high

test rings-4.13 {a low start just past 0.1 VDD fails} -body {
    ring_test::analysis hand 10 -change {0 v(xring.y3) 0.121}
} -returnCodes error -result {stage 3 starts undecided at 0.121 V}

test rings-4.14 {a low start just inside 0.1 VDD is read} -body {
    dict get [ring_test::analysis hand 10 -change {0 v(xring.y3) 0.119}] tokens_start
} -result 3

test rings-4.15 {a high start just past 0.9 VDD fails} -body {
    ring_test::analysis hand 10 -change {0 v(xring.y4) 1.079}
} -returnCodes error -result {stage 4 starts undecided at 1.079 V}

test rings-4.16 {a high start just inside 0.9 VDD is read} -body {
    dict get [ring_test::analysis hand 10 -change {0 v(xring.y4) 1.081}] tokens_start
} -result 3

# anomalies

test rings-5.1 {two neighbouring tokens destroyed: one token left} -body {
    set analysis [ring_test::analysis lost 2]
    ring_test::figures $analysis {tokens_start tokens anomalies laps laps_by_token short}
} -result {tokens_start 3 tokens 1 anomalies {{4500 9 lost}} laps 2 laps_by_token {5 2 2} short 0}

test rings-5.2 {the loss is reported and stage 0 intervals end at the broken cycle} -body {
    set analysis [ring_test::analysis lost 2]
    list [dict get $analysis problems] [ring_test::pairs $analysis]
} -result {{{token lost at stage 9 at 4500.0 ps} {3 tokens at start, 1 at the end} {passage 7 at stage 0 at 7500.0 ps is token 0, where token 1 was due; intervals end there} {1 lap pair at stage 0, so no drift}} {{600 600 500}}}

test rings-5.3 {a figure that cannot be computed is absent, never zero} -body {
    set analysis [ring_test::analysis lost 2]
    lassign [ring_test::command [ring_test::raw lost [ring_test::table lost]] -laps 2] status output
    list [ring_test::figures $analysis {drift_gd_per_lap drift_interval_gd_per_lap spread_last}] $status \
        [regexp -line {^drift} $output] [regexp {no drift} $output]
} -result {{drift_gd_per_lap absent drift_interval_gd_per_lap absent spread_last 0.176471} 1 0 1}

test rings-5.4 {a firing between two bubbles creates two tokens} -body {
    ring_test::figures [ring_test::analysis created 2] {tokens anomalies}
} -result {tokens 5 anomalies {{50 3 created}}}

test rings-5.5 {a firing with the token ahead moves it back} -body {
    set analysis [ring_test::analysis backward 2]
    list {*}[ring_test::figures $analysis {tokens anomalies}] [lindex [dict get $analysis problems] 0]
} -result {tokens 3 anomalies {{50 12 backward}} {token moved back at stage 12 at 50.0 ps}}

test rings-5.6 {a crossing that does not change the state fails} -body {
    intervals::analyse {points 2 end_time 1e-9 start {0 1.2 0} crossings {{5e-10 1 1}}} 1.2 50 1
} -returnCodes error -result {stage 1 crosses up at 500.0 ps, where it already is}

test rings-5.7 {no token at start fails} -body {
    intervals::analyse {points 2 end_time 1e-9 start {0 1.2 0 1.2} crossings {}} 1.2 50 1
} -returnCodes error -result {no token at start}

# laps against laps asked

test rings-6.1 {fewer laps than asked} -body {
    set analysis [ring_test::analysis short 10]
    list {*}[ring_test::figures $analysis {laps short}] [lsearch -inline [dict get $analysis problems] *asked]
} -result {laps 4 short 1 {4 laps completed of 10 asked}}

test rings-6.2 {as many laps as asked} -body {
    ring_test::figures [ring_test::analysis short 4] {laps short}
} -result {laps 4 short 0}

test rings-6.3 {the command exits 1 on too few laps} -body {
    lassign [ring_test::command [ring_test::raw short [ring_test::table short]] -laps 10] status output
    list $status [lsearch -all -inline -regexp [split $output \n] {^laps = |^short = |asked$}]
} -result {1 {{laps = 4} {short = 1} {4 laps completed of 10 asked}}}

test rings-6.4 {the command exits 1 on a broken file} -body {
    ring_test::command [ring_test::raw hand [ring_test::table hand] -change {9 v(xring.y3) nan}] -laps 10
} -match glob -result {1 {ring_intervals: *point 9, v(xring.y3): 'nan' is not a number}}

# numpy reading of the same files

test rings-7.1 {numpy and Tcl agree on every pair, drifting intervals} -body {
    set path [ring_test::raw slower [ring_test::table slower]]
    set analysis [intervals::analyse [intervals::read $path $ring_test::nodes 1.2] 1.2 50 10]
    lassign [ring_test::xcheck $path] passages pairs
    list $passages [llength [dict get $analysis passages]] [llength $pairs] \
        [expr {[ring_test::difference [dict get $analysis pairs] $pairs] <= $ring_test::agreement_ps}]
} -result {42 42 6 1}

test rings-7.2 {numpy and Tcl agree on every pair, alternating intervals} -body {
    set path [ring_test::raw edges [ring_test::table edges]]
    set analysis [intervals::analyse [intervals::read $path $ring_test::nodes 1.2] 1.2 50 10]
    lassign [ring_test::xcheck $path] passages pairs
    expr {[ring_test::difference [dict get $analysis pairs] $pairs] <= $ring_test::agreement_ps}
} -result 1

test rings-7.3 {the numpy reading fails without the stage 0 vector} -body {
    ring_test::xcheck [ring_test::raw hand [ring_test::table hand] -drop v(xring.y0)]
} -returnCodes error -match glob -result {ring_xcheck exited with status 1: *hand.raw: no vector v(xring.y0)}

test rings-7.4 {the numpy reading fails on a garbled value} -body {
    ring_test::xcheck [ring_test::raw hand [ring_test::table hand] -change {9 v(xring.y0) 0.0000000.00000e+00}]
} -returnCodes error -match glob -result {ring_xcheck exited with status 1: *point 9, v(xring.y0): '0.0000000.00000e+00' is not a number}

test rings-7.5 {the numpy reading fails on a NaN in another vector} -body {
    ring_test::xcheck [ring_test::raw hand [ring_test::table hand] -change {9 v(xring.y5) nan}]
} -returnCodes error -match glob -result {ring_xcheck exited with status 1: *point 9, v(xring.y5): 'nan' is not a finite number}

test rings-7.6 {the numpy reading fails on a truncated file} -body {
    ring_test::xcheck [ring_test::raw hand [ring_test::table hand] -cut 7]
} -returnCodes error -match glob -result {ring_xcheck exited with status 1: *truncated*}

# plots

test rings-8.1 {one panel an entry, three lines a panel} -body {
    set svg [intervals::svg [list [list "tt, 1.2 V" [ring_test::analysis slower 10]] \
        [list "ss & 1.08 V" [ring_test::analysis faster 10]]]]
    list [regexp -all {<svg } $svg] [regexp -all {</svg>} $svg] [regexp -all {<polyline } $svg] \
        [regexp -all -nocase {\m(nan|inf)} $svg] [regexp -all {<text[^>]*>interval, nominal gate delays</text>} $svg] \
        [regexp {>ss &amp; 1.08 V<} $svg]
} -result {1 1 6 0 2 1}

test rings-8.2 {the command writes the plot} -body {
    set plot [file join $ring_test::folder hand.svg]
    file delete $plot
    lassign [ring_test::command [ring_test::raw hand [ring_test::table hand]] -laps 10 -svg $plot -title hand] status
    set channel [open $plot]
    set svg [read $channel]
    close $channel
    list $status [regexp -all {<polyline } $svg] [regexp {>hand<} $svg]
} -result {0 3 1}

test rings-8.3 {a panel without a lap pair says so and draws no line} -body {
    set svg [intervals::svg [list [list empty {pairs_gd {}}]]]
    list [regexp -all {<polyline } $svg] [regexp {no complete lap pair} $svg]
} -result {0 1}

cleanupTests
