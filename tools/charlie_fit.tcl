source [file join [file dirname [file normalize [info script]]] plot.tcl]

namespace eval diagram {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable edges {fall rise}

    # asymptote fit span, stage delays
    variable fit_from 4
    variable fit_to 10

    # local slope window
    variable local_at 4
    variable local_half 0.5

    # fewest points for a fit
    variable fewest 3

    # knee panel half-width
    variable knee_view 1.5
}

proc diagram::fail {message} {
    return -code error -errorcode {DIAGRAM} $message
}

proc diagram::is_number {text} {
    variable number
    expr {[regexp $number $text] && [scan $text %g value] == 1 && $value == $value && abs($value) != Inf}
}

# point table
proc diagram::parse {text source} {
    variable edges
    set table [dict create]
    set rows [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        set where "$source line $line_number"
        set key [lindex $words 0]
        if {$key eq "stage_ps"} {
            if {[llength $words] != 2 || ![is_number [lindex $words 1]] || [lindex $words 1] <= 0} {
                fail "$where: stage_ps needs one positive number: $line"
            }
            if {[dict exists $table stage_ps]} {
                fail "$where: stage_ps is given twice"
            }
            dict set table stage_ps [scan [lindex $words 1] %g]
        } elseif {$key eq "points"} {
            if {[llength $words] != 2 || ![string is entier -strict [lindex $words 1]] || [lindex $words 1] < 1} {
                fail "$where: points needs one whole number of at least 1: $line"
            }
            if {[dict exists $table points]} {
                fail "$where: points is given twice"
            }
            dict set table points [lindex $words 1]
        } elseif {$key in $edges} {
            if {[llength $words] != 6} {
                fail "$where: a point needs its edge, index, s_gd, tf_ps, tr_ps and ty_ps: $line"
            }
            lassign $words edge index s tf tr ty
            if {![string is entier -strict $index] || $index < 0} {
                fail "$where: point index '$index' is not a whole number"
            }
            foreach name {s tf tr ty} {
                if {![is_number [set $name]]} {
                    fail "$where: $edge point $index has $name '[set $name]', not a number"
                }
            }
            if {[dict exists $rows $edge $index]} {
                fail "$where: $edge point $index is given twice"
            }
            set values [lmap name {s tf tr ty} {scan [set $name] %g}]
            lassign $values s tf tr ty
            if {$ty <= max($tf, $tr)} {
                fail "$where: $edge point $index has Y crossing before its last input"
            }
            dict set rows $edge $index $values
        } else {
            fail "$where: unparsed line: $line"
        }
    }

    foreach key {stage_ps points} {
        if {![dict exists $table $key]} {
            fail "$source has no $key"
        }
    }
    set count [dict get $table points]
    foreach edge $edges {
        set given {}
        if {[dict exists $rows $edge]} {
            set given [dict get $rows $edge]
        }
        dict for {index values} $given {
            if {$index >= $count} {
                fail "$source has $edge point $index beyond its $count points"
            }
        }
        set list {}
        for {set index 0} {$index < $count} {incr index} {
            if {![dict exists $given $index]} {
                fail "$source has no $edge point $index"
            }
            lappend list [dict get $given $index]
        }
        dict set table $edge $list
    }
    return $table
}

proc diagram::read {path} {
    if {![file readable $path]} {
        fail "cannot read the point table $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    parse $text $path
}

# Charlie points of an edge
proc diagram::points {table edge} {
    lmap row [dict get $table $edge] {
        lassign $row s_gd tf tr ty
        list $s_gd [expr {($tf - $tr) / 2.0}] [expr {$ty - ($tf + $tr) / 2.0}]
    }
}

# least-squares line: {slope intercept}
proc diagram::line {xs ys} {
    set count [llength $xs]
    if {$count < 2} {
        fail "a line needs two points, not $count"
    }
    set x_mean [expr {[tcl::mathop::+ 0.0 {*}$xs] / $count}]
    set y_mean [expr {[tcl::mathop::+ 0.0 {*}$ys] / $count}]
    set squares 0.0
    set products 0.0
    foreach x $xs y $ys {
        set squares [expr {$squares + ($x - $x_mean) ** 2}]
        set products [expr {$products + ($x - $x_mean) * ($y - $y_mean)}]
    }
    if {$squares == 0} {
        fail "the points of a line share one half-separation"
    }
    set slope [expr {$products / $squares}]
    list $slope [expr {$y_mean - $slope * $x_mean}]
}

# Choose the points by their nominal half-separation, not the measured one:
# the two drivers' skew moves every measured s by a few ps and would drop a
# point at the span's edge.
proc diagram::span {points low high} {
    set xs {}
    set ys {}
    foreach point $points {
        lassign $point s_gd s charlie
        if {$s_gd >= $low - 1e-9 && $s_gd <= $high + 1e-9} {
            lappend xs $s
            lappend ys $charlie
        }
    }
    list $xs $ys
}

proc diagram::fit {points low high side edge} {
    variable fewest
    lassign [span $points $low $high] xs ys
    if {[llength $xs] < $fewest} {
        fail "the $side asymptote of the $edge edge has [llength $xs] points from $low to $high stage delays, fewer than $fewest"
    }
    line $xs $ys
}

# Charlie at s, interpolated
proc diagram::at {points edge s} {
    set sorted [lsort -real -index 1 $points]
    foreach below [lrange $sorted 0 end-1] above [lrange $sorted 1 end] {
        lassign $below - s_below charlie_below
        lassign $above - s_above charlie_above
        if {$s_below <= $s && $s_above >= $s && $s_above > $s_below} {
            return [expr {$charlie_below + ($charlie_above - $charlie_below) * ($s - $s_below) / ($s_above - $s_below)}]
        }
    }
    fail "the $edge edge has no points on both sides of s = [format %.4g $s] ps"
}

# Measure the magnitude from the asymptotes' crossing to Charlie at s = 0, so
# that it also holds their own rise to s = 0 when the forward and reverse
# delays differ. The knee is Charlie above the crossing at the crossing's s.
proc diagram::analyse {table} {
    variable edges
    variable fit_from
    variable fit_to
    variable local_at
    variable local_half
    set result [dict create stage_ps [dict get $table stage_ps]]
    foreach edge $edges {
        set points [points $table $edge]

        # the two asymptotes
        lassign [fit $points $fit_from $fit_to positive $edge] slope_pos intercept_pos
        lassign [fit $points [expr {-$fit_to}] [expr {-$fit_from}] negative $edge] slope_neg intercept_neg
        if {abs($slope_pos - $slope_neg) < 1e-9} {
            fail "the asymptotes of the $edge edge are parallel"
        }
        set crossing_s [expr {($intercept_neg - $intercept_pos) / ($slope_pos - $slope_neg)}]
        set crossing [expr {$intercept_pos + $slope_pos * $crossing_s}]
        set charlie0 [at $points $edge 0]
        set knee [expr {[at $points $edge $crossing_s] - $crossing}]

        # local slopes
        set low [expr {$local_at - $local_half}]
        set high [expr {$local_at + $local_half}]
        set local_pos [lindex [fit $points $low $high "local positive" $edge] 0]
        set local_neg [lindex [fit $points [expr {-$high}] [expr {-$low}] "local negative" $edge] 0]

        # far ends of the sweep
        set rows [lsort -real -index 0 [dict get $table $edge]]
        lassign [lindex $rows end] - tf - ty
        set forward [expr {$ty - $tf}]
        lassign [lindex $rows 0] - - tr ty
        set reverse [expr {$ty - $tr}]

        foreach {name value} [list slope_pos $slope_pos slope_neg $slope_neg \
                intercept_pos $intercept_pos intercept_neg $intercept_neg \
                crossing_s $crossing_s crossing $crossing charlie0 $charlie0 \
                magnitude [expr {$charlie0 - $crossing}] knee $knee \
                local_pos $local_pos local_neg $local_neg forward $forward reverse $reverse] {
            dict set result $edge $name $value
        }
    }
    return $result
}

# whole sweep and knee panels
proc diagram::svg {title curves} {
    variable knee_view

    set width 640
    set panel_height 400
    set lines [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\"\
        height=\"[expr {2 * $panel_height + 30}]\" font-family=\"sans-serif\" font-size=\"12\">"]
    lappend lines "<rect width=\"100%\" height=\"100%\" fill=\"white\"/>"
    lappend lines "<text x=\"[expr {$width / 2}]\" y=\"22\" text-anchor=\"middle\" font-size=\"14\">[plot::escape $title]</text>"

    # sweep limits, half-delay steps
    set x_values {}
    foreach curve $curves {
        lassign $curve corner table
        foreach point [scaled $table] {
            lappend x_values [lindex $point 1]
        }
    }
    if {![llength $x_values]} {
        fail "nothing to plot"
    }
    set low [expr {floor(2 * [tcl::mathfunc::min {*}$x_values]) / 2}]
    set high [expr {ceil(2 * [tcl::mathfunc::max {*}$x_values]) / 2}]

    lappend lines {*}[panel $curves "whole sweep" $low $high 30 $panel_height $width 1 sweep]
    lappend lines {*}[panel $curves "the knee" -$knee_view $knee_view [expr {30 + $panel_height}] \
        $panel_height $width 0 knee]
    lappend lines "</svg>"
    join $lines \n
}

# points in stage delays
proc diagram::scaled {table} {
    variable edges
    set stage [dict get $table stage_ps]
    set scaled {}
    foreach edge $edges {
        foreach point [points $table $edge] {
            lappend scaled [list $edge [expr {[lindex $point 1] / $stage}] [expr {[lindex $point 2] / $stage}]]
        }
    }
    return $scaled
}

# drawing place of a point
proc diagram::place {frame x y} {
    lassign $frame x0 x_low x_scale bottom y_low y_scale
    format %.2f,%.2f [expr {$x0 + ($x - $x_low) * $x_scale}] [expr {$bottom - ($y - $y_low) * $y_scale}]
}

# line clipped to the box
proc diagram::clip {intercept slope x_low x_high y_low y_high} {
    set from $x_low
    set to $x_high
    if {$slope != 0} {
        set at_low [expr {($y_low - $intercept) / double($slope)}]
        set at_high [expr {($y_high - $intercept) / double($slope)}]
        set from [expr {max($from, min($at_low, $at_high))}]
        set to [expr {min($to, max($at_low, $at_high))}]
    } elseif {$intercept < $y_low || $intercept > $y_high} {
        return {}
    }
    if {$to <= $from} {
        return {}
    }
    list $from $to
}

proc diagram::panel {curves title x_low x_high offset height width legend name} {
    variable edges
    variable fit_from
    variable fit_to

    set left 70
    set right 150
    set top 34
    set bottom 48
    set plot_width [expr {$width - $left - $right}]
    set plot_height [expr {$height - $top - $bottom}]
    set x0 $left
    set y0 [expr {$offset + $top}]
    set bottom_edge [expr {$y0 + $plot_height}]

    # panel scales
    set y_values {}
    foreach curve $curves {
        lassign $curve corner table
        foreach point [scaled $table] {
            lassign $point - x y
            if {$x >= $x_low - 0.02 * ($x_high - $x_low) && $x <= $x_high + 0.02 * ($x_high - $x_low)} {
                lappend y_values $y
            }
        }
    }
    if {![llength $y_values]} {
        fail "no point to plot from $x_low to $x_high stage delays"
    }
    set y_low [tcl::mathfunc::min {*}$y_values]
    set y_high [tcl::mathfunc::max {*}$y_values]
    set margin [expr {0.08 * ($y_high - $y_low)}]
    set y_low [expr {$name eq "sweep" ? 0.0 : $y_low - 3 * $margin}]
    set y_high [expr {$y_high + $margin}]
    set x_scale [expr {$plot_width / ($x_high - $x_low)}]
    set y_scale [expr {$plot_height / ($y_high - $y_low)}]
    set frame [list $x0 $x_low $x_scale $bottom_edge $y_low $y_scale]

    # Draw points a little outside the panel too: measured half-separations
    # miss the grid by a few ps.
    set slack [expr {0.02 * ($x_high - $x_low)}]

    set lines [list "<g>"]
    lappend lines "<text x=\"[expr {$x0 + $plot_width / 2}]\" y=\"[expr {$y0 - 8}]\"\
        text-anchor=\"middle\">[plot::escape $title]</text>"

    # fit spans
    foreach {from to} [list [expr {-$fit_to}] [expr {-$fit_from}] $fit_from $fit_to] {
        set from [expr {max($from, $x_low)}]
        set to [expr {min($to, $x_high)}]
        if {$to <= $from} continue
        set x [format %.2f [expr {$x0 + ($from - $x_low) * $x_scale}]]
        set span [format %.2f [expr {($to - $from) * $x_scale}]]
        lappend lines "<rect x=\"$x\" y=\"$y0\" width=\"$span\" height=\"$plot_height\" fill=\"#eeeeee\"/>"
    }
    lappend lines "<rect x=\"$x0\" y=\"$y0\" width=\"$plot_width\" height=\"$plot_height\" fill=\"none\" stroke=\"black\"/>"

    # panel axes
    lappend lines {*}[plot::axes $x0 $y0 $plot_width $plot_height $x_low $x_high $y_low $y_high \
        "s, half-separation (F later to the right), stage delays" "Charlie(s), stage delays"]

    # curves and asymptotes
    set entry 0
    set corner_index 0
    set legend_lines {}
    foreach curve $curves {
        lassign $curve corner table analysis
        set stage [dict get $table stage_ps]
        set dash [lindex $plot::dashes [expr {$corner_index % [llength $plot::dashes]}]]
        incr corner_index
        foreach edge $edges edge_index {0 1} {
            set colour [lindex $plot::colours $edge_index]
            set style "fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\""
            if {$dash ne ""} {
                append style " stroke-dasharray=\"[join $dash ,]\""
            }
            set places {}
            foreach point [lsort -real -index 1 [scaled $table]] {
                lassign $point which x y
                if {$which eq $edge && $x >= $x_low - $slack && $x <= $x_high + $slack} {
                    lappend places [place $frame $x $y]
                }
            }
            lappend lines "<polyline $style points=\"[join $places]\"/>"

            foreach side {pos neg} {
                set slope [dict get $analysis $edge slope_$side]
                set intercept [expr {[dict get $analysis $edge intercept_$side] / $stage}]
                set ends [clip $intercept $slope $x_low $x_high $y_low $y_high]
                if {![llength $ends]} continue
                lassign $ends from to
                lassign [split [place $frame $from [expr {$intercept + $slope * $from}]] ,] x1 y1
                lassign [split [place $frame $to [expr {$intercept + $slope * $to}]] ,] x2 y2
                lappend lines "<line x1=\"$x1\" y1=\"$y1\" x2=\"$x2\" y2=\"$y2\" stroke=\"$colour\"\
                    stroke-width=\"0.8\" stroke-dasharray=\"1,3\"/>"
            }

            set x [expr {$x0 + $plot_width + 12}]
            set y [expr {$y0 + 12 + 18 * $entry}]
            lappend legend_lines "<line x1=\"$x\" y1=\"$y\" x2=\"[expr {$x + 28}]\" y2=\"$y\" $style/>"
            lappend legend_lines "<text x=\"[expr {$x + 34}]\" y=\"$y\" dominant-baseline=\"middle\">[plot::escape "Y $edge, $corner"]</text>"
            incr entry
        }
    }

    # panel legend
    if {$legend} {
        set x [expr {$x0 + $plot_width + 12}]
        set y [expr {$y0 + 12 + 18 * $entry}]
        lappend legend_lines "<line x1=\"$x\" y1=\"$y\" x2=\"[expr {$x + 28}]\" y2=\"$y\" stroke=\"black\"\
            stroke-width=\"0.8\" stroke-dasharray=\"1,3\"/>"
        lappend legend_lines "<text x=\"[expr {$x + 34}]\" y=\"$y\" dominant-baseline=\"middle\">asymptotes</text>"
        set y [expr {$y + 18}]
        lappend legend_lines "<rect x=\"$x\" y=\"[expr {$y - 6}]\" width=\"28\" height=\"12\" fill=\"#eeeeee\"/>"
        lappend legend_lines "<text x=\"[expr {$x + 34}]\" y=\"$y\" dominant-baseline=\"middle\">fit spans</text>"
        lappend lines {*}$legend_lines
    }
    lappend lines "</g>"
    return $lines
}
