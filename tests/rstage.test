package require tcltest 2.5
namespace import ::tcltest::*

namespace eval rstage_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build rstage_test]
}
source [file join $rstage_test::root bench rstage.tcl]
file mkdir $rstage_test::folder

proc rstage_test::sample {name} {
    variable root
    set channel [open [file join $root tests cases rstage_$name.out]]
    set text [read $channel]
    close $channel
    return $text
}

proc rstage_test::written {name text} {
    variable folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc rstage_test::rounded {figures {names ""}} {
    if {$names eq ""} {
        set names [dict keys $figures]
    }
    set result {}
    foreach name $names {
        set value [dict get $figures $name]
        if {[string is double -strict $value]} {
            set value [format %.2f $value]
        }
        lappend result $name $value
    }
    return $result
}

# One printed line replaced by another: a missing, garbled, nan or repeated
# figure, or an ngspice error beside it.
proc rstage_test::edited {name line replacement} {
    set text [sample $name]
    if {![regexp -line -indices "^$line = \\S+\$" $text where]} {
        error "no line $line in the $name sample"
    }
    string replace $text {*}$where $replacement
}

# Reset figures with every case at its rail, loaded in 300 ps and released in
# 150 ps, then the given changes.
proc rstage_test::reset_values {args} {
    set values [dict create]
    dict for {case setting} $rstage::cases {
        lassign $setting ld before
        set rail [expr {$ld * 1200.0}]
        dict set values ${case}_high_max_mv [expr {$rail + 1}]
        dict set values ${case}_high_min_mv [expr {$rail - 1}]
        if {$ld != $before} {
            dict set values ${case}_load_ps 300.0
        }
        if {[rstage::fires $setting]} {
            dict set values ${case}_release_ps 150.0
            dict set values ${case}_end_mv [expr {1200.0 - $rail}]
        } else {
            dict set values ${case}_after_max_mv [expr {$rail + 1}]
            dict set values ${case}_after_min_mv [expr {$rail - 1}]
        }
    }
    foreach {name value} $args {
        if {![dict exists $values $name]} {
            error "no figure $name"
        }
        dict set values $name $value
    }
    return $values
}

proc rstage_test::reset {args} {
    rstage::reset_figures [reset_values {*}$args] 1.2
}

# Lead figures: each delay starts at its base and grows by its step from one
# lead to the next; K sits at its level.
proc rstage_test::lead_values {rise_step fall_step {ks_levels {412.0 412.0 412.0}}} {
    set values [dict create]
    foreach tag [dict keys $rstage::cells] {
        foreach lead [rstage::lead_tags] index {0 1 2} {
            dict set values ${tag}_rise_${lead}_ps [expr {140.0 + $index * $rise_step}]
            dict set values ${tag}_fall_${lead}_ps [expr {150.0 + $index * $fall_step}]
            dict set values ${tag}_ks_${lead}_mv [lindex $ks_levels $index]
            dict set values ${tag}_kz_${lead}_mv 456.0
        }
    }
    return $values
}

# Held-K changes of sw_rstage over sw_norl's drafting: sw_norl's free run
# grows by the drafting on both edges and its held run stays, while
# sw_rstage's held run changes by the given amount.
proc rstage_test::ratio_leads {drafting change} {
    set free [lead_values [expr {$drafting / 2.0}] [expr {$drafting / 2.0}]]
    set held [lead_values 0.0 0.0]
    foreach lead [rstage::lead_tags] index {0 1 2} {
        foreach edge {rise fall} base {140.0 150.0} {
            dict set held rstage_${edge}_${lead}_ps [expr {$base + $index * $change / 2.0}]
        }
    }
    rstage::lead_figures $free $held
}

# the row of signoff/swdraft.toml by this name: {figure min max}, none where
# it has no bound
proc rstage_test::row {name} {
    variable root
    set script {
import sys, tomllib
rows = [row for row in tomllib.load(open(sys.argv[1], "rb")).get("spec", []) if row["name"] == sys.argv[2]]
if len(rows) != 1:
    sys.exit(f"{len(rows)} rows named {sys.argv[2]}")
print(rows[0]["figure"], rows[0].get("min", "none"), rows[0].get("max", "none"))
}
    exec python3 -c $script [file join $root signoff swdraft.toml] $name
}

# whether a value meets the row, as printed by the bench
proc rstage_test::meets {name value} {
    lassign [row $name] figure low high
    set value [format %.4g $value]
    expr {($low eq "none" || $value >= $low) && ($high eq "none" || $value <= $high)}
}

# a figures dict of one corner for the page, from the saved runs
proc rstage_test::page_result {{drafting 0.2}} {
    variable root
    set reset [rstage::reset_figures [rstage::parse [sample reset_good] [rstage::reset_names]] 1.2]
    set delays [rstage::parse [sample delay_good] [rstage::delay_names]]
    lassign [rstage::figures $reset $delays [lead_values $drafting 0.1] [lead_values 0.0 0.0]] figures cases failures
    set channel [open [file join $root tests cases nor_rstage_good.out]]
    set nor [nor_stage::parse [read $channel] 25]
    close $channel
    dict create figures $figures cases $cases failures $failures nor $nor cpu 60.0
}

# delay deck output

test rstage-parse-good {delay deck, tt} -body {
    rstage_test::rounded [rstage::parse [rstage_test::sample delay_good] [rstage::delay_names]]
} -result {norl_rise_ps 142.69 norl_fall_ps 154.12 rstage_rise_ps 138.62 rstage_fall_ps 141.79}

test rstage-parse-missing {one figure not printed} -body {
    rstage::parse [rstage_test::sample delay_missing] [rstage::delay_names]
} -returnCodes error -result {rstage_fall_ps missing}

test rstage-parse-garbled {garbled number} -body {
    rstage::parse [rstage_test::sample delay_garbled] [rstage::delay_names]
} -returnCodes error -result {garbled value: rstage_rise_ps = 1.386O15e+02}

test rstage-parse-nan {nan value} -body {
    rstage::parse [rstage_test::sample delay_nan] [rstage::delay_names]
} -returnCodes error -result {garbled value: norl_fall_ps = nan}

test rstage-parse-twice {one figure printed twice} -body {
    rstage::parse [rstage_test::sample delay_twice] [rstage::delay_names]
} -returnCodes error -result {norl_rise_ps printed twice}

test rstage-parse-error {failed measure beside good values} -body {
    rstage::parse [rstage_test::sample delay_error] [rstage::delay_names]
} -returnCodes error -match glob -result {ngspice reported: Error: measure  rstage_rise *}

# reset deck output

test rstage-reset-good {tt run of the reset deck} -body {
    set figures [rstage::reset_figures [rstage::parse [rstage_test::sample reset_good] [rstage::reset_names]] 1.2]
    rstage_test::rounded $figures
} -result {load_ps 272.71 load_case ld0_y1_fr01 high_pct 5.20 high_case ld0_y1_fr01 release_rise_ps 152.84 release_fall_ps 133.53 end_pct 0.00 end_case ld0_y1_fr01 after_pct 2.58 after_case ld1_y1_fr01}

test rstage-reset-missing {reset deck output without one case's release} -body {
    rstage::parse [rstage_test::edited reset_good ld0_y1_fr01_release_ps ""] [rstage::reset_names]
} -returnCodes error -result {ld0_y1_fr01_release_ps missing}

test rstage-reset-garbled {reset deck output with a garbled level} -body {
    rstage::parse [rstage_test::edited reset_good ld1_y1_fr11_after_max_mv "ld1_y1_fr11_after_max_mv = 1.2O1e+03"] \
        [rstage::reset_names]
} -returnCodes error -result {garbled value: ld1_y1_fr11_after_max_mv = 1.2O1e+03}

test rstage-reset-nan {reset deck output with a nan load time} -body {
    rstage::parse [rstage_test::edited reset_good ld1_y0_fr10_load_ps "ld1_y0_fr10_load_ps = nan"] [rstage::reset_names]
} -returnCodes error -result {garbled value: ld1_y0_fr10_load_ps = nan}

test rstage-reset-twice {reset deck output with a level printed twice} -body {
    rstage::parse [rstage_test::edited reset_good ld0_y0_fr00_high_min_mv \
        "ld0_y0_fr00_high_min_mv = -1.0e+01\nld0_y0_fr00_high_min_mv = -1.0e+01"] [rstage::reset_names]
} -returnCodes error -result {ld0_y0_fr00_high_min_mv printed twice}

test rstage-reset-error {reset deck output with a failed measure} -body {
    rstage::parse [rstage_test::edited reset_good ld1_y0_fr10_end_mv \
        "Error: measure  ld1_y0_fr10_end  find(AT) : out of interval"] [rstage::reset_names]
} -returnCodes error -result {ngspice reported: Error: measure  ld1_y0_fr10_end  find(AT) : out of interval}

# lead deck output

test rstage-lead-good {tt run of the lead deck with K free} -body {
    set values [rstage::parse [rstage_test::sample lead_good] [rstage::lead_names]]
    list [dict size $values] [dict get $values norl_rise_050_ps] [dict get $values rstage_ks_150_mv]
} -result {24 199.9743 397.3597}

test rstage-lead-missing {lead deck output without one K level} -body {
    rstage::parse [rstage_test::edited lead_good rstage_kz_100_mv ""] [rstage::lead_names]
} -returnCodes error -result {rstage_kz_100_mv missing}

test rstage-lead-garbled {lead deck output with a garbled delay} -body {
    rstage::parse [rstage_test::edited lead_good norl_fall_150_ps "norl_fall_150_ps = 2.06.1833e+02"] [rstage::lead_names]
} -returnCodes error -result {garbled value: norl_fall_150_ps = 2.06.1833e+02}

test rstage-lead-nan {lead deck output with a nan delay} -body {
    rstage::parse [rstage_test::edited lead_good rstage_rise_050_ps "rstage_rise_050_ps = nan"] [rstage::lead_names]
} -returnCodes error -result {garbled value: rstage_rise_050_ps = nan}

test rstage-lead-twice {lead deck output with a delay printed twice} -body {
    rstage::parse [rstage_test::edited lead_good norl_rise_100_ps \
        "norl_rise_100_ps = 2.003333e+02\nnorl_rise_100_ps = 2.003333e+02"] [rstage::lead_names]
} -returnCodes error -result {norl_rise_100_ps printed twice}

test rstage-lead-error {lead deck output with a too small timestep} -body {
    rstage::parse [rstage_test::edited lead_good rstage_fall_150_ps \
        "doAnalyses: TRAN:  Timestep too small; time = 4.1245e-09, timestep = 6.25e-25"] [rstage::lead_names]
} -returnCodes error -result {ngspice reported: doAnalyses: TRAN:  Timestep too small; time = 4.1245e-09, timestep = 6.25e-25}

test rstage-spread-orders {largest and smallest in either order} -body {
    list [rstage::spread {3.0 1.0 2.0}] [rstage::spread {1.0 2.0 3.0}]
} -result {2.0 2.0}

test rstage-high-first {farthest from LD in the first case} -body {
    dict get [rstage_test::reset ld1_y0_fr10_high_min_mv 1150.0] high_case
} -result ld1_y0_fr10

test rstage-high-last {farthest from LD in the last case} -body {
    dict get [rstage_test::reset ld0_y0_fr10_high_max_mv 50.0] high_case
} -result ld0_y0_fr10

test rstage-high-overshoot {above the rail counts as well as below it} -body {
    rstage_test::rounded [rstage_test::reset ld1_y1_fr11_high_max_mv 1260.0] {high_pct high_case}
} -result {high_pct 5.00 high_case ld1_y1_fr11}

test rstage-load-first {slowest load in the first loading case} -body {
    rstage_test::rounded [rstage_test::reset ld1_y0_fr10_load_ps 400.0] {load_ps load_case}
} -result {load_ps 400.00 load_case ld1_y0_fr10}

test rstage-load-last {slowest load in the last loading case} -body {
    rstage_test::rounded [rstage_test::reset ld0_y1_fr11_load_ps 400.0] {load_ps load_case}
} -result {load_ps 400.00 load_case ld0_y1_fr11}

test rstage-after-first {farthest after release in the first holding case} -body {
    dict get [rstage_test::reset ld1_y1_fr11_after_min_mv 1100.0] after_case
} -result ld1_y1_fr11

test rstage-after-last {farthest after release in the last holding case} -body {
    dict get [rstage_test::reset ld0_y0_fr10_after_min_mv -40.0] after_case
} -result ld0_y0_fr10

test rstage-end-first {farther from its new rail in the first firing case} -body {
    rstage_test::rounded [rstage_test::reset ld1_y0_fr10_end_mv 60.0 ld0_y1_fr01_end_mv 1176.0] {end_pct end_case}
} -result {end_pct 5.00 end_case ld1_y0_fr10}

test rstage-end-last {farther from its new rail in the last firing case} -body {
    rstage_test::rounded [rstage_test::reset ld1_y0_fr10_end_mv 24.0 ld0_y1_fr01_end_mv 1140.0] {end_pct end_case}
} -result {end_pct 5.00 end_case ld0_y1_fr01}

test rstage-release-edges {each firing case gives its edge} -body {
    rstage_test::rounded [rstage_test::reset ld1_y0_fr10_release_ps 120.0 ld0_y1_fr01_release_ps 160.0] \
        {release_rise_ps release_fall_ps}
} -result {release_rise_ps 160.00 release_fall_ps 120.00}

# the rows' limits on the bench's figures

test rstage-rows-printed {every rstage row names a figure that the bench prints} -body {
    set result [rstage_test::page_result]
    set printed [rstage::report [dict get $result figures] [dict get $result cases] {}]
    set absent {}
    foreach name {rstage_reset_high rstage_release_fired rstage_release_held rstage_load rstage_release_rise
            rstage_release_fall rstage_lead rstage_held_rise_ratio rstage_held_fall_ratio rstage_held_rise_change
            rstage_held_fall_change rstage_norl_drafting_rise rstage_norl_drafting_fall} {
        set figure [lindex [rstage_test::row $name] 0]
        if {![regexp -line "^[string range $figure 7 end] = " $printed]} {
            lappend absent $name
        }
    }
    set absent
} -result {}

test rstage-high-inside {Y 9.9 % of VDD from LD while RST is high meets its row} -body {
    rstage_test::meets rstage_reset_high [dict get [rstage_test::reset ld1_y1_fr11_high_min_mv 1081.2] high_pct]
} -result 1

test rstage-high-outside {Y 10.1 % of VDD from LD while RST is high fails its row} -body {
    rstage_test::meets rstage_reset_high [dict get [rstage_test::reset ld0_y1_fr11_high_max_mv 121.2] high_pct]
} -result 0

test rstage-fired-inside {falling Y ends 9.9 % of VDD above VSS and meets its row} -body {
    rstage_test::meets rstage_release_fired [dict get [rstage_test::reset ld1_y0_fr10_end_mv 118.8] end_pct]
} -result 1

test rstage-fired-outside {falling Y ends 10.1 % of VDD above VSS and fails its row} -body {
    rstage_test::meets rstage_release_fired [dict get [rstage_test::reset ld1_y0_fr10_end_mv 121.2] end_pct]
} -result 0

test rstage-rise-fired-inside {rising Y ends 9.9 % of VDD below VDD and meets its row} -body {
    rstage_test::meets rstage_release_fired [dict get [rstage_test::reset ld0_y1_fr01_end_mv 1081.2] end_pct]
} -result 1

test rstage-rise-fired-outside {rising Y ends 10.1 % of VDD below VDD and fails its row} -body {
    rstage_test::meets rstage_release_fired [dict get [rstage_test::reset ld0_y1_fr01_end_mv 1078.8] end_pct]
} -result 0

test rstage-held-release-inside {held Y 9.9 % of VDD from its rail after RST falls meets its row} -body {
    rstage_test::meets rstage_release_held [dict get [rstage_test::reset ld0_y0_fr00_after_max_mv 118.8] after_pct]
} -result 1

test rstage-held-release-outside {held Y 10.1 % of VDD from its rail after RST falls fails its row} -body {
    rstage_test::meets rstage_release_held [dict get [rstage_test::reset ld1_y1_fr11_after_min_mv 1078.8] after_pct]
} -result 0

test rstage-ratio-inside {held change 0.99 of sw_norl's drafting meets its row} -body {
    rstage_test::meets rstage_held_rise_ratio [rstage::ratio [rstage_test::ratio_leads 0.5 -0.495] rise]
} -result 1

test rstage-ratio-outside {held change 1.01 of sw_norl's drafting fails its row} -body {
    rstage_test::meets rstage_held_fall_ratio [rstage::ratio [rstage_test::ratio_leads 0.5 0.505] fall]
} -result 0

# ratio

test rstage-ratio-size {a held change of either sign counts by its size} -body {
    list [format %.3f [rstage::ratio [rstage_test::ratio_leads 0.5 -0.2] rise]] \
        [format %.3f [rstage::ratio [rstage_test::ratio_leads 0.5 0.2] rise]]
} -result {0.400 0.400}

test rstage-ratio-zero {no drafting of sw_norl leaves the ratio without a value} -body {
    rstage::ratio [rstage_test::ratio_leads 0.0 0.1] rise
} -returnCodes error -result {sw_norl does not draft on the rise edge (natural drafting 0.000 ps), so rstage_held_rise_ratio has no value}

test rstage-ratio-negative {sw_norl faster at longer leads leaves the ratio without a value} -body {
    rstage::ratio [rstage_test::ratio_leads -0.3 0.1] fall
} -returnCodes error -result {sw_norl does not draft on the fall edge (natural drafting -0.300 ps), so rstage_held_fall_ratio has no value}

test rstage-ratio-failure {a ratio without a value is not printed and its failure is} -body {
    set result [rstage_test::page_result 0.0]
    set text [rstage::report [dict get $result figures] [dict get $result cases] [dict get $result failures]]
    list [regexp -line {^rstage_held_rise_ratio = } $text] [regexp -line {^rstage_held_fall_ratio = } $text] \
        [lsearch -inline -regexp [split $text \n] {^failed: }]
} -result {0 1 {failed: sw_norl does not draft on the rise edge (natural drafting 0.000 ps), so rstage_held_rise_ratio has no value}}

# lead

test rstage-lead {11/3 of the mean F to Y delay of sw_rstage} -body {
    format %.2f [rstage::lead {norl_rise_ps 1.0 norl_fall_ps 1.0 rstage_rise_ps 130.0 rstage_fall_ps 140.0}]
} -result 495.00

test rstage-levels {K of the free run at the middle lead} -body {
    set free [rstage_test::lead_values 0.1 0.1 {430.0 413.0 400.0}]
    dict get [rstage::levels $free] rstage
} -result {ks 0.413 kz 0.456}

test rstage-drafting {change with K free less change with K held} -body {
    set figures [rstage::lead_figures [rstage_test::lead_values 0.2 0.1] [rstage_test::lead_values -0.5 0.0]]
    rstage_test::rounded $figures {norl_free_rise_change_ps norl_held_rise_change_ps norl_drafting_rise_ps \
        rstage_drafting_fall_ps}
} -result {norl_free_rise_change_ps 0.40 norl_held_rise_change_ps -1.00 norl_drafting_rise_ps 1.40 rstage_drafting_fall_ps 0.20}

test rstage-held-inside {held KS moves 1.9 mV between the leads} -body {
    set figures [rstage::lead_figures [rstage_test::lead_values 0.2 0.1] \
        [rstage_test::lead_values -0.5 0.0 {412.0 413.9 413.0}]]
    rstage_test::rounded $figures norl_held_rise_change_ps
} -result {norl_held_rise_change_ps -1.00}

test rstage-held-outside {held KS moves 2.1 mV between the leads} -body {
    rstage::lead_figures [rstage_test::lead_values 0.2 0.1] [rstage_test::lead_values -0.5 0.0 {414.1 413.0 412.0}]
} -returnCodes error -result {KS of sw_norl is not held: it moves 2.10 mV between the leads}

# decks

test rstage-pwl {inverted source for a stage input} -body {
    rstage::pwl 1 {1e-9 0 3e-9 1}
} -result {pwl(0 0 1e-09 0 1.02e-09 {vdd} 3e-09 {vdd} 3.02e-09 0)}

test rstage-deck-free {no source on K with K free} -body {
    lsearch -all -inline -regexp [split [rstage::lead_deck {header.spice} 500.0 {}] \n] {^([bvs]k[sz]_|\.model)}
} -result {}

test rstage-deck-held {each K through a switch closed during its wait} -body {
    set deck [rstage::lead_deck {header.spice} 500.0 {norl {ks 0.41 kz 0.45} rstage {ks 0.42 kz 0.46}}]
    lsearch -all -inline -regexp [split $deck \n] {^([bvs]k[sz]_norl|\.model)}
} -result {{.model hold sw vt={0.9*vdd} vh={0.005*vdd} ron=1k roff=1e12} {bks_norl ks_wait_norl 0 v=min(v(f_norl), v(r_norl))} {vks_norl ks_source_norl 0 0.41} {sks_norl ks_source_norl ks_norl ks_wait_norl 0 hold} {bkz_norl kz_wait_norl 0 v=v(vdd) - max(v(f_norl), v(r_norl))} {vkz_norl kz_source_norl 0 0.45} {skz_norl kz_source_norl kz_norl kz_wait_norl 0 hold}}

test rstage-deck-leads {F edges at half, one and one and a half leads after R} -body {
    set deck [rstage::lead_deck {header.spice} 500.0 {}]
    regexp -line {^vforward_norl \S+ 0 pwl\((.*)\)$} $deck -> forward
    regexp -line {^vreverse_norl \S+ 0 pwl\((.*)\)$} $deck -> reverse
    set gaps {}
    foreach {time level} [lrange $forward 2 end] {reverse_time reverse_level} [lrange $reverse 2 end] {
        lappend gaps [format %.0f [expr {($time - $reverse_time) * 1e12}]]
    }
    lsort -unique -integer $gaps
} -result {250 500 750}

test rstage-deck-steps {each deck at its own print step} -body {
    set includes {header.spice netlist.spice}
    lmap deck [list [rstage::reset_deck $includes] [rstage::delay_deck $includes] \
            [rstage::lead_deck $includes 500.0 {}]] {
        regexp -line -inline {^\.tran .*$} $deck
    }
} -result {{{.tran 10p 6.1e-09}} {{.tran 5p 5.8e-09}} {{.tran 2p 8.7e-09}}}

test rstage-deck-reset {a RST driver, an LD source and a start state a case} -body {
    set deck [split [rstage::reset_deck {header.spice netlist.spice}] \n]
    list [llength [lsearch -all -regexp $deck {^xreset_}]] [llength [lsearch -all -regexp $deck {^vload_}]] \
        [llength [lsearch -all -regexp $deck {^\.ic }]] [lsearch -inline -regexp $deck {^x_ld0_y1_fr01 }]
} -result {8 8 8 {x_ld0_y1_fr01 f_ld0_y1_fr01 r_ld0_y1_fr01 y_ld0_y1_fr01 ks_ld0_y1_fr01 kz_ld0_y1_fr01 rst_ld0_y1_fr01 ld_ld0_y1_fr01 vdd 0 sw_rstage}}

test rstage-reset-times {RST falls after the last pair has settled} -body {
    lmap time [rstage::reset_times] {format %.2f [expr {$time * 1e9}]}
} -result {2.20 5.10 6.10}

# report and page

test rstage-report-digits {figures with four significant digits} -body {
    rstage::report {load_ps 272.7067 rstage_held_rise_change_ps -0.00031 rstage_held_rise_ratio 0.000151} \
        {load a high b end c after d} {}
} -result {load_ps = 272.7
rstage_held_rise_change_ps = -0.00031
rstage_held_rise_ratio = 0.000151
slowest load: a
farthest from LD while RST is high: b
farthest from its new rail after firing on RST: c
farthest from its rail while held after RST falls: d
}

test rstage-page-none {a ratio without a value reads none, with its reason} -body {
    set text [rstage::page_text tt [dict create tt [rstage_test::page_result 0.0]] "``make rstage``" abc1234 \
        {sw_norl extracted sw_rstage schematic}]
    set words [regsub -all {\s+} $text " "]
    list [regexp -line {^tt +rise +.* none$} $text] [regexp {At tt sw_norl does not draft on the rise edge} $words] \
        [regexp {sw_rstage from xschem's schematic netlist, standing in for its extraction} $words]
} -result {1 1 1}

test rstage-page-ratio {a ratio with a value is shown} -body {
    set text [rstage::page_text tt [dict create tt [rstage_test::page_result 0.2]] "``make rstage``" abc1234 \
        {sw_norl extracted sw_rstage extracted}]
    list [lindex [regexp -line -inline {^tt +rise +.*$} $text] 0] [regexp {At tt sw_norl does not draft} $text]
} -result {{tt      rise  0.400              0.000              0.400                  0.400                0.000                0.000} 0}

test rstage-shown-zero {a value that rounds to zero has no sign} -body {
    list [rstage::shown {a -0.0004} a %.3f] [rstage::shown {a -0.0006} a %.3f] [rstage::shown {a 0.0004} a %.3f] \
        [rstage::shown {a 1.0} b %.3f]
} -result {0.000 -0.001 0.000 none}

test rstage-main-outside {outside signoff without options} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
} -body {
    rstage::main {}
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set: run under signoff, or give -report or -corners}

cleanupTests
