source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] page.tcl]
source [file join [file dirname [file normalize [info script]]] nor_stage.tcl]

namespace eval rstage {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cells {norl sw_norl rstage sw_rstage}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable ramp 20e-12
    variable page [file join doc reports rstage.rst]

    # Reset cases: LD, Y before RST rises, and F and R when RST falls. Two
    # cases enable the stage when RST falls and six do not.
    variable cases {
        ld1_y0_fr10 {1 0 1 0}
        ld1_y1_fr11 {1 1 1 1}
        ld1_y0_fr00 {1 0 0 0}
        ld1_y1_fr01 {1 1 0 1}
        ld0_y1_fr01 {0 1 0 1}
        ld0_y0_fr00 {0 0 0 0}
        ld0_y1_fr11 {0 1 1 1}
        ld0_y0_fr10 {0 0 1 0}
    }

    # F and R while RST is high, one input changing at a time through every
    # pair, set and reset conditions included
    variable toggles {{1 0} {1 1} {0 1} {0 0} {0 1} {1 1} {1 0} {0 0}}

    # reset deck times, s. Y is judged only once it has loaded: at ss the
    # slowest load, LD low over a high Y through the keeper's narrow NMOS,
    # was still 12 % of VDD from its rail 1 ns after RST rose, so the
    # datasheet asks for RST high at least this long.
    variable reset_rise 0.2e-9
    variable settle 2e-9
    variable toggle_step 0.3e-9
    variable release_wait 0.5e-9
    variable observe 1e-9

    # The reset deck is judged in mV and hundreds of ps: a 10 ps step moved
    # its levels by at most 0.6 mV and its delays by 0.3 ps against 5 ps, at
    # tt and ss.
    variable reset_step 10p

    # R settles this long before each F edge in the delay deck, as at the
    # nor bench's longest wait.
    variable wait 2e-9

    # The delay deck only sets the lead: a 5 ps step moved its delays by at
    # most 0.1 ps against 1 ps.
    variable delay_step 5p

    # The macro's lead is 11/3 stage delays (Temporal Properties of Self-Timed
    # Rings, section 4.4); the stage delay is the mean F to Y delay of
    # sw_rstage in the delay deck.
    variable lead_stages [expr {11.0 / 3.0}]
    variable leads {0.5 1.0 1.5}
    variable gap 1e-9
    variable tail 0.5e-9

    # The lead decks compare delays to hundredths of a ps between leads: a
    # 2 ps step moved the changes by at most 0.011 ps against 1 ps, at tt and
    # ss.
    variable lead_step 2p

    # Each K pin is held by a source through a switch that closes when its
    # gate's wait starts and opens a tenth of the way into the F edge that
    # ends it, before the upper PMOS turns on. A source left on would clamp
    # the gate output at its own level and the stage would never fire, and
    # one through a resistor slowed the held stage by a fifth at tt, which
    # changed its history effect. A switch closed by F alone kicked F as it
    # closed on the rising edge, far enough to cross the level again.
    variable switch_level 0.9

    # Held K may move by this much between the leads, mV.
    variable held_spread_mv 2
}

# leads as they appear in figure names: 050 is half the macro's lead
proc rstage::lead_tags {} {
    variable leads
    lmap lead $leads {format %03d [expr {round($lead * 100)}]}
}

proc rstage::fires {setting} {
    lassign $setting ld before forward reverse
    expr {($ld && $forward && !$reverse) || (!$ld && !$forward && $reverse)}
}

# times of the reset deck, s: {toggle_start release stop}
proc rstage::reset_times {} {
    variable toggles
    variable reset_rise
    variable settle
    variable toggle_step
    variable release_wait
    variable observe
    set start [expr {$reset_rise + $settle}]
    set release [expr {$start + [llength $toggles] * $toggle_step + $release_wait}]
    list $start $release [expr {$release + $observe}]
}

proc rstage::reset_names {} {
    variable cases
    set names {}
    dict for {case setting} $cases {
        lappend names ${case}_high_max_mv ${case}_high_min_mv
        lassign $setting ld before
        if {$ld != $before} {
            lappend names ${case}_load_ps
        }
        if {[fires $setting]} {
            lappend names ${case}_release_ps ${case}_end_mv
        } else {
            lappend names ${case}_after_max_mv ${case}_after_min_mv
        }
    }
    return $names
}

proc rstage::delay_names {} {
    variable cells
    set names {}
    foreach tag [dict keys $cells] {
        lappend names ${tag}_rise_ps ${tag}_fall_ps
    }
    return $names
}

proc rstage::lead_names {} {
    variable cells
    set names {}
    foreach tag [dict keys $cells] {
        foreach lead [lead_tags] {
            lappend names ${tag}_rise_${lead}_ps ${tag}_fall_${lead}_ps \
                ${tag}_ks_${lead}_mv ${tag}_kz_${lead}_mv
        }
    }
    return $names
}

# Source of a stage input. The kit inverter behind it shapes each edge, so the
# source carries the input inverted. events is {time level ...} in s.
proc rstage::pwl {start events} {
    variable ramp
    set level [expr {$start ? 0 : "{vdd}"}]
    set points [list 0 $level]
    foreach {time next} $events {
        lappend points [format %.6g $time] $level
        set level [expr {$next ? 0 : "{vdd}"}]
        lappend points [format %.6g [expr {$time + $ramp}]] $level
    }
    return "pwl([join $points])"
}

proc rstage::preamble {title includes} {
    set lines [list "* $title"]
    foreach path $includes {
        lappend lines ".include \"$path\""
    }
    lappend lines "" "vdd vdd 0 {vdd}"
    return $lines
}

# A stage with its own edge drivers, because a stage's input capacitance
# follows its K nodes, and its ring neighbours' load: the F input of a next and
# the R input of a previous stage of the same cell. Their other input is tied
# high, so each holds one state that the op point finds: a nodeset on the
# output of sw_norl leaves its keeping pair at the metastable point.
proc rstage::stage {tag cell forward reverse {reset 0} {load 0}} {
    set pins [expr {$cell eq "sw_rstage" ? " $reset $load" : ""}]
    set outside [expr {$cell eq "sw_rstage" ? " $reset 0" : ""}]
    list \
        "vforward_$tag forward_source_$tag 0 $forward" \
        "vreverse_$tag reverse_source_$tag 0 $reverse" \
        "xforward_$tag f_$tag forward_source_$tag vdd 0 sg13g2_inv_1" \
        "xreverse_$tag r_$tag reverse_source_$tag vdd 0 sg13g2_inv_1" \
        "x_$tag f_$tag r_$tag y_$tag ks_$tag kz_$tag$pins vdd 0 $cell" \
        "xnext_$tag y_$tag vdd ynext_$tag ksnext_$tag kznext_$tag$outside vdd 0 $cell" \
        "xprevious_$tag vdd y_$tag yprevious_$tag ksprevious_$tag kzprevious_$tag$outside vdd 0 $cell"
}

# load while RST is high, and release
proc rstage::reset_deck {includes} {
    variable cases
    variable toggles
    variable reset_rise
    variable toggle_step
    variable reset_step

    lassign [reset_times] toggle_start release stop
    set lines [preamble "sw_rstage load while RST is high, and release" $includes]
    lappend lines "" "vreset reset_source 0 [pwl 0 [list $reset_rise 1 $release 0]]"

    dict for {case setting} $cases {
        lassign $setting ld before forward reverse
        set forward_events {}
        set reverse_events {}
        set time $toggle_start
        foreach pair [concat $toggles [list [list $forward $reverse]]] {
            lassign $pair f r
            lappend forward_events $time $f
            lappend reverse_events $time $r
            set time [expr {$time + $toggle_step}]
        }
        # Each case has its own RST driver, which also drives its loads' RST
        # as in the macro.
        lappend lines "" "* $case: LD $ld, Y $before before RST rises, F $forward and R $reverse when it falls" \
            "xreset_$case rst_$case reset_source vdd 0 sg13g2_inv_1" \
            "vload_$case ld_$case 0 [expr {$ld ? "{vdd}" : 0}]" \
            {*}[stage $case sw_rstage [pwl 0 $forward_events] [pwl 0 $reverse_events] rst_$case ld_$case] \
            ".ic v(y_$case)=[expr {$before ? "{vdd}" : 0}]"
    }

    lappend lines "" ".tran $reset_step [format %.6g $stop]" ".control" "run" \
        "let supply = v(vdd)\[0\]" "let half = supply / 2"
    set printed {}
    dict for {case setting} $cases {
        lassign $setting ld before
        set y v(y_$case)
        set rst v(rst_$case)
        lappend lines "" "* $case" \
            "meas tran ${case}_low when $rst=\$&half fall=1" \
            "meas tran ${case}_high_max max $y from=[format %.6g $toggle_start] to=\$&${case}_low" \
            "meas tran ${case}_high_min min $y from=[format %.6g $toggle_start] to=\$&${case}_low" \
            "let ${case}_high_max_mv = ${case}_high_max * 1e3" \
            "let ${case}_high_min_mv = ${case}_high_min * 1e3"
        lappend printed ${case}_high_max_mv ${case}_high_min_mv
        if {$ld != $before} {
            lappend lines \
                "meas tran ${case}_load trig $rst val=\$&half rise=1 targ $y val=\$&half cross=1" \
                "let ${case}_load_ps = ${case}_load * 1e12"
            lappend printed ${case}_load_ps
        }
        if {[fires $setting]} {
            lappend lines \
                "meas tran ${case}_release trig $rst val=\$&half fall=1 targ $y val=\$&half cross=1 td=\$&${case}_low" \
                "meas tran ${case}_end find $y at=[format %.6g $stop]" \
                "let ${case}_release_ps = ${case}_release * 1e12" \
                "let ${case}_end_mv = ${case}_end * 1e3"
            lappend printed ${case}_release_ps ${case}_end_mv
        } else {
            lappend lines \
                "meas tran ${case}_after_max max $y from=\$&${case}_low to=[format %.6g $stop]" \
                "meas tran ${case}_after_min min $y from=\$&${case}_low to=[format %.6g $stop]" \
                "let ${case}_after_max_mv = ${case}_after_max * 1e3" \
                "let ${case}_after_min_mv = ${case}_after_min * 1e3"
            lappend printed ${case}_after_max_mv ${case}_after_min_mv
        }
    }
    lappend lines "" "print [join $printed]" ".endc" ".end"
    return [join $lines \n]\n
}

# F to Y of both cells, R settled one wait before each F edge
proc rstage::delay_deck {includes} {
    variable cells
    variable wait
    variable delay_step

    # R rises, F falls one wait later; R falls when Y has settled, and F
    # rises one wait later again.
    set reverse_rise 0.2e-9
    set forward_fall [expr {$reverse_rise + $wait}]
    set reverse_fall [expr {$forward_fall + 0.8e-9}]
    set forward_rise [expr {$reverse_fall + $wait}]
    set stop [expr {$forward_rise + 0.8e-9}]
    set forward [pwl 1 [list $forward_fall 0 $forward_rise 1]]
    set reverse [pwl 0 [list $reverse_rise 1 $reverse_fall 0]]

    set lines [preamble "sw_norl and sw_rstage F to Y at a ring neighbour's load" $includes]
    dict for {tag cell} $cells {
        lappend lines "" "* $cell" {*}[stage $tag $cell $forward $reverse]
    }
    lappend lines "" ".tran $delay_step [format %.6g $stop]" ".control" "run" "let half = v(vdd)\[0\] / 2"
    set printed {}
    foreach tag [dict keys $cells] {
        lappend lines \
            "meas tran ${tag}_rise trig v(f_$tag) val=\$&half fall=1 targ v(y_$tag) val=\$&half rise=1" \
            "meas tran ${tag}_fall trig v(f_$tag) val=\$&half rise=1 targ v(y_$tag) val=\$&half fall=1" \
            "let ${tag}_rise_ps = ${tag}_rise * 1e12" \
            "let ${tag}_fall_ps = ${tag}_fall * 1e12"
        lappend printed ${tag}_rise_ps ${tag}_fall_ps
    }
    lappend lines "print [join $printed]" ".endc" ".end"
    return [join $lines \n]\n
}

# Rise and fall against the lead, K free or held. levels is empty for K free,
# else {tag {ks V kz V} ...}.
proc rstage::lead_deck {includes lead_ps levels} {
    variable cells
    variable leads
    variable gap
    variable tail
    variable lead_step
    variable switch_level

    # R rises, F falls one lead later; R falls a gap after that, and F rises
    # one lead later again. The run ends a tail after the last F edge.
    set time 0.2e-9
    set forward_events {}
    set reverse_events {}
    foreach factor $leads {
        set lead [expr {$factor * $lead_ps * 1e-12}]
        if {[llength $reverse_events]} {
            set time [expr {$time + $gap}]
        }
        lappend reverse_events $time 1
        set time [expr {$time + $lead}]
        lappend forward_events $time 0
        set time [expr {$time + $gap}]
        lappend reverse_events $time 0
        set time [expr {$time + $lead}]
        lappend forward_events $time 1
    }
    set time [expr {$time + $tail}]
    set forward [pwl 1 $forward_events]
    set reverse [pwl 0 $reverse_events]

    set held [expr {[dict size $levels] > 0}]
    set title "sw_norl and sw_rstage against the lead, K [expr {$held ? "held" : "free"}],\
        leads [join [lmap factor $leads {format %.1f $factor}] ", "] of [format %.1f $lead_ps] ps"
    set lines [preamble $title $includes]
    if {$held} {
        # on above the switch level, off below it, with a small hysteresis
        lappend lines ".model hold sw vt={$switch_level*vdd} vh={0.005*vdd} ron=1k roff=1e12"
    }
    dict for {tag cell} $cells {
        lappend lines "" "* $cell" {*}[stage $tag $cell $forward $reverse]
        if {$held} {
            # KS waits while F and R are high, KZ while both are low.
            foreach node {ks kz} wait [list "min(v(f_$tag), v(r_$tag))" "v(vdd) - max(v(f_$tag), v(r_$tag))"] {
                lappend lines \
                    "b${node}_$tag ${node}_wait_$tag 0 v=$wait" \
                    "v${node}_$tag ${node}_source_$tag 0 [format %.6g [dict get $levels $tag $node]]" \
                    "s${node}_$tag ${node}_source_$tag ${node}_$tag ${node}_wait_$tag 0 hold"
            }
        }
    }

    lappend lines "" ".tran $lead_step [format %.6g $time]" ".control" "run" \
        "let supply = v(vdd)\[0\]" "let half = supply / 2" \
        "let early_fall = supply * 0.9" "let early_rise = supply * 0.1"
    set printed {}
    foreach tag [dict keys $cells] {
        set edge 1
        foreach lead [lead_tags] {
            set name ${tag}_$lead
            # K is read a tenth of the way into the F edge, before the edge
            # couples into it.
            lappend lines \
                "meas tran ${name}_rise trig v(f_$tag) val=\$&half fall=$edge targ v(y_$tag) val=\$&half rise=$edge" \
                "meas tran ${name}_fall trig v(f_$tag) val=\$&half rise=$edge targ v(y_$tag) val=\$&half fall=$edge" \
                "meas tran ${name}_ks find v(ks_$tag) when v(f_$tag)=\$&early_fall fall=$edge" \
                "meas tran ${name}_kz find v(kz_$tag) when v(f_$tag)=\$&early_rise rise=$edge" \
                "let ${tag}_rise_${lead}_ps = ${name}_rise * 1e12" \
                "let ${tag}_fall_${lead}_ps = ${name}_fall * 1e12" \
                "let ${tag}_ks_${lead}_mv = ${name}_ks * 1e3" \
                "let ${tag}_kz_${lead}_mv = ${name}_kz * 1e3"
            lappend printed ${tag}_rise_${lead}_ps ${tag}_fall_${lead}_ps \
                ${tag}_ks_${lead}_mv ${tag}_kz_${lead}_mv
            incr edge
        }
    }
    lappend lines "print [join $printed]" ".endc" ".end"
    return [join $lines \n]\n
}

# figures from ngspice's output, each name exactly once
proc rstage::parse {text names} {
    variable number
    ngspice::check $text
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$name printed twice"
        }
        if {![regexp $number $value]} {
            error "garbled value: [string trim $line]"
        }
        dict set values $name [scan $value %g]
    }
    ngspice::ordered $values $names
}

# distance from a rail, mV, of a window's extremes
proc rstage::distance {high low rail} {
    expr {max(abs($high - $rail), abs($low - $rail))}
}

# Worst cases of the reset deck, distances in % of VDD. A stage that fires
# on RST alone ends on the other rail.
proc rstage::reset_figures {values vdd} {
    variable cases

    set supply_mv [expr {$vdd * 1e3}]
    set loads [dict create]
    set high [dict create]
    set after [dict create]
    set ends [dict create]
    set releases [dict create]
    dict for {case setting} $cases {
        lassign $setting ld before
        set rail [expr {$ld * $supply_mv}]
        dict set high $case [distance [dict get $values ${case}_high_max_mv] \
            [dict get $values ${case}_high_min_mv] $rail]
        if {$ld != $before} {
            dict set loads $case [dict get $values ${case}_load_ps]
        }
        if {[fires $setting]} {
            set end [dict get $values ${case}_end_mv]
            dict set ends $case [expr {abs($end - ($supply_mv - $rail))}]
            dict set releases [expr {$ld ? "fall" : "rise"}] [dict get $values ${case}_release_ps]
        } else {
            dict set after $case [distance [dict get $values ${case}_after_max_mv] \
                [dict get $values ${case}_after_min_mv] $rail]
        }
    }

    set load_case [ngspice::largest $loads]
    set high_case [ngspice::largest $high]
    set end_case [ngspice::largest $ends]
    set after_case [ngspice::largest $after]
    dict create \
        load_ps [dict get $loads $load_case] load_case $load_case \
        high_pct [expr {[dict get $high $high_case] * 100.0 / $supply_mv}] high_case $high_case \
        release_rise_ps [dict get $releases rise] release_fall_ps [dict get $releases fall] \
        end_pct [expr {[dict get $ends $end_case] * 100.0 / $supply_mv}] end_case $end_case \
        after_pct [expr {[dict get $after $after_case] * 100.0 / $supply_mv}] after_case $after_case
}

# the macro's lead, ps
proc rstage::lead {delays} {
    variable lead_stages
    expr {$lead_stages * ([dict get $delays rstage_rise_ps] + [dict get $delays rstage_fall_ps]) / 2.0}
}

proc rstage::middle {} {
    lindex [lead_tags] [expr {[llength [lead_tags]] / 2}]
}

# K of each cell at the middle lead, V, for the held run
proc rstage::levels {free} {
    variable cells
    set middle [middle]
    set levels [dict create]
    foreach tag [dict keys $cells] {
        foreach node {ks kz} {
            dict set levels $tag $node [expr {[dict get $free ${tag}_${node}_${middle}_mv] / 1e3}]
        }
    }
    return $levels
}

# largest less smallest
proc rstage::spread {values} {
    expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}
}

# changes from the shortest to the longest lead, ps
proc rstage::lead_figures {free held} {
    variable cells
    variable held_spread_mv
    set tags [lead_tags]
    set first [lindex $tags 0]
    set last [lindex $tags end]

    set figures [dict create]
    dict for {tag cell} $cells {
        foreach node {ks kz} {
            set spread [spread [lmap lead $tags {dict get $held ${tag}_${node}_${lead}_mv}]]
            if {$spread > $held_spread_mv} {
                error "[string toupper $node] of $cell is not held: it moves [format %.2f $spread] mV between the leads"
            }
        }
        foreach edge {rise fall} {
            foreach {kind values} [list free $free held $held] {
                dict set figures ${tag}_${kind}_${edge}_change_ps [expr {[dict get $values ${tag}_${edge}_${last}_ps] \
                    - [dict get $values ${tag}_${edge}_${first}_ps]}]
            }
            dict set figures ${tag}_drafting_${edge}_ps [expr {[dict get $figures ${tag}_free_${edge}_change_ps] \
                - [dict get $figures ${tag}_held_${edge}_change_ps]}]
        }
    }
    return $figures
}

# Size of sw_rstage's change with K held over sw_norl's natural drafting on
# one edge. Where sw_norl does not draft there is nothing to compare with,
# and the figure fails rather than pass or divide by zero.
proc rstage::ratio {figures edge} {
    set drafting [dict get $figures norl_drafting_${edge}_ps]
    if {$drafting <= 0} {
        error "sw_norl does not draft on the $edge edge (natural drafting\
            [format %.3f $drafting] ps), so rstage_held_${edge}_ratio has no value"
    }
    expr {abs([dict get $figures rstage_held_${edge}_change_ps]) / $drafting}
}

proc rstage::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Decks side by side, one run folder each: runs is {folder name text ...}.
# Returns {folder {output cpu} ...}.
proc rstage::simulate {runs workers} {
    set queue {}
    foreach {folder name text} $runs {
        set run [file join $folder $name]
        file delete -force $run
        file mkdir $run
        write [file join $run $name.cir] $text
        lappend queue [list $run $name.cir]
    }
    ngspice::pool $queue [expr {min($workers, [llength $queue])}]
}

proc rstage::values {results folder name names} {
    set run [file join $folder $name]
    if {[catch {parse [lindex [dict get $results $run] 0] $names} values]} {
        error "$values, see [file join $run $name.log]"
    }
    return $values
}

proc rstage::cpu {results folder names} {
    set seconds 0.0
    foreach name $names {
        set seconds [expr {$seconds + [lindex [dict get $results [file join $folder $name]] 1]}]
    }
    return $seconds
}

# Every corner's figures. corners is {corner {folder vdd includes nor} ...},
# where nor is the nor deck to run beside the bench, or empty. The delay deck
# gives the lead and the free run at that lead gives the levels of the held
# run; the reset and nor decks run beside the free run, so that two workers
# are busy through the chain. Returns {corner {figures F cases C failures L
# nor N cpu S}}.
proc rstage::measure {corners workers} {
    set runs {}
    dict for {corner setting} $corners {
        lassign $setting folder vdd includes
        lappend runs $folder delay [delay_deck $includes]
    }
    set first [simulate $runs $workers]

    set runs {}
    set delays [dict create]
    dict for {corner setting} $corners {
        lassign $setting folder vdd includes nor
        dict set delays $corner [values $first $folder delay [delay_names]]
        lappend runs $folder free [lead_deck $includes [lead [dict get $delays $corner]] {}] \
            $folder reset [reset_deck $includes]
        if {$nor ne ""} {
            lappend runs $folder nor $nor
        }
    }
    set second [simulate $runs $workers]

    set runs {}
    set free [dict create]
    dict for {corner setting} $corners {
        lassign $setting folder vdd includes
        dict set free $corner [values $second $folder free [lead_names]]
        lappend runs $folder held [lead_deck $includes [lead [dict get $delays $corner]] \
            [levels [dict get $free $corner]]]
    }
    set third [simulate $runs $workers]

    set found [dict create]
    dict for {corner setting} $corners {
        lassign $setting folder vdd includes nor
        set reset [reset_figures [values $second $folder reset [reset_names]] $vdd]
        set held [values $third $folder held [lead_names]]
        lassign [figures $reset [dict get $delays $corner] [dict get $free $corner] $held] figures cases failures
        set cpu [expr {[cpu $first $folder delay] + [cpu $second $folder {free reset}] + [cpu $third $folder held]}]
        set nor_figures {}
        if {$nor ne ""} {
            set log [file join $folder nor nor.log]
            if {[catch {nor_stage::parse [lindex [dict get $second [file join $folder nor]] 0] \
                    [dict get [ngspice::corners] $corner temperature]} nor_figures]} {
                error "$corner nor deck: $nor_figures, see $log"
            }
        }
        dict set found $corner [dict create figures $figures cases $cases failures $failures \
            nor $nor_figures cpu $cpu]
    }
    return $found
}

# {figures cases failures} of one corner from the decks' values
proc rstage::figures {reset delays free held} {
    variable cells
    set leads [lead_figures $free $held]

    set figures [dict create]
    foreach name {load_ps high_pct release_rise_ps release_fall_ps end_pct after_pct} {
        dict set figures $name [dict get $reset $name]
    }
    set figures [dict merge $figures $delays]
    dict set figures lead_ps [lead $delays]

    # At the middle lead the held stage starts from the free stage's K, so
    # its delays there should match.
    set middle [middle]
    foreach tag [dict keys $cells] {
        foreach node {ks kz} {
            dict set figures ${tag}_${node}_held_mv [dict get $held ${tag}_${node}_${middle}_mv]
        }
        foreach edge {rise fall} {
            dict set figures ${tag}_held_${edge}_against_free_ps [expr {
                [dict get $held ${tag}_${edge}_${middle}_ps] - [dict get $free ${tag}_${edge}_${middle}_ps]}]
        }
    }
    set figures [dict merge $figures $leads]

    set failures {}
    foreach edge {rise fall} {
        if {[catch {ratio $leads $edge} value]} {
            lappend failures $value
        } else {
            dict set figures rstage_held_${edge}_ratio $value
        }
    }
    set cases [dict create load [dict get $reset load_case] high [dict get $reset high_case] \
        end [dict get $reset end_case] after [dict get $reset after_case]]
    list $figures $cases $failures
}

# Four significant digits, so that a change of a few fs is not printed as
# zero.
proc rstage::report {figures cases failures} {
    set text ""
    dict for {name value} $figures {
        append text "$name = [format %.4g $value]" \n
    }
    append text "slowest load: [dict get $cases load]" \n
    append text "farthest from LD while RST is high: [dict get $cases high]" \n
    append text "farthest from its new rail after firing on RST: [dict get $cases end]" \n
    append text "farthest from its rail while held after RST falls: [dict get $cases after]" \n
    foreach failure $failures {
        append text "failed: $failure" \n
    }
    return $text
}

# page

# a figure of the page, or none where it has no value; a value that rounds
# to zero is shown without its sign
proc rstage::shown {figures name format} {
    if {![dict exists $figures $name]} {
        return none
    }
    set text [format $format [dict get $figures $name]]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc rstage::nanoseconds {seconds} {
    format %g [expr {$seconds * 1e9}]
}

proc rstage::page_text {corners results command revision sources} {
    variable cases
    variable leads
    variable gap
    variable wait
    variable settle
    variable observe

    set corner_rows {}
    foreach corner $corners {
        set setting [dict get [ngspice::corners] $corner]
        lappend corner_rows [list $corner mos_[dict get $setting process] [dict get $setting supply] \
            [dict get $setting temperature] [format %.1f [dict get $results $corner cpu]]]
    }

    set reset_rows {}
    foreach {label name case} {
        "Load after RST rises, slowest case (ps)" load_ps load
        "Y from LD while RST is high, worst (% of VDD)" high_pct high
        "Y rising when RST falls, F 0 and R 1 (ps)" release_rise_ps ""
        "Y falling when RST falls, F 1 and R 0 (ps)" release_fall_ps ""
        "Y from its new rail at the end, fired (% of VDD)" end_pct end
        "Y from its rail after RST falls, held (% of VDD)" after_pct after
    } {
        set row [list $label]
        set format [expr {[string match *_pct $name] ? "%.2f" : "%.1f"}]
        foreach corner $corners {
            set text [format $format [dict get $results $corner figures $name]]
            if {$case ne ""} {
                append text " (" [dict get $results $corner cases $case] ")"
            }
            lappend row $text
        }
        lappend reset_rows $row
    }

    set nor_rows {}
    set difference_rows {}
    foreach corner $corners {
        set nor [dict get $results $corner nor]
        foreach {tag name} {left sw_norl rstage sw_rstage} {
            lappend nor_rows [list $corner $name \
                [format %.1f [dict get $nor ${tag}_rise_ps]] [format %.1f [dict get $nor ${tag}_fall_ps]] \
                [format %.1f [dict get $nor ${tag}_imbalance_pct]] \
                [format %.2f [dict get $nor ${tag}_set_drift_ps]] [format %.2f [dict get $nor ${tag}_reset_drift_ps]]]
        }
        lappend difference_rows [list $corner \
            {*}[lmap name {rise fall set_drift reset_drift} {format %.2f [dict get $nor rstage_minus_left_${name}_ps]}]]
    }

    set lead_rows {}
    set held_rows {}
    foreach corner $corners {
        set figures [dict get $results $corner figures]
        foreach edge {rise fall} {
            set row [list $corner $edge]
            foreach name [list norl_free_${edge}_change_ps norl_held_${edge}_change_ps norl_drafting_${edge}_ps \
                    rstage_free_${edge}_change_ps rstage_held_${edge}_change_ps rstage_held_${edge}_ratio] {
                lappend row [shown $figures $name %.3f]
            }
            lappend lead_rows $row
        }
        foreach {tag name} {norl sw_norl rstage sw_rstage} {
            lappend held_rows [list $corner $name [shown $figures lead_ps %.1f] \
                [shown $figures ${tag}_ks_held_mv %.1f] [shown $figures ${tag}_kz_held_mv %.1f] \
                [shown $figures ${tag}_held_rise_against_free_ps %.3f] \
                [shown $figures ${tag}_held_fall_against_free_ps %.3f]]
        }
    }
    set failures {}
    foreach corner $corners {
        foreach failure [dict get $results $corner failures] {
            lappend failures "At $corner $failure."
        }
    }

    set lead_list "[join [lrange $leads 0 end-1] ", "] and [lindex $leads end]"
    set netlists [join [lmap {cell source} $sources {
        expr {$source eq "extracted" ? "$cell as signoff extract writes it" : "$cell from xschem's schematic netlist, standing in for its extraction"}
    }] ", "]

    set title "Reset-loadable stage sw_rstage"
    set lines [list ".. Generated by $command; do not edit." "" \
        $title [string repeat = [string length $title]] "" \
        [page::wrap "sw_rstage is the sw_norl core with a reset input RST and a load\
            input LD. With RST low it is sw_norl: F high and R low give Y low, F low\
            and R high give Y high, and otherwise Y holds. With RST high both NOR\
            decisions are held off and Y takes LD, whatever F and R do, so that\
            sw_ring17 loads its tokens. When RST falls, a stage whose F and R enable\
            it fires on RST alone, and any other holds the loaded value."] "" \
        [page::wrap "Written by $command at commit $revision, on these netlists: $netlists.\
            Every stage has its own kit inverters shaping F and R, and carries the F\
            input of a next and the R input of a previous stage of its own cell on Y,\
            as in a ring."] "" \
        "Corners" "-------" "" \
        [page::wrap "The CPU column is that of the four ngspice runs of bench/rstage.tcl at\
            the corner, which signoff runs as the bench rstage; the nor deck below\
            is signoff's bench nor and is not counted."] "" \
        [page::table {Corner Section {VDD (V)} {Temperature (C)} {CPU (s)}} $corner_rows] "" \
        "Reset and release" "-----------------" "" \
        [page::wrap "The reset deck runs [dict size $cases] copies of the stage side by side,\
            one for each LD, Y before RST rises, and F and R when it falls; two of them\
            are enabled when RST falls. While RST is high, F and R step through every\
            pair one input at a time. The load time runs from RST rising to Y crossing\
            VDD/2, and the worst distance of Y from LD is taken from\
            [nanoseconds $settle] ns after RST rises until it falls. The release\
            delays run from RST falling to Y crossing VDD/2, and the fired stages are\
            read [nanoseconds $observe] ns after RST falls. The case that gives each\
            worst value is named beside it."] "" \
        [page::table [list Figure {*}$corners] $reset_rows] "" \
        "Beside sw_norl in the nor bench" "-------------------------------" "" \
        [page::wrap "bench/nor.sp runs sw_rstage with RST and LD low beside sw_norl and\
            sw_norr, each with its own drivers and ring-neighbour loads, on the same\
            netlists as above. Rise and fall are taken at the 2 ns wait; the drifts\
            run from the 0.2 ns to the 2 ns wait; the imbalance is the worst of the\
            four waits."] "" \
        [page::table {Corner Cell {Rise (ps)} {Fall (ps)} {Imbalance (%)} {Set drift (ps)} {Reset drift (ps)}} \
            $nor_rows] "" \
        [page::wrap "sw_rstage less sw_norl:"] "" \
        [page::table {Corner {Rise (ps)} {Fall (ps)} {Set drift (ps)} {Reset drift (ps)}} $difference_rows] "" \
        "History outside K" "-----------------" "" \
        [page::wrap "The stage delay is the mean F to Y delay of sw_rstage with R settled\
            [nanoseconds $wait] ns before F, and the macro's lead is 11/3\
            of it (Temporal Properties of Self-Timed Rings, section 4.4). sw_norl and\
            sw_rstage run at leads of $lead_list times the macro's lead, with\
            [nanoseconds $gap] ns from each F edge to the next R edge,\
            once with K free and once with KS and KZ held by sources on their pins.\
            A source is switched onto its K pin while the gate waits and off a tenth\
            of the way into the F edge, and holds the level that the free run had\
            at the middle lead. A change is the delay at the longest lead less that\
            at the shortest. sw_norl's natural drafting is its change with K free\
            less its change with K held. The ratio is the size of sw_rstage's change\
            with K held over sw_norl's natural drafting; where sw_norl does not\
            draft the ratio has no value and the bench fails."] "" \
        [page::table {Corner Edge {sw_norl free (ps)} {sw_norl held (ps)} {sw_norl drafting (ps)} \
            {sw_rstage free (ps)} {sw_rstage held (ps)} {Ratio}} $lead_rows] "" \
        [page::wrap "The held levels, read as F starts to switch, and the held run's delay\
            at the middle lead less the free run's, where the source holds K at the\
            free run's level:"] "" \
        [page::table {Corner Cell {Lead (ps)} {KS held (mV)} {KZ held (mV)} {Rise, held less free (ps)} \
            {Fall, held less free (ps)}} $held_rows] ""]
    if {[llength $failures]} {
        lappend lines [page::wrap [join $failures " "]] ""
    }
    return [join [lrange $lines 0 end-1] \n]
}

# the extracted netlists in one file, for runs outside signoff
proc rstage::netlist {path cells} {
    variable root
    set text ""
    foreach cell $cells {
        set source [file join $root build extracted $cell.spice]
        if {[catch {open $source} channel]} {
            error "cannot read [file join build extracted $cell.spice]: make rstage extracts the cells"
        }
        append text [read $channel] \n
        close $channel
    }
    write $path $text
}

# every corner at once outside signoff, on the extracted netlists, with the
# nor deck beside them
proc rstage::local {settings} {
    variable root
    variable cells
    variable page

    # Read the commit first: the page written below would make it read as
    # changed.
    set revision [page::revision]
    set corners [dict get $settings corners]
    set report [dict get $settings report]
    set bench_cells [list {*}[dict values $cells] sg13g2_inv_1]
    set nor_cells [list {*}$bench_cells sw_norr]

    set runs [dict create]
    foreach corner $corners {
        set folder [file join $root build rstage $corner]
        file mkdir $folder
        set header [file join $folder header.spice]
        write $header [ngspice::header $corner]\n
        set netlist [file join $folder netlist.spice]
        netlist $netlist $bench_cells
        set nor ""
        if {$report} {
            set nor_netlist [file join $folder nor_netlist.spice]
            netlist $nor_netlist $nor_cells
            set nor [nor_stage::deck $corner [list $nor_netlist]]
        }
        dict set runs $corner [list $folder [dict get [ngspice::corners] $corner supply] [list $header $netlist] $nor]
    }
    set results [measure $runs [ngspice::workers]]

    set failed {}
    foreach corner $corners {
        dict with results $corner {
            puts "at $corner:"
            puts -nonewline [report $figures $cases $failures]
            puts [format "cpu_s = %.1f" $cpu]
            if {[llength $failures]} {
                lappend failed $corner
            }
        }
    }

    if {$report} {
        set command "make rstage"
        if {$corners ne [dict keys [ngspice::corners]]} {
            set command "tclsh bench/rstage.tcl -report -corners \"$corners\""
        }
        set sources {}
        foreach cell [dict values $cells] {
            lappend sources $cell [ngspice::netlist_source [file join $root build extracted $cell.spice]]
        }
        write [file join $root $page] [page_text $corners $results "``$command``" $revision $sources]\n
        puts "wrote $page"
    }
    if {[llength $failed]} {
        error "a ratio has no value at [join $failed { and }]"
    }
}

proc rstage::main {arguments} {
    if {[llength $arguments]} {
        local [ngspice::report_arguments bench/rstage.tcl $arguments]
        return
    }
    set settings [ngspice::signoff_settings "-report or -corners"]
    set corner [dict get $settings SIGNOFF_CORNER]
    set folder [file normalize [dict get $settings SIGNOFF_DIR]]
    set runs [dict create $corner [list $folder [dict get $settings SIGNOFF_VDD] \
        [list [dict get $settings SIGNOFF_HEADER] [dict get $settings SIGNOFF_NETLIST]] ""]]
    set result [dict get [measure $runs [expr {min(2, [ngspice::workers])}]] $corner]
    puts -nonewline [report [dict get $result figures] [dict get $result cases] [dict get $result failures]]
    if {[llength [dict get $result failures]]} {
        error [join [dict get $result failures] \n]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {rstage::main $::argv} message]} {
        puts stderr "rstage: $message"
        exit 1
    }
    exit 0
}
