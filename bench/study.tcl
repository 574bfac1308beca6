source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] page.tcl]

namespace eval study {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rings {sw_ring17c sw_ring17l sw_ring17r}
    variable page [file join doc reports rings.rst]

    # table rows: label, figure, format
    variable rows {
        {"Interval 0, first pair (gd)" interval0_first_gd %.3f}
        {"Interval 1, first pair (gd)" interval1_first_gd %.3f}
        {"Interval 2, first pair (gd)" interval2_first_gd %.3f}
        {"Interval 0, last pair (gd)" interval0_last_gd %.3f}
        {"Interval 1, last pair (gd)" interval1_last_gd %.3f}
        {"Interval 2, last pair (gd)" interval2_last_gd %.3f}
        {"Spread, first pair" spread_first %.4f}
        {"Spread, last pair" spread_last %.4f}
        {"Drift (gd a lap)" drift_gd_per_lap %.2e}
        {"Alternation (gd)" alternation_gd %.3f}
        {"Lap, first pair (ns)" lap_first_ns %.4f}
        {"Lap, last pair (ns)" lap_last_ns %.4f}
        {"Lap, first pair (gd)" lap_first_gd %.2f}
        {"Lap, last pair (gd)" lap_last_gd %.2f}
        {"Gate delay (ps)" gate_ps %.2f}
        {"Tokens" tokens %d}
        {"Laps" laps %d}
        {"xcheck (ps)" xcheck_ps %.3f}
        {"CPU (s)" cpu_s %.0f}
        {"CPU a lap (s)" cpu_per_lap_s %.2f}
    }
}

proc study::usage {} {
    return "usage: tclsh bench/study.tcl \[-laps N\] \[-rings LIST\] \[-corners LIST\] \[-report\]"
}

proc study::arguments {arguments} {
    variable rings
    set settings [dict create laps 400 rings $rings \
        corners [dict keys [ngspice::corners]] report 0]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -report {
                dict set settings report 1
            }
            -laps - -rings - -corners {
                if {![llength $arguments]} {
                    error [usage]
                }
                set arguments [lassign $arguments value]
                dict set settings [string range $option 1 end] $value
            }
            default {
                error [usage]
            }
        }
    }

    set laps [dict get $settings laps]
    if {![string is integer -strict $laps] || $laps < 1} {
        error "laps must be a whole number of at least 1, not '$laps'"
    }
    foreach cell [dict get $settings rings] {
        if {$cell ni $rings} {
            error "no study ring $cell: the rings are [join $rings {, }]"
        }
    }
    foreach corner [dict get $settings corners] {
        if {![dict exists [ngspice::corners] $corner]} {
            error "no corner $corner in the specification"
        }
    }
    if {![llength [dict get $settings rings]] || ![llength [dict get $settings corners]]} {
        error "no ring or no corner to run"
    }
    return $settings
}

proc study::bench_name {cell} {
    string map {sw_ring17 ring_} $cell
}

proc study::folder {cell corner} {
    variable root
    file join $root build study ${cell}_$corner
}

# ring benches side by side
proc study::run_all {runs settings workers} {
    variable root
    variable state
    array unset state
    set state(running) 0
    set state(results) [dict create]
    set queue $runs

    while {[llength $queue] || $state(running)} {
        while {$state(running) < $workers && [llength $queue]} {
            set queue [lassign $queue run]
            lassign $run cell corner
            set folder [folder $cell $corner]
            file mkdir $folder
            set command [list [info nameofexecutable] [file join $root bench ring.tcl] $cell \
                [dict get $settings laps] -corner $corner -folder $folder]
            puts "started $cell at $corner"
            set channel [open |[concat $command [list 2>@1]] r]
            fconfigure $channel -blocking 0
            set state(output,$channel) ""
            set state(started,$channel) [clock milliseconds]
            fileevent $channel readable [list study::collect $channel $run]
            incr state(running)
        }
        vwait ::study::state(running)
    }
    return $state(results)
}

proc study::collect {channel run} {
    variable state
    append state(output,$channel) [read $channel]
    if {![eof $channel]} return

    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set seconds [expr {([clock milliseconds] - $state(started,$channel)) / 1000.0}]
    set output $state(output,$channel)
    unset state(output,$channel) state(started,$channel)

    lassign $run cell corner
    set channel [open [file join [folder $cell $corner] figures.txt] w]
    puts -nonewline $channel $output
    close $channel
    puts [format "%s at %s: %s after %.0f s" $cell $corner [expr {$status ? "failed" : "done"}] $seconds]
    dict set state(results) $run [list $status $output $seconds]
    incr state(running) -1
}

# figures and plain lines
proc study::figures {output} {
    set figures [dict create]
    set notes {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                error "$name printed twice"
            }
            dict set figures $name $value
        } elseif {[string trim $line] ne ""} {
            lappend notes [string trim $line]
        }
    }
    return [list $figures $notes]
}

proc study::cell_text {figures name format} {
    if {![dict exists $figures $name]} {
        return "none"
    }
    set value [dict get $figures $name]
    if {$format eq "%d"} {
        return $value
    }
    format $format $value
}

# one column a run
proc study::table {settings results} {
    variable rows

    set header [list Figure]
    set columns {}
    foreach cell [dict get $settings rings] {
        foreach corner [dict get $settings corners] {
            lappend header "[bench_name $cell] $corner"
            lappend columns [list $cell $corner]
        }
    }
    set table {}
    foreach row $rows {
        lassign $row label name format
        set line [list $label]
        foreach column $columns {
            lappend line [cell_text [lindex [figures [lindex [dict get $results $column] 1]] 0] $name $format]
        }
        lappend table $line
    }
    return [list $header $table $columns]
}

proc study::report {settings results command revision workers} {
    lassign [table $settings $results] header table columns

    set notes {}
    foreach column $columns {
        foreach note [lindex [figures [lindex [dict get $results $column] 1]] 1] {
            lappend notes "- [join $column { at }]: $note"
        }
    }

    set corners [dict get $settings corners]
    set corner_text [expr {[llength $corners] > 1
        ? "[join [lrange $corners 0 end-1] {, }] and [lindex $corners end]" : [lindex $corners 0]}]
    set laps [dict get $settings laps]

    set text [string cat \
".. This page is written by bench/study.tcl from its runs in build/study, and
.. it is not edited by hand. Change the script and run it again.

Ring study
==========

" [page::wrap "sw_ring17c, sw_ring17l and sw_ring17r are rings of 17 sw_cstage,
sw_norl or sw_norr stages that hold three tokens. Each run places the tokens
at stages 0, 6 and 12 with .ic, as evenly as 17 stages allow, lets the ring run
free, and reads the times at which the tokens pass stage 0. In sw_norl the K
nodes decay while a stage waits, which should draw the tokens together; sw_norr
holds K at VDD, and sw_cstage has no K node."] "

" [page::wrap "The page was written by ``$command`` at commit $revision. It ran
bench/ring.tcl on the extracted rings for $laps laps at $corner_text, one
ngspice process a run with one thread and at most $workers runs side by side,
each in build/study/CELL_CORNER."] "

" [page::wrap "An interval is the time from one token passing stage 0 to the next,
averaged over a lap pair (two consecutive laps, because each token's edge at a
stage flips from lap to lap), and given in nominal gate delays (gd): the mean
rise and fall delay of sg13g2_inv_1 driving four copies of itself, which
bench/delay.sp measures at the same corner. The spread is the largest minus the
smallest interval of a pair over their mean, the drift is the least-squares
slope of that difference over the lap pairs, and the alternation is the mean
change of an interval from one lap to the next. xcheck is the largest
difference between the Tcl interval extractor and the numpy reading of the
same raw file. CPU is that of the ring's ngspice run, and CPU a lap is that
time over the simulated time, times the mean lap."] "

Results
-------

" [page::table $header $table] "
"]

    if {[llength $notes]} {
        append text "\nThe runs reported:\n\n[join $notes \n]\n"
    }

    append text "\nPlots\n-----\n"
    foreach cell [dict get $settings rings] {
        append text "\n.. figure:: [bench_name $cell].svg\n\n" \
            "   [page::wrap "Intervals of $cell at each lap pair, in nominal gate delays."]\n"
    }
    return $text
}

proc study::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc study::main {arguments} {
    variable root
    variable page
    set settings [arguments $arguments]

    set runs {}
    foreach cell [dict get $settings rings] {
        foreach corner [dict get $settings corners] {
            lappend runs [list $cell $corner]
        }
    }
    set workers [expr {min([ngspice::workers], [llength $runs])}]
    set results [run_all $runs $settings $workers]

    set failures {}
    dict for {run result} $results {
        lassign $result status output
        if {$status} {
            lappend failures "[join $run { at }]: [string trim $output]"
        }
    }
    if {[llength $failures]} {
        error "runs failed:\n[join $failures \n]"
    }
    lassign [table $settings $results] header table
    puts "\n[page::table $header $table]"
    foreach run $runs {
        foreach note [lindex [figures [lindex [dict get $results $run] 1]] 1] {
            puts "[join $run { at }]: $note"
        }
    }
    puts "Each run's figures are in build/study/CELL_CORNER/figures.txt."
    if {![dict get $settings report]} {
        return
    }

    # page and plots
    source [file join $root tools ring_intervals.tcl]
    set command [join [concat {tclsh bench/study.tcl} [lmap argument $arguments {
        expr {[string match "* *" $argument] ? "\"$argument\"" : $argument}
    }]]]
    set revision [page::revision]
    set plots [dict create]
    foreach cell [dict get $settings rings] {
        set panels {}
        foreach corner [dict get $settings corners] {
            set channel [open [file join [folder $cell $corner] ring analysis.dict]]
            set analysis [read $channel]
            close $channel
            lappend panels [list "$cell at $corner" $analysis]
        }
        dict set plots [bench_name $cell] [intervals::svg $panels]
    }
    set text [report $settings $results $command $revision $workers]
    dict for {name svg} $plots {
        write [file join $root doc reports $name.svg] $svg
    }
    write [file join $root $page] $text
    puts "wrote $page and [join [lmap name [dict keys $plots] {file join doc reports $name.svg}] {, }]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $::argv} message]} {
        puts stderr "study: $message"
        exit 1
    }
}
