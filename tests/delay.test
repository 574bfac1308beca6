package require tcltest 2.5
namespace import ::tcltest::*

namespace eval delay_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build delay_test]
    variable script [file join $root tools waveform_xcheck.py]

    # agreement between the deck and the numpy reading
    variable delay_ps 0.5
    variable energy_share 0.02

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable printed {fall_ps rise_ps imbalance_pct gate_ps stage_gates energy_fall_fj energy_rise_fj gate_energy_fj}
}
source [file join $delay_test::root bench ngspice.tcl]
source [file join $delay_test::root tests support.tcl]

# "name = number" lines; names outside the list are ignored
proc delay_test::figures {text names source} {
    variable number
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (.*)$} [string trim $line] -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$source printed $name twice"
        }
        if {![regexp $number $value]} {
            error "$source printed $name as '$value'"
        }
        dict set values $name [scan $value %g]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$source printed no $name"
        }
    }
    return $values
}

# numpy reading of one raw file
proc delay_test::xcheck {raw lead tail} {
    variable script
    set status [catch {exec [support::python] $script $raw --lead $lead --tail $tail 2>@1} output options]
    if {$status} {
        regsub {\nchild process exited abnormally$} $output {} output
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "waveform_xcheck exited with status [lindex $code 2]: $output"
        }
        error "cannot run waveform_xcheck: $output"
    }
    set names {fall_ps rise_ps gate_fall_ps gate_rise_ps imbalance_pct gate_ps stage_gates
        energy_fall_fj energy_rise_fj gate_energy_fj}
    return [figures $output $names waveform_xcheck]
}

proc delay_test::rounded {values} {
    dict map {name value} $values {format %.6g $value}
}

# energy window, as the deck sets it
proc delay_test::window {} {
    variable root
    set channel [open [file join $root bench delay.sp]]
    set text [read $channel]
    close $channel
    foreach name {lead tail} {
        if {![regexp -line "^let $name = (\\S+)$" $text -> value($name)]} {
            error "bench/delay.sp sets no $name"
        }
    }
    list $value(lead) $value(tail)
}

# bench/delay.sp at tt on the extracted cells, as signoff runs it
proc delay_test::simulate {} {
    variable root
    variable folder
    variable printed

    set here [pwd]
    cd $root
    try {
        exec signoff extract signoff/swdraft.toml sw_cstage sg13g2_inv_1 2>@1
    } finally {
        cd $here
    }

    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $root bench delay.sp]]
    set bench [read $channel]
    close $channel
    set channel [open [file join $folder delay.cir] w]
    puts $channel "* delay at tt"
    puts $channel [ngspice::header tt]
    foreach cell {sw_cstage sg13g2_inv_1} {
        puts $channel ".include [file join $root build extracted $cell.spice]"
    }
    puts -nonewline $channel $bench
    close $channel

    set output [ngspice::run $folder delay.log {ngspice -b delay.cir}]
    foreach line [split $output \n] {
        if {[regexp -nocase {\merror\M|\maborted\M|failed} $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }

    set deck [figures $output $printed ngspice]
    set numpy [xcheck [file join $folder delay.raw] {*}[window]]
    list $deck $numpy
}

# One run serves every comparison; a failed run fails each of them.
proc delay_test::run {} {
    variable result
    if {![info exists result]} {
        set result [list [catch simulate value] $value]
    }
    lassign $result failed value
    if {$failed} {
        error $value
    }
    return $value
}

# Derived figures get the bounds that the delay tolerance gives them.
proc delay_test::compare {name} {
    variable delay_ps
    variable energy_share
    lassign [run] deck numpy

    set ours [dict get $deck $name]
    set theirs [dict get $numpy $name]
    set sum [expr {[dict get $numpy fall_ps] + [dict get $numpy rise_ps]}]
    set gate_sum [expr {2 * [dict get $numpy gate_ps]}]
    switch -glob -- $name {
        *energy* {set bound [expr {$energy_share * abs($theirs)}]}
        imbalance_pct {set bound [expr {400 * $delay_ps / $sum}]}
        stage_gates {set bound [expr {$theirs * (2 * $delay_ps / $sum + 2 * $delay_ps / $gate_sum)}]}
        default {set bound $delay_ps}
    }
    if {abs($ours - $theirs) > $bound} {
        return "deck [format %.6g $ours] against numpy [format %.6g $theirs], more than [format %.3g $bound] apart"
    }
    return within
}

# Raw-file cases: piecewise-linear points of time, v(f), v(y), v(g), v(h), the
# two supplies and their currents, written out as ngspice ASCII raw files.
namespace eval delay_test {
    variable names {time v(f) v(y) v(g) v(h) v(stage_supply) v(gate_supply) i(vstage) i(vgate)}
    variable kinds {time voltage voltage voltage voltage voltage voltage current current}

    # F rises at 1 ns and falls at 5 ns
    variable good {
        {0       0   1.2 0   1.2 1.2 1.2 -1e-8      0}
        {1e-9    0   1.2 0   1.2 1.2 1.2 -1e-8      0}
        {1.02e-9 1.2 1.2 1.2 1.2 1.2 1.2 -1e-8      0}
        {1.03e-9 1.2 1.2 1.2 1.2 1.2 1.2 -1e-8      0}
        {1.05e-9 1.2 1.2 1.2 0.6 1.2 1.2 -1e-8      -2e-5}
        {1.07e-9 1.2 1.2 1.2 0   1.2 1.2 -1e-8      0}
        {1.1e-9  1.2 1.2 1.2 0   1.2 1.2 -1e-8      0}
        {1.15e-9 1.2 0.6 1.2 0   1.2 1.2 -5.001e-5  0}
        {1.2e-9  1.2 0   1.2 0   1.2 1.2 -1e-8      0}
        {5e-9    1.2 0   1.2 0   1.2 1.2 -1e-8      0}
        {5.02e-9 0   0   0   0   1.2 1.2 -1e-8      0}
        {5.03e-9 0   0   0   0   1.2 1.2 -1e-8      0}
        {5.06e-9 0   0   0   0.6 1.2 1.2 -1e-8      -3e-4}
        {5.09e-9 0   0   0   1.2 1.2 1.2 -1e-8      0}
        {5.1e-9  0   0   0   1.2 1.2 1.2 -1e-8      0}
        {5.16e-9 0   0.6 0   1.2 1.2 1.2 -2.0001e-4 0}
        {5.22e-9 0   1.2 0   1.2 1.2 1.2 -1e-8      0}
        {7e-9    0   1.2 0   1.2 1.2 1.2 -1e-8      0}
    }

    # the same edges with F falling first, at 1 ns, and rising at 5 ns
    variable swapped {
        {0       1.2 0   1.2 0   1.2 1.2 -1e-8      0}
        {1e-9    1.2 0   1.2 0   1.2 1.2 -1e-8      0}
        {1.02e-9 0   0   0   0   1.2 1.2 -1e-8      0}
        {1.03e-9 0   0   0   0   1.2 1.2 -1e-8      0}
        {1.06e-9 0   0   0   0.6 1.2 1.2 -1e-8      -3e-4}
        {1.09e-9 0   0   0   1.2 1.2 1.2 -1e-8      0}
        {1.1e-9  0   0   0   1.2 1.2 1.2 -1e-8      0}
        {1.16e-9 0   0.6 0   1.2 1.2 1.2 -2.0001e-4 0}
        {1.22e-9 0   1.2 0   1.2 1.2 1.2 -1e-8      0}
        {5e-9    0   1.2 0   1.2 1.2 1.2 -1e-8      0}
        {5.02e-9 1.2 1.2 1.2 1.2 1.2 1.2 -1e-8      0}
        {5.03e-9 1.2 1.2 1.2 1.2 1.2 1.2 -1e-8      0}
        {5.05e-9 1.2 1.2 1.2 0.6 1.2 1.2 -1e-8      -2e-5}
        {5.07e-9 1.2 1.2 1.2 0   1.2 1.2 -1e-8      0}
        {5.1e-9  1.2 1.2 1.2 0   1.2 1.2 -1e-8      0}
        {5.15e-9 1.2 0.6 1.2 0   1.2 1.2 -5.001e-5  0}
        {5.2e-9  1.2 0   1.2 0   1.2 1.2 -1e-8      0}
        {7e-9    1.2 0   1.2 0   1.2 1.2 -1e-8      0}
    }
}

# a case as a raw file under build/, with one value changed or one variable
# dropped where asked: {point variable text} and a variable name
proc delay_test::raw_case {case points {change {}} {drop {}}} {
    variable folder
    variable names
    variable kinds

    set columns {}
    foreach name $names {
        if {$name ne $drop} {
            lappend columns [lsearch -exact $names $name]
        }
    }
    set lines [list "Title: * waveform_xcheck case $case" "Plotname: Transient Analysis" "Flags: real" \
        "No. Variables: [llength $columns]" "No. Points: [llength $points]" "Variables:"]
    foreach column $columns {
        lappend lines "\t[lsearch -exact $columns $column]\t[lindex $names $column]\t[lindex $kinds $column]"
    }
    lappend lines "Values:"
    set index 0
    foreach point $points {
        set first 1
        foreach column $columns {
            set text [format %.15e [lindex $point $column]]
            if {[llength $change] && [lindex $change 0] == $index && [lindex $change 1] eq [lindex $names $column]} {
                set text [lindex $change 2]
            }
            lappend lines [expr {$first ? " $index\t$text" : "\t$text"}]
            set first 0
        }
        lappend lines ""
        incr index
    }

    set cases [file join $folder cases]
    file mkdir $cases
    set path [file join $cases $case.raw]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# the good points with Y never falling
proc delay_test::without_fall {} {
    variable good
    set points {}
    foreach point $good {
        if {[lindex $point 0] > 1.1e-9} {
            lset point 2 1.2
        }
        lappend points $point
    }
    return $points
}

# numpy reading on small raw files

test delay-1.1 {waveform_xcheck reads a good file} -body {
    delay_test::rounded [delay_test::xcheck [delay_test::raw_case good $delay_test::good] 2e-10 5e-10]
} -result {fall_ps 140 rise_ps 150 gate_fall_ps 40 gate_rise_ps 50 imbalance_pct 6.89655 gate_ps 45 stage_gates 3.22222 energy_fall_fj 3.0084 energy_rise_fj 14.4084 gate_energy_fj 5.64}

test delay-1.2 {rise before fall in the data gives the same figures} -body {
    delay_test::rounded [delay_test::xcheck [delay_test::raw_case swapped $delay_test::swapped] 2e-10 5e-10]
} -result {fall_ps 140 rise_ps 150 gate_fall_ps 40 gate_rise_ps 50 imbalance_pct 6.89655 gate_ps 45 stage_gates 3.22222 energy_fall_fj 3.0084 energy_rise_fj 14.4084 gate_energy_fj 5.64}

test delay-1.3 {a missing vector fails} -body {
    delay_test::xcheck [delay_test::raw_case missing_vector $delay_test::good {} i(vgate)] 2e-10 5e-10
} -returnCodes error -match glob -result {waveform_xcheck exited with status 1: *no vector i(vgate)}

test delay-1.4 {a garbled number fails} -body {
    delay_test::xcheck [delay_test::raw_case garbled $delay_test::good {9 v(y) 0.0000000.00000e+00}] 2e-10 5e-10
} -returnCodes error -match glob -result {waveform_xcheck exited with status 1: *point 9, v(y): '0.0000000.00000e+00' is not a number}

test delay-1.5 {a missing edge fails} -body {
    delay_test::xcheck [delay_test::raw_case missing_edge [delay_test::without_fall]] 2e-10 5e-10
} -returnCodes error -match glob -result {waveform_xcheck exited with status 1: *no falling crossing of v(y) *}

test delay-1.6 {a missing file fails} -body {
    delay_test::xcheck [file join $delay_test::folder cases absent.raw] 2e-10 5e-10
} -returnCodes error -match glob -result {waveform_xcheck exited with status 1: *cannot read *}

# deck against numpy, at tt on the extracted cells

test delay-2.1 {fall delay} -body {
    delay_test::compare fall_ps
} -result within

test delay-2.2 {rise delay} -body {
    delay_test::compare rise_ps
} -result within

test delay-2.3 {rise against fall imbalance} -body {
    delay_test::compare imbalance_pct
} -result within

test delay-2.4 {nominal gate delay} -body {
    delay_test::compare gate_ps
} -result within

test delay-2.5 {stage delay in gate delays} -body {
    delay_test::compare stage_gates
} -result within

test delay-2.6 {stage energy around the Y fall} -body {
    delay_test::compare energy_fall_fj
} -result within

test delay-2.7 {stage energy around the Y rise} -body {
    delay_test::compare energy_rise_fj
} -result within

test delay-2.8 {kit inverter energy, mean of both edges} -body {
    delay_test::compare gate_energy_fj
} -result within

cleanupTests
