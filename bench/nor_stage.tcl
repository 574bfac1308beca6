source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] page.tcl]

namespace eval nor_stage {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file normalize [info script]]
    variable cells {left sw_norl right sw_norr rstage sw_rstage}
    variable differences {rise fall set_drift reset_drift}
    variable waits {200 500 1000 2000}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# figure names, deck order
proc nor_stage::names {} {
    variable cells
    variable waits
    variable differences
    set names {}
    foreach cell [dict keys $cells] {
        foreach wait $waits {
            lappend names ${cell}_set_${wait}_ps ${cell}_reset_${wait}_ps \
                ${cell}_ks_${wait}_mv ${cell}_kz_${wait}_mv
        }
        lappend names ${cell}_rise_ps ${cell}_fall_ps ${cell}_imbalance_pct \
            ${cell}_set_drift_ps ${cell}_reset_drift_ps
    }
    foreach name $differences {
        lappend names rstage_minus_left_${name}_ps
    }
    return $names
}

# NOR deck of one corner, on the schematic netlists and the kit's cell
# netlist unless other netlists are given
proc nor_stage::deck {corner {netlists {}}} {
    variable root
    variable cells

    set lines [list "* nor at $corner" [ngspice::header $corner]]
    if {[llength $netlists]} {
        foreach netlist $netlists {
            lappend lines ".include $netlist"
        }
    } else {
        foreach cell [dict values $cells] {
            set netlist [file join $root build xschem $cell.spice]
            if {![file exists $netlist]} {
                error "no schematic netlist [file join build xschem $cell.spice], run make netlists"
            }
            lappend lines ".include $netlist"
        }
        set library [file join [ngspice::kit] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
        if {![file exists $library]} {
            error "no kit cell netlist $library"
        }
        lappend lines ".include $library"
    }

    set channel [open [file join $root bench nor.sp]]
    set bench [read $channel]
    close $channel
    return [join $lines \n]\n$bench
}

# one corner, fresh run folder
proc nor_stage::simulate {corner folder} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder nor.cir] w]
    puts -nonewline $channel [deck $corner]
    close $channel
    ngspice::run $folder nor.log {ngspice -b nor.cir}
}

# figures from ngspice's output
proc nor_stage::parse {text temperature} {
    variable number
    set names [names]
    set values [dict create]
    set analyses {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {\merror\M|\maborted\M|\mfailed\M|not available} $line]} {
            error "ngspice reported: $line"
        }
        if {[regexp {^Doing analysis at TEMP = (\S+)} $line -> value]} {
            lappend analyses $value
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$name printed twice"
        }
        if {[regexp -nocase {^[-+]?(nan|inf)} $value]} {
            error "$name is not a number: $line"
        }
        if {![regexp $number $value]} {
            error "garbled value: $line"
        }
        dict set values $name [scan $value %g]
    }

    if {[llength $analyses] != 1} {
        error "expected one analysis, found [llength $analyses]"
    }
    if {abs([lindex $analyses 0] - $temperature) > 1e-6} {
        error "analysis ran at [lindex $analyses 0] C, not $temperature C"
    }
    ngspice::ordered $values $names
}

proc nor_stage::measure {corner folder} {
    set output [simulate $corner $folder]
    parse $output [dict get [ngspice::corners] $corner temperature]
}

# changes to tracked files
proc nor_stage::tracked_changes {status} {
    foreach line [split $status \n] {
        if {[string trim $line] ne "" && ![string match {\?\?*} $line]} {
            return 1
        }
    }
    return 0
}

proc nor_stage::revision {} {
    variable root
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[tracked_changes [exec git -C $root status --porcelain]]} {
        append commit " plus uncommitted changes"
    }
    return $commit
}

proc nor_stage::nanoseconds {picoseconds} {
    format %g [expr {$picoseconds / 1000.0}]
}

# movement at printed precision
proc nor_stage::movement {from to format unit} {
    set from [format $format $from]
    set to [format $format $to]
    if {$from == $to} {
        return "stays at $to $unit"
    }
    set verb [expr {$to > $from ? "rises" : "falls"}]
    return "$verb from $from to $to $unit"
}

# a signed difference in words, at printed precision
proc nor_stage::longer {difference} {
    set size [format %.1f [expr {abs($difference)}]]
    if {$size == 0} {
        return "the same as"
    }
    return "$size ps [expr {$difference > 0 ? "longer" : "shorter"}] than"
}

# one corner's findings, in words
proc nor_stage::findings {corner values} {
    variable cells
    variable waits
    set first [lindex $waits 0]
    set last [lindex $waits end]

    set sentences {}
    set imbalances {}
    foreach {cell name} $cells {
        set clauses {}
        foreach {gate node k} {set S ks reset Z kz} {
            lappend clauses "the F to $node delay of $name [movement \
                [dict get $values ${cell}_${gate}_${first}_ps] \
                [dict get $values ${cell}_${gate}_${last}_ps] %.1f ps] while\
                K$node [movement \
                [dict get $values ${cell}_${k}_${first}_mv] \
                [dict get $values ${cell}_${k}_${last}_mv] %.0f mV]"
        }
        lappend sentences [join $clauses ", and "]
        lappend imbalances "[format %.1f [dict get $values ${cell}_imbalance_pct]] % for $name"
    }
    set waits_text "from the [nanoseconds $first] ns to the [nanoseconds $last] ns wait"
    set text "At $corner, $waits_text, [lindex $sentences 0]. Over the same waits\
        [lindex $sentences 1]. With RST and LD low, [lindex $sentences 2]. The worst\
        rise against fall imbalance is [join [lrange $imbalances 0 end-1] ", "] and\
        [lindex $imbalances end]. At the [nanoseconds $last] ns wait the rise of\
        sw_rstage is [longer [dict get $values rstage_minus_left_rise_ps]] that of\
        sw_norl and its fall [longer [dict get $values rstage_minus_left_fall_ps]] that\
        of sw_norl."
    return $text
}

proc nor_stage::report {figures revision} {
    variable cells
    variable waits
    variable differences

    set corner_rows {}
    dict for {corner setting} [ngspice::corners] {
        lappend corner_rows [list $corner mos_[dict get $setting process] \
            [dict get $setting supply] [dict get $setting temperature]]
    }

    set longest [nanoseconds [lindex $waits end]]
    set wait_list "[join [lmap wait [lrange $waits 0 end-1] {nanoseconds $wait}] ", "] and $longest ns"

    set delay_rows {}
    set k_rows {}
    set y_rows {}
    set difference_rows {}
    set findings {}
    dict for {corner values} $figures {
        foreach wait $waits {
            set delays [list $corner [nanoseconds $wait]]
            set levels $delays
            foreach gate {set reset} {
                foreach cell [dict keys $cells] {
                    lappend delays [format %.1f [dict get $values ${cell}_${gate}_${wait}_ps]]
                }
            }
            foreach cell [dict keys $cells] {
                foreach k {ks kz} {
                    lappend levels [format %.0f [dict get $values ${cell}_${k}_${wait}_mv]]
                }
            }
            lappend delay_rows $delays
            lappend k_rows $levels
        }
        foreach {cell name} $cells {
            lappend y_rows [list $corner $name \
                [format %.1f [dict get $values ${cell}_rise_ps]] \
                [format %.1f [dict get $values ${cell}_fall_ps]] \
                [format %.1f [dict get $values ${cell}_imbalance_pct]]]
        }
        lappend difference_rows [list $corner {*}[lmap name $differences {
            format %.2f [dict get $values rstage_minus_left_${name}_ps]}]]
        lappend findings [page::wrap [findings $corner $values]]
    }

    return [string cat \
"NOR stage delay against wait
============================

" [page::wrap "sw_norl and sw_norr build Y from two NOR gates: S = NOR(F, rb) sets Y
high and Z = NOR(fb, R) resets it low. Each gate has two PMOS in series, and K
is the node between them, KS in the S gate and KZ in the Z gate. In sw_norl the
PMOS of the forward input sits at VDD and that of the reverse input next to the
gate output, so while the stage waits with the reverse input already low, K
decays through the lower PMOS. sw_norr swaps the two PMOS and keeps K at VDD.
sw_rstage has the gates of sw_norl and drives Y from them directly, with RST
and LD added; here both are low. This page measures how the wait changes the
set and reset delay."] "

" [page::wrap "bench/nor.sp drives each stage with its own F and R, each edge shaped
by sg13g2_inv_1, and loads each Y with the F input of a next and the R input
of a previous stage of its own kind, as in a ring. In each cycle R rises, F
falls one wait later and sets Y, R falls 1 ns after that, and F rises one wait
later again and resets Y; the waits are $wait_list. Delays run between the
VDD/2 crossings of F and of S, Z or Y. K is read a tenth of the way into the F
edge, before that edge couples into it."] "

" [page::wrap "The page was generated by ``tclsh bench/nor_stage.tcl`` at commit
$revision. The script runs bench/nor.sp in ngspice with one thread, one
process a corner, in build/nor_stage/, on the schematic netlists that xschem
writes to build/xschem/ and the kit's sg13g2_stdcell netlist. Change the
script or the deck and run it again rather than editing the page."] "

Corners
-------

" [page::table {Corner Section {VDD (V)} {Temperature (C)}} $corner_rows] "

Set and reset delay
-------------------

" [page::table {Corner {Wait (ns)} {sw_norl F to S (ps)} {sw_norr F to S (ps)} {sw_rstage F to S (ps)} \
        {sw_norl F to Z (ps)} {sw_norr F to Z (ps)} {sw_rstage F to Z (ps)}} $delay_rows] "

K at the end of the wait
------------------------

" [page::table {Corner {Wait (ns)} {sw_norl KS (mV)} {sw_norl KZ (mV)} \
        {sw_norr KS (mV)} {sw_norr KZ (mV)} {sw_rstage KS (mV)} {sw_rstage KZ (mV)}} $k_rows] "

Y delay
-------

" [page::wrap "Rise is F falling to Y rising and fall is F rising to Y falling, both
at the $longest ns wait. The imbalance is the difference of rise and fall over their
mean, the worst of the [llength $waits] waits."] "

" [page::table {Corner Cell {Rise (ps)} {Fall (ps)} {Imbalance (%)}} $y_rows] "

" [page::wrap "sw_rstage less sw_norl, rise and fall at the $longest ns wait and the
drifts from the first to the last wait:"] "

" [page::table {Corner {Rise (ps)} {Fall (ps)} {Set drift (ps)} {Reset drift (ps)}} $difference_rows] "

Findings
--------

" [join $findings \n\n] "
"]
}

proc nor_stage::main {} {
    variable root
    variable script

    # corners side by side
    set runs [dict create]
    foreach corner [dict keys [ngspice::corners]] {
        dict set runs $corner [open |[list [info nameofexecutable] $script $corner 2>@1]]
    }
    set failures {}
    dict for {corner channel} $runs {
        set output [string trim [read $channel]]
        if {[catch {close $channel}]} {
            lappend failures "$corner: $output"
        } else {
            puts $output
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }

    # figures of each corner
    set figures [dict create]
    dict for {corner setting} [ngspice::corners] {
        set log [file join $root build nor_stage $corner nor.log]
        set channel [open $log]
        set text [read $channel]
        close $channel
        if {[catch {parse $text [dict get $setting temperature]} message]} {
            error "$corner, see $log: $message"
        }
        dict set figures $corner $message
    }

    # Build the text before opening the page: opening it empties a tracked
    # file, and the revision would then read as changed.
    set text [report $figures [revision]]
    set page [file join $root doc reports nor_stage.rst]
    file mkdir [file dirname $page]
    set channel [open $page w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote [file join doc reports nor_stage.rst]"
}

# one corner, run by main
proc nor_stage::corner {corner} {
    variable root
    set start [clock milliseconds]
    simulate $corner [file join $root build nor_stage $corner]
    puts [format "%s: ngspice ran for %.1f s" $corner [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $::argv] == 1} {
            nor_stage::corner [lindex $::argv 0]
        } else {
            nor_stage::main
        }
    } message]} {
        puts stderr "nor_stage: $message"
        exit 1
    }
}
