# SVG plot helpers
namespace eval plot {
    variable colours {#1f5fa8 #c0392b #2e8b57 #8e44ad #d68910 #17a2b8}
    variable dashes {{} {7 4} {2 3} {9 3 2 3} {4 4} {1 2}}
}

proc plot::escape {text} {
    string map {& &amp; < &lt; > &gt; \" &quot;} $text
}

# ticks on a 1-2-5 step
proc plot::ticks {low high} {
    set raw [expr {($high - $low) / 5.0}]
    set power [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $power}]
        if {$step >= $raw} {
            break
        }
    }
    set ticks {}
    for {set tick [expr {ceil($low / $step - 1e-9) * $step}]} {$tick <= $high + 1e-9 * $step} \
        {set tick [expr {$tick + $step}]} {
        lappend ticks [expr {abs($tick) < 1e-9 * $step ? 0.0 : $tick}]
    }
    list $ticks $step
}

proc plot::label {value step} {
    set decimals [expr {$step >= 1 ? 0 : int(ceil(-log10($step) - 1e-9))}]
    format %.${decimals}f $value
}

# ticks, labels and axis names
proc plot::axes {x0 y0 width height x_low x_high y_low y_high x_name y_name} {
    set bottom [expr {$y0 + $height}]
    set x_scale [expr {$width / ($x_high - $x_low)}]
    set y_scale [expr {$height / ($y_high - $y_low)}]
    set lines {}
    lassign [ticks $x_low $x_high] x_ticks x_step
    foreach tick $x_ticks {
        set x [format %.2f [expr {$x0 + ($tick - $x_low) * $x_scale}]]
        lappend lines "<line x1=\"$x\" y1=\"$bottom\" x2=\"$x\" y2=\"[expr {$bottom + 5}]\" stroke=\"black\"/>"
        lappend lines "<text x=\"$x\" y=\"[expr {$bottom + 18}]\" text-anchor=\"middle\">[label $tick $x_step]</text>"
    }
    lassign [ticks $y_low $y_high] y_ticks y_step
    foreach tick $y_ticks {
        set y [format %.2f [expr {$bottom - ($tick - $y_low) * $y_scale}]]
        lappend lines "<line x1=\"[expr {$x0 - 5}]\" y1=\"$y\" x2=\"$x0\" y2=\"$y\" stroke=\"black\"/>"
        lappend lines "<text x=\"[expr {$x0 - 8}]\" y=\"$y\" text-anchor=\"end\"\
            dominant-baseline=\"middle\">[label $tick $y_step]</text>"
    }
    lappend lines "<text x=\"[expr {$x0 + $width / 2}]\" y=\"[expr {$bottom + 38}]\"\
        text-anchor=\"middle\">[escape $x_name]</text>"
    set y_middle [expr {$y0 + $height / 2}]
    lappend lines "<text x=\"16\" y=\"$y_middle\" text-anchor=\"middle\"\
        transform=\"rotate(-90 16 $y_middle)\">[escape $y_name]</text>"
    return $lines
}
