package require tcltest 2.5
namespace import ::tcltest::*

namespace eval charlie_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build charlie_test]
    variable script [file join $root tools charlie_xcheck.py]
    variable stage 100.0
    variable centre 10000.0

    # the specification's limits on the four slopes
    variable limits {0.95 1.05}
}
source [file join $charlie_test::root bench charlie.tcl]
source [file join $charlie_test::root tests support.tcl]
file mkdir $charlie_test::folder

# A synthetic table on the bench's grid. Each edge's curve is a lambda of s in
# ps giving Charlie in ps; F and R arrive at the centre plus and minus s.
proc charlie_test::table {fall rise {stage ""}} {
    variable centre
    if {$stage eq ""} {
        set stage $charlie_test::stage
    }
    set grid [charlie::grid]
    set lines [list "# synthetic" "stage_ps $stage" "points [llength $grid]"]
    foreach edge {fall rise} curve [list $fall $rise] {
        set index 0
        foreach s_gd $grid {
            set s [expr {$s_gd * $stage}]
            set charlie [apply $curve $s]
            lappend lines [format "%s %d %s %.6f %.6f %.6f" $edge $index $s_gd \
                [expr {$centre + $s}] [expr {$centre - $s}] [expr {$centre + $charlie}]]
            incr index
        }
    }
    return [join $lines \n]\n
}

proc charlie_test::vee {forward reverse {lean 0}} {
    list s "expr {max(\$s + $forward, -\$s + $reverse) + $lean * \$s}"
}

proc charlie_test::analyse {text} {
    diagram::analyse [diagram::parse $text synthetic]
}

proc charlie_test::pick {analysis edge names} {
    lmap name $names {format %.5f [dict get $analysis $edge $name]}
}

proc charlie_test::write {name text} {
    variable folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# table text with one line changed by a regsub
proc charlie_test::edited {text pattern replacement} {
    set count [regsub -line $pattern $text $replacement result]
    if {$count != 1} {
        error "the edit $pattern matched $count lines"
    }
    return $result
}

# grid

test charlie-1.1 {the grid runs from -10 to +10 stage delays, in tenths within 1} -body {
    set grid [charlie::grid]
    list [llength $grid] [lrange $grid 0 1] [lrange $grid 16 20] [lindex $grid 28] [lrange $grid 37 40] \
        [lindex $grid 44] [lindex $grid end]
} -result {57 {-10 -9.5} {-2 -1.5 -1 -0.9 -0.8} 0 {0.9 1 1.5 2} 4 10}

# fitter on synthetic tables

test charlie-2.1 {a plain vee gives slopes of one, its delays, no knee, and a magnitude of its lean} -body {
    set analysis [charlie_test::analyse [charlie_test::table \
        [charlie_test::vee 90 110] [charlie_test::vee 100 120]]]
    list [charlie_test::pick $analysis fall {slope_pos slope_neg crossing_s magnitude knee forward reverse}] \
        [charlie_test::pick $analysis rise {slope_pos slope_neg crossing_s magnitude knee forward reverse}]
} -result {{1.00000 -1.00000 10.00000 10.00000 0.00000 90.00000 110.00000} {1.00000 -1.00000 10.00000 10.00000 0.00000 100.00000 120.00000}}

test charlie-2.2 {a hyperbola of a one-stage knee fits its least-squares slopes} -body {
    set curve {s {expr {95 + sqrt(100.0 ** 2 + $s ** 2)}}}
    set analysis [charlie_test::analyse [charlie_test::table $curve $curve]]
    # numpy.polyfit over s = 4, 4.5 ... 10 of sqrt(1 + s^2): 0.98850; over
    # 3.5, 4 and 4.5: 0.96972
    charlie_test::pick $analysis fall {slope_pos slope_neg local_pos local_neg charlie0}
} -result {0.98850 -0.98850 0.96972 -0.96972 195.00000}

test charlie-2.3 {the magnitude of a hyperbola is its knee less the fitted lines' gain} -body {
    set curve {s {expr {95 + sqrt(100.0 ** 2 + $s ** 2)}}}
    set analysis [charlie_test::analyse [charlie_test::table $curve $curve]]
    # The fitted lines cross at 95 + 15.719 (numpy's intercept of 0.15719
    # stage delays), so the magnitude is 100 - 15.719.
    format %.2f [dict get $analysis fall magnitude]
} -result 84.28

test charlie-2.4 {a bump at s = 0 alone is the magnitude} -body {
    set curve {s {expr {max($s + 90, -$s + 90) + 30 * max(0.0, 1 - abs($s) / 100.0)}}}
    set analysis [charlie_test::analyse [charlie_test::table $curve $curve]]
    charlie_test::pick $analysis rise {slope_pos slope_neg charlie0 magnitude knee}
} -result {1.00000 -1.00000 120.00000 30.00000 30.00000}

test charlie-2.5 {Charlie at s = 0 is interpolated when no point sits on it} -body {
    set text [charlie_test::table [charlie_test::vee 90 90] [charlie_test::vee 90 90]]
    # Move the s = 0 point of Y falling to s = +5 ps, keeping it on the vee;
    # its neighbour below is s = -10 ps at 100 ps, so s = 0 reads 96.667.
    set text [charlie_test::edited $text {^fall 28 0 .*$} "fall 28 0 10005 9995 10095"]
    format %.3f [dict get [charlie_test::analyse $text] fall charlie0]
} -result 96.667

test charlie-2.6 {forward and reverse come from the ends of the sweep in either line order} -body {
    set text [charlie_test::table [charlie_test::vee 90 120] [charlie_test::vee 100 130]]
    set lines [split [string trim $text] \n]
    set reversed [join [concat [lrange $lines 0 2] [lreverse [lrange $lines 3 end]]] \n]
    list [charlie_test::pick [charlie_test::analyse $text] fall {forward reverse}] \
        [charlie_test::pick [charlie_test::analyse $reversed] fall {forward reverse}]
} -result {{90.00000 120.00000} {90.00000 120.00000}}

test charlie-2.7 {points outside 4 to 10 stage delays do not move the asymptotes} -body {
    # A curve that bends only inside |s| < 4 stage delays
    set curve {s {expr {abs($s) < 350 ? 500.0 : abs($s) + 90}}}
    set analysis [charlie_test::analyse [charlie_test::table $curve $curve]]
    charlie_test::pick $analysis fall {slope_pos slope_neg}
} -result {1.00000 -1.00000}

test charlie-2.8 {the stage delay scales the fit span} -body {
    # Bent below 4 stage delays of 50 ps; with the fit span in ps this would
    # take in the bend.
    set curve {s {expr {abs($s) < 190 ? 400.0 : abs($s) + 90}}}
    set analysis [charlie_test::analyse [charlie_test::table $curve $curve 50]]
    charlie_test::pick $analysis rise {slope_pos slope_neg}
} -result {1.00000 -1.00000}

# slopes just past each limit, as the bench prints them

proc charlie_test::printed {lean} {
    set analysis [analyse [table [vee 90 90 $lean] [vee 90 90 $lean]]]
    set figures [charlie::figures $analysis 0 0 {fall 90 rise 90}]
    lmap name {slope_pos_fall slope_neg_fall slope_pos_rise slope_neg_rise} {dict get $figures $name}
}

proc charlie_test::outside {values} {
    variable limits
    lassign $limits low high
    lmap value $values {
        expr {abs($value) < $low || abs($value) > $high}
    }
}

test charlie-3.1 {slopes 1.0501 and -0.9499 print past the upper and the negative lower limit} -body {
    set printed [charlie_test::printed 0.0501]
    list $printed [charlie_test::outside $printed]
} -result {{1.05010 -0.94990 1.05010 -0.94990} {1 1 1 1}}

test charlie-3.2 {slopes 0.9499 and -1.0501 print past the lower and the negative upper limit} -body {
    set printed [charlie_test::printed -0.0501]
    list $printed [charlie_test::outside $printed]
} -result {{0.94990 -1.05010 0.94990 -1.05010} {1 1 1 1}}

test charlie-3.3 {slopes 1.0499 and -0.9501 print inside} -body {
    set printed [charlie_test::printed 0.0499]
    list $printed [charlie_test::outside $printed]
} -result {{1.04990 -0.95010 1.04990 -0.95010} {0 0 0 0}}

# a missing or garbled table fails

proc charlie_test::good {} {
    table [vee 90 120] [vee 100 130]
}

test charlie-4.1 {a missing point fails} -body {
    diagram::parse [charlie_test::edited [charlie_test::good] {^fall 7 .*\n} ""] synthetic
} -returnCodes error -result {synthetic has no fall point 7}

test charlie-4.2 {a garbled crossing fails} -body {
    diagram::parse [charlie_test::edited [charlie_test::good] {^(rise 30 \S+ \S+ \S+) \S+$} {\1 10.3.1}] synthetic
} -returnCodes error -result {synthetic line 91: rise point 30 has ty '10.3.1', not a number}

test charlie-4.3 {nan fails} -body {
    diagram::parse [charlie_test::edited [charlie_test::good] {^(fall 3 \S+) \S+} {\1 nan}] synthetic
} -returnCodes error -result {synthetic line 7: fall point 3 has tf 'nan', not a number}

test charlie-4.4 {a short line fails} -body {
    diagram::parse [charlie_test::edited [charlie_test::good] {^(fall 3 \S+ \S+ \S+) \S+$} {\1}] synthetic
} -returnCodes error -match glob -result {synthetic line 7: a point needs its edge, index, s_gd, tf_ps, tr_ps and ty_ps: fall 3 *}

test charlie-4.5 {a point given twice fails} -body {
    diagram::parse [charlie_test::edited [charlie_test::good] {^fall 4 } "fall 3 "] synthetic
} -returnCodes error -result {synthetic line 8: fall point 3 is given twice}

test charlie-4.6 {a point beyond the count fails} -body {
    diagram::parse [charlie_test::edited [charlie_test::good] {^points 57$} "points 56"] synthetic
} -returnCodes error -result {synthetic has fall point 56 beyond its 56 points}

test charlie-4.7 {an unknown line fails} -body {
    diagram::parse "[charlie_test::good]rise_ps 12\n" synthetic
} -returnCodes error -result {synthetic line 118: unparsed line: rise_ps 12}

test charlie-4.8 {no stage delay fails} -body {
    diagram::parse [charlie_test::edited [charlie_test::good] {^stage_ps .*\n} ""] synthetic
} -returnCodes error -result {synthetic has no stage_ps}

test charlie-4.9 {a zero stage delay fails} -body {
    diagram::parse [charlie_test::edited [charlie_test::good] {^stage_ps .*$} "stage_ps 0"] synthetic
} -returnCodes error -result {synthetic line 2: stage_ps needs one positive number: stage_ps 0}

test charlie-4.10 {Y crossing before its last input fails} -body {
    diagram::parse [charlie_test::edited [charlie_test::good] {^fall 56 10 .*$} "fall 56 10 11000 9000 10900"] synthetic
} -returnCodes error -result {synthetic line 60: fall point 56 has Y crossing before its last input}

test charlie-4.11 {an edge with no points fails} -body {
    set text [charlie_test::good]
    regsub -all -line {^rise .*\n} $text "" text
    diagram::parse $text synthetic
} -returnCodes error -result {synthetic has no rise point 0}

test charlie-4.12 {a sweep too short to fit fails} -body {
    # only |s| up to 3 stage delays
    set lines {"stage_ps 100" "points 13"}
    foreach edge {fall rise} {
        for {set index 0} {$index < 13} {incr index} {
            set s_gd [expr {-3 + 0.5 * $index}]
            set s [expr {100 * $s_gd}]
            lappend lines "$edge $index $s_gd [expr {1000 + $s}] [expr {1000 - $s}] [expr {1100 + abs($s)}]"
        }
    }
    charlie_test::analyse [join $lines \n]
} -returnCodes error -result {the positive asymptote of the fall edge has 0 points from 4 to 10 stage delays, fewer than 3}

test charlie-4.13 {no points on one side of s = 0 fails} -body {
    set lines {"stage_ps 100" "points 13"}
    foreach edge {fall rise} {
        for {set index 0} {$index < 13} {incr index} {
            set s_gd [expr {4 + 0.5 * $index}]
            set s [expr {100 * $s_gd}]
            lappend lines "$edge $index $s_gd [expr {1000 + $s}] [expr {1000 - $s}] [expr {1100 + abs($s)}]"
        }
    }
    diagram::at [diagram::points [diagram::parse [join $lines \n] synthetic] fall] fall 0
} -returnCodes error -result {the fall edge has no points on both sides of s = 0 ps}

test charlie-4.14 {an unreadable table fails} -body {
    diagram::read [file join $charlie_test::folder absent.table]
} -returnCodes error -match glob -result {cannot read the point table *absent.table}

# the numpy reading

proc charlie_test::numpy {path} {
    variable script
    set status [catch {exec [support::python] $script $path 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

test charlie-5.1 {the numpy reading agrees with the fitter on the tt run's table within 0.005} -body {
    set path [file join $charlie_test::root tests cases charlie_tt.table]
    set analysis [diagram::analyse [diagram::read $path]]
    lassign [charlie_test::numpy $path] status output
    set theirs [charlie::xcheck_read $output]
    set difference [charlie::xcheck_slope $analysis $theirs]
    list $status [expr {$difference <= 0.005}] [dict size $theirs]
} -result {0 1 4}

test charlie-5.2 {the numpy reading agrees on a hyperbola} -body {
    set curve {s {expr {95 + sqrt(100.0 ** 2 + $s ** 2)}}}
    set path [charlie_test::write hyperbola.table [charlie_test::table $curve $curve]]
    lassign [charlie_test::numpy $path] status output
    list $status [format %.6f [dict get [charlie::xcheck_read $output] slope_pos_fall]]
} -result {0 0.988504}

test charlie-5.3 {the numpy reading fails on a missing point} -body {
    set path [charlie_test::write missing.table [charlie_test::edited [charlie_test::good] {^rise 9 .*\n} ""]]
    charlie_test::numpy $path
} -match glob -result {1 {charlie_xcheck: *: rise points are not 0 to 56}}

test charlie-5.4 {the numpy reading fails on a garbled value} -body {
    set path [charlie_test::write garbled.table [charlie_test::edited [charlie_test::good] {^(fall 3 \S+) \S+} {\1 1o.0}]]
    charlie_test::numpy $path
} -match glob -result {1 {charlie_xcheck: *garbled.table line 7: '1o.0' is not a number}}

test charlie-5.5 {the numpy reading fails on a missing table} -body {
    charlie_test::numpy [file join $charlie_test::folder absent.table]
} -match glob -result {1 {charlie_xcheck: cannot read *}}

test charlie-5.6 {xcheck_slope is the largest difference, wherever it lies} -body {
    set analysis {fall {slope_pos 1.0 slope_neg -1.0} rise {slope_pos 1.0 slope_neg -1.0}}
    list [charlie::xcheck_slope $analysis {slope_pos_fall 1.002 slope_pos_rise 1.0 slope_neg_fall -1.0 slope_neg_rise -1.0005}] \
        [charlie::xcheck_slope $analysis {slope_pos_fall 1.0005 slope_pos_rise 1.0 slope_neg_fall -1.0 slope_neg_rise -1.002}]
} -result {0.0020000000000000018 0.0020000000000000018}

test charlie-5.7 {a reading with a slope missing fails} -body {
    charlie::xcheck_read "slope_pos_fall = 1.0\nslope_pos_rise = 1.0\nslope_neg_fall = -1.0\n"
} -returnCodes error -result {charlie_xcheck printed no slope_neg_rise}

test charlie-5.8 {a garbled reading fails} -body {
    charlie::xcheck_read "slope_pos_fall = 1.0.0\n"
} -returnCodes error -result {unparsed line from charlie_xcheck: slope_pos_fall = 1.0.0}

test charlie-5.9 {a slope read twice fails} -body {
    charlie::xcheck_read "slope_pos_fall = 1.0\nslope_pos_fall = 1.0\n"
} -returnCodes error -result {charlie_xcheck printed slope_pos_fall twice}

test charlie-5.10 {forward_check is the larger difference from the delay bench, either edge} -body {
    set analysis {fall {forward 94.0} rise {forward 98.0}}
    list [format %.2f [charlie::forward_check $analysis {fall 94.5 rise 98.1}]] \
        [format %.2f [charlie::forward_check $analysis {fall 94.1 rise 98.5}]] \
        [format %.2f [charlie::forward_check $analysis {fall 98.0 rise 94.0}]]
} -result {0.50 0.50 4.00}

# reading ngspice's points

proc charlie_test::echoes {count {skip ""}} {
    set lines {}
    for {set index 0} {$index < $count} {incr index} {
        if {$index eq $skip} continue
        lappend lines "point $index 1.07018E-09 2.98786E-09 3.10705E-09"
    }
    join $lines \n
}

test charlie-6.1 {echo lines give crossings in ps} -body {
    set found [charlie::crossings [charlie_test::echoes 3] 3]
    lmap value [dict get $found 2] {format %.2f $value}
} -result {1070.18 2987.86 3107.05}

test charlie-6.2 {a missing point fails} -body {
    charlie::crossings [charlie_test::echoes 3 1] 3
} -returnCodes error -result {no point 1 in the output}

test charlie-6.3 {a point whose measure failed fails} -body {
    charlie::crossings "point 0 1.0E-09 2.0E-09 \$&ty\n" 1
} -returnCodes error -result {unparsed point line: point 0 1.0E-09 2.0E-09 $&ty}

test charlie-6.4 {an ngspice error voids the run} -body {
    charlie::crossings "Error: measure  ty  (WHEN) : out of interval\n[charlie_test::echoes 1]" 1
} -returnCodes error -result {ngspice reported: Error: measure  ty  (WHEN) : out of interval}

test charlie-6.5 {a point printed twice fails} -body {
    charlie::crossings "[charlie_test::echoes 2]\npoint 1 1E-9 2E-9 3E-9" 2
} -returnCodes error -result {point 1 printed twice}

test charlie-6.6 {more points than the grid fails} -body {
    charlie::crossings [charlie_test::echoes 3] 2
} -returnCodes error -result {3 points printed, and the grid has 2}

# the deck

proc charlie_test::lines {deck keyword} {
    lmap line [split $deck \n] {
        if {![string match "$keyword*" $line]} continue
        set line
    }
}

test charlie-7.1 {Y falling: F's inverter input falls and R's rises} -body {
    set deck [charlie::deck fall 100 1.2 {header.spice netlist.spice}]
    list [charlie_test::lines $deck vforward] [charlie_test::lines $deck vreverse] \
        [llength [charlie_test::lines $deck "alterparam separation"]] [llength [charlie_test::lines $deck tran]]
} -result {{{vforward a 0 pwl(0 {vdd} {middle+separation} {vdd} {middle+separation+ramp} 0)}} {{vreverse b 0 pwl(0 0 {middle-separation} 0 {middle-separation+ramp} {vdd})}} 57 57}

test charlie-7.2 {Y rising: F's inverter input rises and R's falls} -body {
    set deck [charlie::deck rise 100 1.2 {}]
    list [charlie_test::lines $deck vforward] [charlie_test::lines $deck vreverse]
} -result {{{vforward a 0 pwl(0 0 {middle+separation} 0 {middle+separation+ramp} {vdd})}} {{vreverse b 0 pwl(0 {vdd} {middle-separation} {vdd} {middle-separation+ramp} 0)}}}

test charlie-7.3 {each run's edges and end follow its separation} -body {
    set deck [charlie::deck fall 100 1.2 {}]
    set separations [charlie_test::lines $deck "alterparam separation"]
    set middles [charlie_test::lines $deck "alterparam middle"]
    set stops [charlie_test::lines $deck tran]
    lmap index {0 28 56} {
        list [lindex $separations $index] [lindex $middles $index] [lindex $stops $index]
    }
} -result {{{alterparam separation=-1e-09} {alterparam middle=1.2e-09} {tran 5p 3.1e-09}} {{alterparam separation=0} {alterparam middle=2e-10} {tran 5p 1.1e-09}} {{alterparam separation=1e-09} {alterparam middle=1.2e-09} {tran 5p 3.1e-09}}}

test charlie-7.4 {an unknown edge fails} -body {
    charlie::deck both 100 1.2 {}
} -returnCodes error -result {no output edge 'both': fall or rise}

test charlie-7.5 {a stage delay of zero fails} -body {
    charlie::deck fall 0 1.2 {}
} -returnCodes error -result {the stage delay '0' is not a positive number of ps}

# plot

test charlie-9.1 {the plot holds each edge and corner in both panels} -body {
    set curve {s {expr {95 + sqrt(100.0 ** 2 + $s ** 2)}}}
    set table [diagram::parse [charlie_test::table $curve [charlie_test::vee 90 110]] synthetic]
    set slow [diagram::parse [charlie_test::table $curve [charlie_test::vee 90 110] 150] synthetic]
    set svg [diagram::svg "tt & ss" [list [list tt $table [diagram::analyse $table]] \
        [list ss $slow [diagram::analyse $slow]]]]
    list [regexp -all {<polyline } $svg] [regexp -all -nocase {\m(nan|inf)} $svg] \
        [regexp {>Y rise, ss<} $svg] [regexp {>tt &amp; ss<} $svg] [regexp -all {>the knee<} $svg]
} -result {8 0 1 1 1}

test charlie-9.2 {an asymptote is cut where it leaves the panel, either way it leans} -body {
    list [diagram::clip 0 2 -2 2 0 1] [diagram::clip 0 -2 -2 2 0 1] [diagram::clip 5 0 -2 2 0 1] \
        [diagram::clip 0.5 0 -2 2 0 1]
} -result {{0.0 0.5} {-0.5 -0.0} {} {-2 2}}

# the whole bench on ideal cells in ngspice

# Behavioural cells: an inverter, and a stage that drives Y through an RC
# towards the level the C-element stage's table gives, or towards its own
# level while F and R disagree. The logic is smooth so that ngspice's step
# control follows it. wait puts an RC delay on R inside the stage, behind a
# buffer so that it does not load the pin; follow makes Y follow F alone.
proc charlie_test::cells {{wait 0} {follow 0}} {
    set f {(0.5 + 0.5 * tanh((v(f) - v(vdd) / 2) / 0.02))}
    set r {(0.5 + 0.5 * tanh((v(rd) - v(vdd) / 2) / 0.02))}
    set y {(0.5 + 0.5 * tanh((v(y) - v(vdd) / 2) / 0.02))}
    if {$follow} {
        set next "v(vdd) * (1 - $f)"
    } else {
        set next "v(vdd) * ((1 - $f) * $r + ($f * $r + (1 - $f) * (1 - $r)) * $y)"
    }
    set wait_ohms [expr {$wait ? $wait / 1e-14 : 1e-3}]
    join [list \
        ".subckt sg13g2_inv_1 Y A VDD VSS" \
        "b1 yi 0 v = v(vdd) * (0.5 - 0.5 * tanh((v(a) - v(vdd) / 2) / 0.02))" \
        "r1 yi Y 1k" "c1 Y 0 10f" ".ends" \
        ".subckt sw_cstage F R Y VDD VSS" \
        "bwait rb 0 v = v(r)" "rwait rb rd $wait_ohms" "cwait rd 0 10f" \
        "b1 yi 0 v = $next" \
        "r1 yi Y 1k" "c1 Y 0 20f" ".ends"] \n
}

proc charlie_test::bench {name args} {
    variable folder
    set run [file join $folder $name]
    file delete -force $run
    file mkdir $run
    set header [write $name.header ".param vdd=1.2\n"]
    set netlist [write $name.cells [cells {*}$args]\n]
    lindex [charlie::measure tt $run 1.2 $header [list $netlist]] 0
}

proc charlie_test::near {value target within} {
    expr {abs($value - $target) <= $within}
}

test charlie-8.1 {an ideal C-element stage gives slopes of one and no knee} -body {
    set figures [charlie_test::bench ideal]
    list {*}[lmap name {slope_pos_fall slope_pos_rise} {charlie_test::near [dict get $figures $name] 1 0.002}] \
        {*}[lmap name {slope_neg_fall slope_neg_rise} {charlie_test::near [dict get $figures $name] -1 0.002}] \
        [charlie_test::near [dict get $figures knee_fall_ps] 0 0.5] \
        [charlie_test::near [dict get $figures knee_rise_ps] 0 0.5] \
        [dict get $figures xcheck_slope]
} -result {1 1 1 1 1 1 0.00000}

test charlie-8.2 {a slower R path shows in the reverse delays, not the forward ones} -body {
    set plain [charlie_test::bench plain]
    set slow [charlie_test::bench slow 30e-12]
    list {*}[lmap name {forward_fall_ps forward_rise_ps} {
            charlie_test::near [expr {[dict get $slow $name] - [dict get $plain $name]}] 0 0.5
        }] \
        {*}[lmap name {reverse_fall_ps reverse_rise_ps} {
            charlie_test::near [expr {[dict get $slow $name] - [dict get $plain $name]}] 30 15
        }]
} -result {1 1 1 1}

test charlie-8.3 {a stage that ignores R fails the bench: Y moves before its last input} -body {
    charlie_test::bench follow 0 1
} -returnCodes error -match glob -result {*fall point 0 has Y crossing before its last input}

cleanupTests
