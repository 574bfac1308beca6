source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] page.tcl]

namespace eval channel_length {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable devices {sg13_lv_nmos sg13_lv_pmos}
    variable lengths {0.13 0.3 0.5 1.0}
}

# off devices with drain probes
proc channel_length::deck {corner points} {
    set lines [list "* off current against channel length, $corner"]
    lappend lines [ngspice::header $corner]
    lappend lines "Vsupply supply 0 {vdd}"

    set index 0
    set names {}
    foreach point $points {
        lassign $point device length width
        incr index
        set size "w=${width}u l=${length}u ng=1 m=1"
        switch -glob -- $device {
            *nmos {
                lappend lines "Vprobe$index supply drain$index 0"
                lappend lines "XM$index drain$index 0 0 0 $device $size"
            }
            *pmos {
                lappend lines "Vprobe$index drain$index 0 0"
                lappend lines "XM$index drain$index supply supply supply $device $size"
            }
            default {
                error "no polarity for device $device"
            }
        }
        lappend names off_$index
    }

    lappend lines .control op
    foreach name $names {
        lappend lines "let $name = i(vprobe[string range $name 4 end])"
    }
    lappend lines "print $names" .endc .end
    return [join $lines \n]\n
}

# drain currents, in A
proc channel_length::parse {text count temperature} {
    set values [dict create]
    set analyses {}
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M|\maborted\M} $line]} {
            error "ngspice reported: [string trim $line]"
        }
        if {[regexp {^Doing analysis at TEMP = (\S+)} $line -> value]} {
            lappend analyses $value
        }
        if {![regexp {^\s*off_(\d+)\M(.*)$} $line -> index rest]} {
            continue
        }
        if {[regexp -nocase {^ = [-+]?(nan|inf)} $rest]} {
            error "off_$index is not a number: [string trim $line]"
        }
        if {![regexp {^ = ([-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?)$} $rest -> value]} {
            error "garbled value: [string trim $line]"
        }
        if {$index < 1 || $index > $count} {
            error "unexpected value: [string trim $line]"
        }
        if {[dict exists $values $index]} {
            error "off_$index printed twice"
        }
        if {$value <= 0} {
            error "off_$index is not positive: $value"
        }
        dict set values $index $value
    }

    if {[llength $analyses] != 1} {
        error "expected one analysis, found [llength $analyses]"
    }
    if {abs([lindex $analyses 0] - $temperature) > 1e-6} {
        error "analysis ran at [lindex $analyses 0] C, not $temperature C"
    }
    set currents {}
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $values $index]} {
            error "off_$index missing"
        }
        lappend currents [dict get $values $index]
    }
    return $currents
}

# off current, pA per um
proc channel_length::measure {corner points folder} {
    file mkdir $folder
    set deck [file join $folder $corner.cir]
    set channel [open $deck w]
    puts -nonewline $channel [deck $corner $points]
    close $channel

    set output [ngspice::run $folder $corner.log [list ngspice -b $corner.cir]]
    set temperature [dict get [ngspice::corners] $corner temperature]
    set currents [parse $output [llength $points] $temperature]
    set figures {}
    foreach point $points current $currents {
        lappend figures [expr {$current * 1e12 / [lindex $point 2]}]
    }
    return $figures
}

proc channel_length::picoamps {value} {
    if {$value >= 100} {
        return [format %.0f $value]
    } elseif {$value >= 10} {
        return [format %.1f $value]
    }
    return [format %.2f $value]
}

# trend with length, in words
proc channel_length::trend {device corner figures} {
    variable lengths
    set first [dict get $figures $corner $device [lindex $lengths 0]]
    set last [dict get $figures $corner $device [lindex $lengths end]]
    set verb [expr {$last > $first ? "rises" : "falls"}]
    return "$device $verb from [picoamps $first] to [picoamps $last] pA per um"
}

proc channel_length::report {figures} {
    variable devices
    variable lengths

    set corner_rows {}
    foreach {corner setting} [ngspice::corners] {
        lappend corner_rows [list $corner mos_[dict get $setting process] \
            [dict get $setting supply] [dict get $setting temperature]]
    }
    set rows {}
    foreach device $devices {
        foreach length $lengths {
            lappend rows [list $device $length \
                [picoamps [dict get $figures tt $device $length]] \
                [picoamps [dict get $figures ss $device $length]]]
        }
    }

    set shortest [lindex $lengths 0]
    set longest [lindex $lengths end]
    return [string cat \
"Channel length and off current
==============================

The kit has one threshold for its low-voltage devices, so a longer channel is
the only way to make a keeper or feedback device of sw_cstage leak less. This
page measures whether it does. For sg13_lv_nmos and sg13_lv_pmos we take the
drain current of an off device, gate and bulk at the source (Vgs = 0) and the
drain at the other rail (Vds = VDD for the NMOS, -VDD for the PMOS), at
W = 1 um with one finger, for four channel lengths at both CI corners, and
divide it by the width.

The page was generated by ``tclsh bench/channel_length.tcl``, which runs
ngspice on the kit's cornerMOSlv.lib with one thread in build/channel_length/.
Change the script and run it again rather than editing the page.

Corners
-------

" [page::table {Corner Section {VDD (V)} {Temperature (C)}} $corner_rows] "

Off current
-----------

" [page::table {Device {L (um)} {tt (pA/um)} {ss (pA/um)}} $rows] "

" [page::wrap "From L = $shortest um to L = $longest um, at tt the off current of\
        [trend sg13_lv_nmos tt $figures] and that of [trend sg13_lv_pmos tt $figures].\
        At ss the off current of [trend sg13_lv_nmos ss $figures] and that of\
        [trend sg13_lv_pmos ss $figures]. On this comparison the plan's C-element\
        stage section gives the keeper and feedback PMOS long channels and keeps\
        the keeper NMOS at 0.13 um. The figures are per um at W = 1 um; the\
        kit's short NMOS leak more per um as they widen, so they overstate a\
        narrower device."] "
"]
}

proc channel_length::main {} {
    variable root
    variable devices
    variable lengths

    set points {}
    foreach device $devices {
        foreach length $lengths {
            lappend points [list $device $length 1]
        }
    }

    set folder [file join $root build channel_length]
    set figures [dict create]
    foreach corner [dict keys [ngspice::corners]] {
        foreach point $points value [measure $corner $points $folder] {
            lassign $point device length
            dict set figures $corner $device $length $value
        }
    }

    set page [file join $root doc reports channel_length.rst]
    file mkdir [file dirname $page]
    set channel [open $page w]
    puts -nonewline $channel [report $figures]
    close $channel
    puts "wrote [file join doc reports channel_length.rst]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch channel_length::main message]} {
        puts stderr "channel_length: $message"
        exit 1
    }
}
