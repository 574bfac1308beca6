package require tcltest 2.5
namespace import ::tcltest::*

namespace eval leakage_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build leakage_test]

    # bench against hand sum, either way
    variable factor 1.5

    # Off devices of sw_cstage in state F=1, R=1, Y=0, each with the full
    # supply across it: {name device length width} in um.
    variable off_devices {
        Mrp sg13_lv_pmos 0.13 0.6
        Mp2 sg13_lv_pmos 0.13 1.2
        Msn sg13_lv_nmos 0.13 0.15
        Mfp sg13_lv_pmos 0.5 0.15
    }
}
source [file join $leakage_test::root bench ngspice.tcl]
source [file join $leakage_test::root bench channel_length.tcl]

proc leakage_test::supply {} {
    dict get [ngspice::corners] tt supply
}

# off current of each device times VDD, in nW
proc leakage_test::hand {} {
    variable folder
    variable off_devices
    set points {}
    foreach {name device length width} $off_devices {
        lappend points [list $device $length $width]
    }
    set total 0.0
    foreach point $points per_um [channel_length::measure tt $points [file join $folder devices]] {
        set total [expr {$total + $per_um * 1e-12 * [lindex $point 2] * [supply] * 1e9}]
    }
    return $total
}

# bench/hold.tcl at tt on the extracted sw_cstage, as signoff runs it
proc leakage_test::bench {} {
    variable root
    variable folder

    set here [pwd]
    cd $root
    try {
        exec signoff extract signoff/swdraft.toml sw_cstage 2>@1
    } finally {
        cd $here
    }

    set run [file join $folder hold]
    file delete -force $run
    file mkdir $run
    set header [file join $run header.spice]
    set channel [open $header w]
    puts $channel "* tt"
    puts $channel [ngspice::header tt]
    close $channel

    set environment [dict create SIGNOFF_DIR $run SIGNOFF_VDD [supply] SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST [file join $root build extracted sw_cstage.spice]]
    ngspice::run $run bench.log [list tclsh [file join $root bench hold.tcl]] $environment
}

# leakage of each state and the two figures from the bench's report
proc leakage_test::report {text} {
    set states [dict create]
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^state (\w+): .*, leakage (\S+) nW$} $line -> state value]} {
            dict set states $state [scan $value %g]
        } elseif {[regexp {^(leak_\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name [scan $value %g]
        }
    }
    if {[dict size $states] != 4} {
        error "the hold bench reported [dict size $states] states, not 4"
    }
    foreach name {leak_max_nw leak_mean_nw} {
        if {![dict exists $figures $name]} {
            error "the hold bench printed no $name"
        }
    }
    list $states $figures
}

# One bench run serves every check; a failed run fails each of them.
proc leakage_test::run {} {
    variable result
    if {![info exists result]} {
        set result [list [catch {report [bench]} value] $value]
    }
    lassign $result failed value
    if {$failed} {
        error $value
    }
    return $value
}

proc leakage_test::hand_check {} {
    variable factor
    lassign [run] states
    set bench [dict get $states f1r1_y0]
    set hand [hand]
    set ratio [expr {$bench / $hand}]
    if {$ratio > $factor || $ratio < 1.0 / $factor} {
        return "bench [format %.4g $bench] nW against hand [format %.4g $hand] nW"
    }
    return within
}

# The figures are printed to four digits, as are the state lines.
proc leakage_test::same {printed expected} {
    if {abs($printed - $expected) > 1e-3 * abs($expected)} {
        return "printed [format %.4g $printed], states give [format %.4g $expected]"
    }
    return same
}

test leakage-1.1 {F=1 R=1 Y=0 leakage within 1.5 times the hand sum of its four off devices} -body {
    leakage_test::hand_check
} -result within

test leakage-1.2 {leak_max_nw is the leakiest state's line} -body {
    lassign [leakage_test::run] states figures
    leakage_test::same [dict get $figures leak_max_nw] [tcl::mathfunc::max {*}[dict values $states]]
} -result same

test leakage-1.3 {leak_mean_nw is the mean of the four state lines} -body {
    lassign [leakage_test::run] states figures
    leakage_test::same [dict get $figures leak_mean_nw] [expr {[tcl::mathop::+ {*}[dict values $states]] / 4.0}]
} -result same

cleanupTests
