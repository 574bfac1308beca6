package require tcltest 2.5
namespace import ::tcltest::*

namespace eval nor_stage_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build nor_stage_test]
    variable script [file join $root tools nor_xcheck.py]

    # agreement between the deck and the numpy reading
    variable delay_ps 0.5
    variable level_mv 5
}
source [file join $nor_stage_test::root bench nor_stage.tcl]
source [file join $nor_stage_test::root tests support.tcl]

proc nor_stage_test::sample {name} {
    variable root
    set channel [open [file join $root tests cases nor_rstage_$name.out]]
    set text [read $channel]
    close $channel
    return $text
}

# numpy reading of one raw file, every figure exactly once
proc nor_stage_test::xcheck {raw} {
    variable script
    set status [catch {exec [support::python] $script $raw 2>@1} output options]
    if {$status} {
        regsub {\nchild process exited abnormally$} $output {} output
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "nor_xcheck exited with status [lindex $code 2]: $output"
        }
        error "cannot run nor_xcheck: $output"
    }

    set values [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "nor_xcheck printed '$line'"
        }
        if {[dict exists $values $name] || ![string is double -strict $value]} {
            error "nor_xcheck printed $name twice or garbled"
        }
        dict set values $name $value
    }
    set figures [dict create]
    foreach name [nor_stage::names] {
        if {![dict exists $values $name]} {
            error "nor_xcheck printed no $name"
        }
        dict set figures $name [dict get $values $name]
    }
    return $figures
}

proc nor_stage_test::matches {name patterns} {
    foreach pattern $patterns {
        if {[string match $pattern $name]} {
            return 1
        }
    }
    return 0
}

# figures whose names match any pattern, to 0.01
proc nor_stage_test::select {figures patterns} {
    set picked {}
    dict for {name value} $figures {
        if {[matches $name $patterns]} {
            lappend picked [format %.2f $value]
        }
    }
    return $picked
}

# Waveforms with hand-chosen figures: each edge a 20 ps ramp centred on its
# VDD/2 crossing, K holding its level while F switches. sw_norl has its worst
# imbalance at the last wait, sw_norr at the first and sw_rstage at the second.
namespace eval nor_stage_test {
    variable high 1.2
    variable end 17000
    variable openings {1000 3400 6400 10400}
    variable waits {200 500 1000 2000}
    variable hand {
        left {
            set {46.0 46.5 47.0 47.5}
            reset {68.0 68.5 69.0 69.5}
            ks {340 290 260 240}
            kz {510 470 445 420}
            rise {150 150 150 160}
            fall {148 155 149 140}
        }
        right {
            set {39.3 39.1 39.0 38.9}
            reset {61.0 61.1 61.2 61.3}
            ks {1150 1151 1152 1153}
            kz {1200 1201 1202 1203}
            rise {140 150 150 150}
            fall {170 148 156 149}
        }
        rstage {
            set {51.0 51.3 51.6 51.8}
            reset {71.5 71.8 72.0 72.2}
            ks {456 413 386 362}
            kz {498 457 431 407}
            rise {137 150 140 138}
            fall {141 120 139 139}
        }
    }
    variable nodes {left {fl rl yl ksl kzl} right {fr rr yr ksr kzr} rstage {frs rrs yrs ksrs kzrs}}
    variable names {time v(vdd) v(fl) v(rl) v(fr) v(rr) v(frs) v(rrs) v(yl) v(yr) v(yrs) v(ksl) v(ksr) v(ksrs)
        v(kzl) v(kzr) v(kzrs) v(xleft.s) v(xleft.z) v(xright.s) v(xright.z) v(xrstage.s) v(xrstage.z)}
}

proc nor_stage_test::ramp {centre from to} {
    list [expr {$centre - 10}] $from [expr {$centre + 10}] $to
}

# breakpoints {ps volts ...} of every vector
proc nor_stage_test::waves {} {
    variable high
    variable end
    variable openings
    variable waits
    variable hand
    variable nodes

    set waves [dict create v(vdd) [list 0 $high]]
    dict for {cell pins} $nodes {
        lassign $pins forward reverse output set_k reset_k
        dict set waves v($forward) [list 0 $high]
        dict set waves v($reverse) {0 0}
        dict set waves v($output) {0 0}
        dict set waves v($set_k) [list 0 $high]
        dict set waves v($reset_k) [list 0 $high]
        dict set waves v(x$cell.s) {0 0}
        dict set waves v(x$cell.z) [list 0 $high]
    }

    foreach opening $openings wait $waits index {0 1 2 3} {
        set fall [expr {$opening + $wait}]
        set release [expr {$fall + 1000}]
        set rise [expr {$release + $wait}]
        dict for {cell pins} $nodes {
            lassign $pins forward reverse output set_k reset_k
            dict lappend waves v($reverse) {*}[ramp $opening 0 $high] {*}[ramp $release $high 0]
            dict lappend waves v($forward) {*}[ramp $fall $high 0] {*}[ramp $rise 0 $high]
            set at [dict map {figure values} [dict get $hand $cell] {lindex $values $index}]
            dict lappend waves v(x$cell.s) {*}[ramp [expr {$fall + [dict get $at set]}] 0 $high] \
                {*}[ramp [expr {$release + 100}] $high 0]
            dict lappend waves v(x$cell.z) {*}[ramp [expr {$opening + 100}] $high 0] \
                {*}[ramp [expr {$rise + [dict get $at reset]}] 0 $high]
            dict lappend waves v($output) {*}[ramp [expr {$fall + [dict get $at rise]}] 0 $high] \
                {*}[ramp [expr {$rise + [dict get $at fall]}] $high 0]
            set ks [expr {[dict get $at ks] / 1000.0}]
            set kz [expr {[dict get $at kz] / 1000.0}]
            dict lappend waves v($set_k) $opening $high [expr {$fall - 10}] $ks [expr {$fall + 10}] $ks \
                [expr {$fall + 100}] $high
            dict lappend waves v($reset_k) $release $high [expr {$rise - 10}] $kz [expr {$rise + 10}] $kz \
                [expr {$rise + 100}] $high
        }
    }
    dict map {name points} $waves {
        linsert $points end $end [lindex $points end]
    }
}

# the waves with sw_norl's Y never moving in the last cycle
proc nor_stage_test::without_edge {} {
    variable end
    set waves [waves]
    set points {}
    foreach {time value} [dict get $waves v(yl)] {
        if {$time < 12000} {
            lappend points $time $value
        }
    }
    dict set waves v(yl) [linsert $points end $end 0]
    return $waves
}

proc nor_stage_test::level {points time} {
    foreach {before from} [lrange $points 0 end-2] {after to} [lrange $points 2 end] {
        if {$time >= $before && $time <= $after} {
            return [expr {$from + ($to - $from) * ($time - $before) / double($after - $before)}]
        }
    }
    error "no level at $time ps"
}

# waves as an ngspice ASCII raw file under build/, with one value changed or
# one vector dropped where asked: {point vector text} and a vector name
proc nor_stage_test::raw_case {case waves {change {}} {drop {}}} {
    variable folder
    variable names

    set times {}
    dict for {name points} $waves {
        foreach {time value} $points {
            lappend times $time
        }
    }
    set times [lsort -real -unique $times]
    set kept [lsearch -all -inline -not -exact $names $drop]

    set lines [list "Title: * nor_xcheck case $case" "Plotname: Transient Analysis" "Flags: real" \
        "No. Variables: [llength $kept]" "No. Points: [llength $times]" "Variables:"]
    set index 0
    foreach name $kept {
        lappend lines "\t$index\t$name\t[expr {$name eq "time" ? "time" : "voltage"}]"
        incr index
    }
    lappend lines "Values:"
    set point 0
    foreach time $times {
        set fields [list " $point"]
        foreach name $kept {
            if {$name eq "time"} {
                set text [format %.15e [expr {$time * 1e-12}]]
            } else {
                set text [format %.15e [level [dict get $waves $name] $time]]
            }
            if {[lindex $change 0] eq $point && [lindex $change 1] eq $name} {
                set text [lindex $change 2]
            }
            lappend fields $text
        }
        lappend lines [join $fields \t] ""
        incr point
    }

    set cases [file join $folder cases]
    file mkdir $cases
    set path [file join $cases $case.raw]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# The deck's control section on the waves: pwl sources at the pins, and cells
# whose S and Z are pwl sources too.
proc nor_stage_test::synthetic_deck {waves} {
    variable root
    set channel [open [file join $root bench nor.sp]]
    set bench [read $channel]
    close $channel
    set start [string first "\n.tran " $bench]
    if {$start < 0} {
        error "bench/nor.sp has no .tran line"
    }

    set lines [list "* nor_stage synthetic waves"]
    foreach {cell name ports} {left sw_norl {F R Y KS KZ VDD VSS} right sw_norr {F R Y KS KZ VDD VSS}
            rstage sw_rstage {F R Y KS KZ RST LD VDD VSS}} {
        lappend lines ".subckt $name $ports"
        foreach net {s z} {
            lappend lines "v$net $net 0 [pwl [dict get $waves v(x$cell.$net)]]"
        }
        lappend lines ".ends"
    }
    lappend lines "xleft fl rl yl ksl kzl vdd 0 sw_norl" "xright fr rr yr ksr kzr vdd 0 sw_norr" \
        "xrstage frs rrs yrs ksrs kzrs 0 0 vdd 0 sw_rstage"
    foreach node {vdd fl rl fr rr frs rrs yl yr yrs ksl ksr ksrs kzl kzr kzrs} {
        lappend lines "v$node $node 0 [pwl [dict get $waves v($node)]]"
    }
    return "[join $lines \n][string range $bench $start end]"
}

proc nor_stage_test::pwl {points} {
    set fields {}
    foreach {time value} $points {
        lappend fields [format %.10gp $time] $value
    }
    return "pwl([join $fields])"
}

# bench/nor.sp's figures on the waves; ngspice runs at its default 27 C
proc nor_stage_test::synthetic {} {
    variable folder
    variable synthetic
    if {![info exists synthetic]} {
        set run [file join $folder synthetic]
        set synthetic [list [catch {
            file delete -force $run
            file mkdir $run
            set channel [open [file join $run nor.cir] w]
            puts -nonewline $channel [synthetic_deck [waves]]
            close $channel
            nor_stage::parse [ngspice::run $run nor.log {ngspice -b nor.cir}] 27
        } value] $value]
    }
    lassign $synthetic failed value
    if {$failed} {
        error $value
    }
    return $value
}

# parser on saved ngspice output at tt

test nor_stage-1.1 {a clean run gives every figure} -body {
    set figures [nor_stage::parse [nor_stage_test::sample good] 25]
    list [dict size $figures] [dict get $figures left_set_200_ps] [dict get $figures right_kz_2000_mv]
} -result {67 45.00029 1208.571}

test nor_stage-1.2 {a missing figure fails} -body {
    nor_stage::parse [nor_stage_test::sample missing] 25
} -returnCodes error -result {rstage_reset_1000_ps missing}

test nor_stage-1.3 {a repeated figure fails} -body {
    nor_stage::parse [nor_stage_test::sample repeated] 25
} -returnCodes error -result {left_ks_500_mv printed twice}

test nor_stage-1.4 {a garbled value fails} -body {
    nor_stage::parse [nor_stage_test::sample garbled] 25
} -returnCodes error -result {garbled value: rstage_set_2000_ps = 5.1564.95e+01}

test nor_stage-1.5 {a nan value fails} -body {
    nor_stage::parse [nor_stage_test::sample nan] 25
} -returnCodes error -result {rstage_minus_left_rise_ps is not a number: rstage_minus_left_rise_ps = nan}

test nor_stage-1.6 {an error line fails although every figure is there} -body {
    nor_stage::parse [nor_stage_test::sample error] 25
} -returnCodes error -result {ngspice reported: Error: measure  rstage_fall_1000  trig(TARG) : out of interval}

test nor_stage-1.7 {an analysis at another temperature fails} -body {
    nor_stage::parse [nor_stage_test::sample good] 125
} -returnCodes error -result {analysis ran at 25.000000 C, not 125 C}

test nor_stage-1.8 {a missing schematic netlist fails before ngspice runs} -setup {
    set saved $nor_stage::root
    set nor_stage::root [file join $nor_stage_test::folder nokit]
} -body {
    nor_stage::deck tt
} -cleanup {
    set nor_stage::root $saved
} -returnCodes error -result {no schematic netlist build/xschem/sw_norl.spice, run make netlists}

test nor_stage-1.9 {given netlists replace the schematic ones and the kit's} -body {
    lsearch -all -inline -regexp [split [nor_stage::deck tt {/extracted/a.spice /extracted/b.spice}] \n] {^\.include}
} -result {{.include /extracted/a.spice} {.include /extracted/b.spice}}

# report wording

test nor_stage-2.1 {a figure that grows rises} -body {
    nor_stage::movement 46.2 47.2 %.1f ps
} -result {rises from 46.2 to 47.2 ps}

test nor_stage-2.2 {a figure that shrinks falls} -body {
    nor_stage::movement 47.2 46.2 %.1f ps
} -result {falls from 47.2 to 46.2 ps}

test nor_stage-2.3 {a change below the printed step stays} -body {
    nor_stage::movement 39.02 38.98 %.1f ps
} -result {stays at 39.0 ps}

test nor_stage-2.4 {a change just past the printed step moves} -body {
    nor_stage::movement 39.04 39.06 %.1f ps
} -result {rises from 39.0 to 39.1 ps}

test nor_stage-2.5 {findings read each cell's own figures} -body {
    nor_stage::findings tt [nor_stage::parse [nor_stage_test::sample good] 25]
} -result {At tt, from the 0.2 ns to the 2 ns wait, the F to S delay of sw_norl rises from 45.0 to 45.8 ps while KS falls from 457 to 362 mV, and the F to Z delay of sw_norl rises from 62.2 to 63.0 ps while KZ falls from 498 to 407 mV. Over the same waits the F to S delay of sw_norr falls from 38.0 to 37.9 ps while KS stays at 1165 mV, and the F to Z delay of sw_norr stays at 55.1 ps while KZ stays at 1209 mV. With RST and LD low, the F to S delay of sw_rstage rises from 50.7 to 51.6 ps while KS falls from 457 to 362 mV, and the F to Z delay of sw_rstage rises from 71.5 to 72.2 ps while KZ falls from 498 to 407 mV. The worst rise against fall imbalance is 8.8 % for sw_norl, 8.9 % for sw_norr and 3.2 % for sw_rstage. At the 2 ns wait the rise of sw_rstage is 3.9 ps shorter than that of sw_norl and its fall 12.7 ps shorter than that of sw_norl.}

test nor_stage-2.6 {untracked files alone leave the commit clean} -body {
    nor_stage::tracked_changes "?? bench/nor.sp\n?? tools/nor_xcheck.py\n"
} -result 0

test nor_stage-2.7 {a modified tracked file marks the commit} -body {
    nor_stage::tracked_changes "?? bench/nor.sp\n M Makefile\n"
} -result 1

test nor_stage-2.8 {a positive difference is longer} -body {
    nor_stage::longer 2.34
} -result {2.3 ps longer than}

test nor_stage-2.9 {a negative difference is shorter} -body {
    nor_stage::longer -12.72
} -result {12.7 ps shorter than}

test nor_stage-2.10 {a difference below the printed step is none} -body {
    nor_stage::longer -0.04
} -result {the same as}

# bench/nor.sp on hand-chosen waves

test nor_stage-3.1 {deck set and reset delays} -body {
    nor_stage_test::select [nor_stage_test::synthetic] {*_set_*0_ps *_reset_*0_ps}
} -result {46.00 68.00 46.50 68.50 47.00 69.00 47.50 69.50 39.30 61.00 39.10 61.10 39.00 61.20 38.90 61.30 51.00 71.50 51.30 71.80 51.60 72.00 51.80 72.20}

test nor_stage-3.2 {deck K as F starts to switch} -body {
    nor_stage_test::select [nor_stage_test::synthetic] {*_ks_* *_kz_*}
} -result {340.00 510.00 290.00 470.00 260.00 445.00 240.00 420.00 1150.00 1200.00 1151.00 1201.00 1152.00 1202.00 1153.00 1203.00 456.00 498.00 413.00 457.00 386.00 431.00 362.00 407.00}

test nor_stage-3.3 {deck rise, fall, worst imbalance last, first and second, drift, sw_rstage less sw_norl} -body {
    nor_stage_test::select [nor_stage_test::synthetic] {*_rise_ps *_fall_ps *_imbalance_pct *_drift_ps}
} -result {160.00 140.00 13.33 1.50 1.50 150.00 149.00 19.35 -0.40 0.30 138.00 139.00 22.22 0.80 0.70 -22.00 -1.00 -0.70 -0.80}

# numpy reading on small raw files

test nor_stage-4.1 {nor_xcheck set and reset delays} -body {
    nor_stage_test::select [nor_stage_test::xcheck [nor_stage_test::raw_case good [nor_stage_test::waves]]] \
        {*_set_*0_ps *_reset_*0_ps}
} -result {46.00 68.00 46.50 68.50 47.00 69.00 47.50 69.50 39.30 61.00 39.10 61.10 39.00 61.20 38.90 61.30 51.00 71.50 51.30 71.80 51.60 72.00 51.80 72.20}

test nor_stage-4.2 {nor_xcheck K as F starts to switch} -body {
    nor_stage_test::select [nor_stage_test::xcheck [nor_stage_test::raw_case good [nor_stage_test::waves]]] \
        {*_ks_* *_kz_*}
} -result {340.00 510.00 290.00 470.00 260.00 445.00 240.00 420.00 1150.00 1200.00 1151.00 1201.00 1152.00 1202.00 1153.00 1203.00 456.00 498.00 413.00 457.00 386.00 431.00 362.00 407.00}

test nor_stage-4.3 {nor_xcheck rise, fall, worst imbalance last, first and second, drift, sw_rstage less sw_norl} -body {
    nor_stage_test::select [nor_stage_test::xcheck [nor_stage_test::raw_case good [nor_stage_test::waves]]] \
        {*_rise_ps *_fall_ps *_imbalance_pct *_drift_ps}
} -result {160.00 140.00 13.33 1.50 1.50 150.00 149.00 19.35 -0.40 0.30 138.00 139.00 22.22 0.80 0.70 -22.00 -1.00 -0.70 -0.80}

test nor_stage-4.4 {a missing vector fails} -body {
    nor_stage_test::xcheck [nor_stage_test::raw_case missing_vector [nor_stage_test::waves] {} v(xright.z)]
} -returnCodes error -match glob -result {nor_xcheck exited with status 1: *no vector v(xright.z)}

test nor_stage-4.5 {a garbled number fails} -body {
    nor_stage_test::xcheck [nor_stage_test::raw_case garbled [nor_stage_test::waves] {20 v(ksl) 0.0000000.00000e+00}]
} -returnCodes error -match glob -result {nor_xcheck exited with status 1: *point 20, v(ksl): '0.0000000.00000e+00' is not a number}

test nor_stage-4.6 {a nan fails} -body {
    nor_stage_test::xcheck [nor_stage_test::raw_case nan [nor_stage_test::waves] {20 v(fl) nan}]
} -returnCodes error -match glob -result {nor_xcheck exited with status 1: *point 20, v(fl): 'nan' is not a finite number}

test nor_stage-4.7 {a missing edge fails} -body {
    nor_stage_test::xcheck [nor_stage_test::raw_case missing_edge [nor_stage_test::without_edge]]
} -returnCodes error -match glob -result {nor_xcheck exited with status 1: *no rising crossing of v(yl) *}

test nor_stage-4.8 {a missing file fails} -body {
    nor_stage_test::xcheck [file join $nor_stage_test::folder cases absent.raw]
} -returnCodes error -match glob -result {nor_xcheck exited with status 1: *cannot read *}

# deck against numpy, at tt on the schematic netlists

# One run serves every comparison; a failed run fails each of them.
proc nor_stage_test::run {} {
    variable folder
    variable result
    if {![info exists result]} {
        set run [file join $folder tt]
        set result [list [catch {
            list [nor_stage::measure tt $run] [xcheck [file join $run nor.raw]]
        } value] $value]
    }
    lassign $result failed value
    if {$failed} {
        error $value
    }
    return $value
}

# figures matching the patterns that differ by more than their bound; the
# imbalance gets the bound that the delay tolerance gives it
proc nor_stage_test::compare {patterns} {
    variable delay_ps
    variable level_mv
    lassign [run] deck numpy

    set outside {}
    dict for {name ours} $deck {
        if {![matches $name $patterns]} {
            continue
        }
        set theirs [dict get $numpy $name]
        regexp {^(left|right|rstage)_} $name -> cell
        switch -glob -- $name {
            *_mv {set bound $level_mv}
            *_minus_left_*_drift_ps {set bound [expr {4 * $delay_ps}]}
            *_minus_left_* - *_drift_ps {set bound [expr {2 * $delay_ps}]}
            *_imbalance_pct {
                set sum [expr {[dict get $numpy ${cell}_rise_ps] + [dict get $numpy ${cell}_fall_ps]}]
                set bound [expr {400 * $delay_ps / $sum}]
            }
            default {set bound $delay_ps}
        }
        if {abs($ours - $theirs) > $bound} {
            lappend outside "$name: deck [format %.6g $ours] against numpy [format %.6g $theirs]"
        }
    }
    return $outside
}

test nor_stage-5.1 {F to S delay at each wait} -body {
    nor_stage_test::compare {*_set_*0_ps}
} -result {}

test nor_stage-5.2 {F to Z delay at each wait} -body {
    nor_stage_test::compare {*_reset_*0_ps}
} -result {}

test nor_stage-5.3 {K as F starts to switch at the end of each wait} -body {
    nor_stage_test::compare {*_ks_* *_kz_*}
} -result {}

test nor_stage-5.4 {F to Y rise and fall at the longest wait} -body {
    nor_stage_test::compare {*_rise_ps *_fall_ps}
} -result {}

test nor_stage-5.5 {worst imbalance over the waits} -body {
    nor_stage_test::compare {*_imbalance_pct}
} -result {}

test nor_stage-5.6 {drift from the shortest to the longest wait} -body {
    nor_stage_test::compare {*_drift_ps}
} -result {}

cleanupTests
