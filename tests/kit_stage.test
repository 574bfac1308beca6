package require tcltest 2.5
namespace import ::tcltest::*

namespace eval kit_stage_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build kit_stage_test]
}
source [file join $kit_stage_test::root bench kit_stage.tcl]
file mkdir $kit_stage_test::folder

proc kit_stage_test::sample {name} {
    variable root
    set channel [open [file join $root tests cases kit_stage_$name.out]]
    set text [read $channel]
    close $channel
    return $text
}

proc kit_stage_test::written {name text} {
    variable folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# One printed line of a saved sw_rstage run replaced by another.
proc kit_stage_test::edited {name line replacement} {
    set text [sample $name]
    if {![regexp -line -indices "^$line = \\S+\$" $text where]} {
        error "no line $line in the $name sample"
    }
    string replace $text {*}$where $replacement
}

# sw_rstage's figures of the saved tt run, with some values changed
proc kit_stage_test::rstage_figures {{changes {}}} {
    set values [dict merge [kit_stage::values [sample rstage_measure_good] [kit_stage::names]] \
        [kit_stage::values [sample rstage_leak_good] [kit_stage::leak_names]]]
    kit_stage::figures [dict merge $values $changes] 1.2
}

# a project root under build/ holding only the LEF files given: {path text ...}
proc kit_stage_test::lef_root {name files} {
    variable folder
    set top [file join $folder $name]
    file delete -force $top
    foreach {path text} $files {
        file mkdir [file join $top [file dirname $path]]
        set channel [open [file join $top $path] w]
        puts -nonewline $channel $text
        close $channel
    }
    file mkdir $top
    return $top
}

# figures of the saved tt run, with some values changed
proc kit_stage_test::figures {{changes {}}} {
    set values [dict merge [kit_stage::values [sample measure_good] [kit_stage::names]] \
        [kit_stage::values [sample leak_good] [kit_stage::leak_names]]]
    kit_stage::figures [dict merge $values $changes] 1.2
}

proc kit_stage_test::tt_liberty {} {
    set setting [dict get [ngspice::corners] tt]
    liberty::kit_file [ngspice::kit] [dict get $setting supply] [dict get $setting temperature]
}

# The truth table at tt on the kit's cell netlist, with a stage from the file
# given. Returns the steps that went wrong.
proc kit_stage_test::truth {name stage {kind kit}} {
    variable folder
    set library [file join [ngspice::kit] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file readable $library]} {
        error "cannot read the kit's cell netlist $library"
    }
    set run [file join $folder $name]
    file delete -force $run
    file mkdir $run
    set header [written $name.header.spice [ngspice::header tt]\n]
    set includes [list ".include \"$header\"" ".include \"$library\""]
    if {$kind eq "rstage"} {
        variable root
        lappend includes ".include \"[file join $root build xschem sw_rstage.spice]\""
    }
    lappend includes ".include \"$stage\""
    written [file join $name truth.cir] [kit_stage::truth_deck "kit cell netlist at tt" $includes $kind]
    set output [ngspice::run $run truth.log {ngspice -b truth.cir}]
    kit_stage::truth_check [kit_stage::values $output [kit_stage::truth_names]] \
        [dict get [ngspice::corners] tt supply]
}

# bench output

test kit_stage-1.1 {the delay deck's output gives every figure} -body {
    set values [kit_stage::values [kit_stage_test::sample measure_good] [kit_stage::names]]
    list [dict size $values] [dict get $values ring_fall_ps] [dict get $values cap_energy_rise_fj]
} -result {14 291.6286 40.27231}

test kit_stage-1.2 {a missing delay fails} -body {
    kit_stage::values [kit_stage_test::sample measure_missing] [kit_stage::names]
} -returnCodes error -result {no cap_rise_ps in the output}

test kit_stage-1.3 {a garbled delay fails} -body {
    kit_stage::values [kit_stage_test::sample measure_garbled] [kit_stage::names]
} -returnCodes error -result {ring_fall_ps printed as '2.9162.86e+02'}

test kit_stage-1.4 {an ngspice error fails although every figure is there} -body {
    kit_stage::values [kit_stage_test::sample measure_error] [kit_stage::names]
} -returnCodes error -result {ngspice reported: Error: measure  cap_rise  trig(TARG) : out of interval}

test kit_stage-1.5 {the leakage deck's output gives every state} -body {
    set values [kit_stage::values [kit_stage_test::sample leak_good] [kit_stage::leak_names]]
    list [dict size $values] [dict get $values supply_hold_f0r0_y0_pw] [dict get $values input_reset_ld0_pw]
} -result {18 534.4321 125.7206}

test kit_stage-1.6 {a missing leakage figure fails} -body {
    kit_stage::values [kit_stage_test::sample leak_missing] [kit_stage::leak_names]
} -returnCodes error -result {no input_reset_ld1_pw in the output}

test kit_stage-1.7 {a nan leakage fails} -body {
    kit_stage::values [kit_stage_test::sample leak_nan] [kit_stage::leak_names]
} -returnCodes error -result {supply_hold_f1r1_y1_pw printed as 'nan'}

test kit_stage-1.8 {a figure printed twice fails} -body {
    set text [kit_stage_test::sample leak_good]
    kit_stage::values "$text\nlevel_reset_ld0_v = 0.0\n" [kit_stage::leak_names]
} -returnCodes error -result {level_reset_ld0_v printed twice}

# figures and their checks

test kit_stage-2.1 {leakage is the stage's supply and its inputs, worst named} -body {
    set figures [kit_stage_test::figures]
    list [dict get $figures worst] [format %.2f [dict get $figures leakage reset_ld0]] \
        [format %.2f [dict get $figures supply reset_ld0]]
} -result {reset_ld0 634.54 508.82}

test kit_stage-2.2 {a hold state that settles on the other rail fails} -body {
    kit_stage_test::figures {level_hold_f1r1_y0_v 1.2}
} -returnCodes error -result {state hold_f1r1_y0: Y settled at 1.200 V, not low}

test kit_stage-2.3 {a state just inside a tenth of the supply from its rail passes} -body {
    dict get [kit_stage_test::figures {level_reset_ld1_v 1.081}] worst
} -result reset_ld0

test kit_stage-2.4 {a state just past a tenth of the supply from its rail fails} -body {
    kit_stage_test::figures {level_reset_ld1_v 1.079}
} -returnCodes error -result {state reset_ld1: Y settled at 1.079 V, not high}

test kit_stage-2.5 {an R edge inside an energy window fails} -body {
    kit_stage_test::figures {cap_clear_between_ps -12.5}
} -returnCodes error -result {an R edge of the cap load lies 12.5 ps inside an energy window}

test kit_stage-2.6 {a supply that takes current in fails} -body {
    kit_stage_test::figures {supply_hold_f0r0_y1_pw -3.0}
} -returnCodes error -result {state hold_f0r0_y1: the stage's supply delivers -3.0 pW}

test kit_stage-2.7 {a negative delay fails} -body {
    kit_stage_test::figures {ring_rise_ps -4.0}
} -returnCodes error -result {ring_rise_ps is -4.0, not a delay}

# Liberty cross-check

test kit_stage-4.1 {Liberty functions} -body {
    list [kit_stage::logic {!((A1+A2)*B1)} {A1 0 A2 1 B1 1}] \
        [kit_stage::logic {(!S*A0)+(S*A1)} {A0 1 A1 0 S 0}] \
        [kit_stage::logic {A&!Y} {A 1 Y 1}]
} -result {0 1 0}

test kit_stage-4.2 {a function naming an unknown pin fails} -body {
    kit_stage::logic {A*C} {A 1 B 0}
} -returnCodes error -result {'A*C' names C, which has no value}

test kit_stage-4.3 {a function with a sign it cannot read fails} -body {
    kit_stage::logic {A^B} {A 1 B 0}
} -returnCodes error -result {cannot read '^' in 'A^B'}

test kit_stage-4.4 {state leakage sums of the kit Liberty at tt} -body {
    set sums [kit_stage::liberty_leakage [kit_stage_test::tt_liberty] [kit_stage::instances]]
    dict map {state value} $sums {format %.2f $value}
} -result {cells 598.48 hold_f0r0_y0 588.58 hold_f0r0_y1 567.15 hold_f1r1_y0 651.93 hold_f1r1_y1 605.51 reset_ld0 683.46 reset_ld1 591.73}

test kit_stage-4.5 {a state that the stage cannot hold fails} -body {
    set library [libread::load [kit_stage_test::tt_liberty] {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_o21ai_1 sg13g2_mux2_1}]
    set instances [kit_stage::instances]
    kit_stage::resolve $library $instances [kit_stage::ports [kit_stage::cells $instances]] {1 0 0 0 1}
} -returnCodes error -result {xload drives Y to 0 against its held 1}

test kit_stage-4.6 {an instance with a net too few fails} -body {
    set library [libread::load [kit_stage_test::tt_liberty] {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_o21ai_1 sg13g2_mux2_1}]
    set instances [lreplace [kit_stage::instances] 1 1 {xboth {both fb VDD VSS} sg13g2_nand2_1}]
    kit_stage::resolve $library $instances [kit_stage::ports [kit_stage::cells $instances]] {0 0 0 0 0}
} -returnCodes error -result {xboth has 4 nets, and sg13g2_nand2_1 has 5 ports}

test kit_stage-4.7 {bench just below the Liberty by the factor passes} -body {
    format %.3f [kit_stage::leakage_check {a 100.0 b 80.1} {a 100.0 b 100.0}]
} -result 1.248

test kit_stage-4.8 {bench just past the factor below the Liberty fails} -body {
    kit_stage::leakage_check {a 100.0 b 79.9} {a 100.0 b 100.0}
} -returnCodes error -result {leakage against the kit Liberty beyond a factor of 1.25: b 79.9 pW against 100 pW}

test kit_stage-4.9 {bench just past the factor above the Liberty fails} -body {
    kit_stage::leakage_check {a 125.1 b 100.0} {a 100.0 b 100.0}
} -returnCodes error -result {leakage against the kit Liberty beyond a factor of 1.25: a 125.1 pW against 100 pW}

test kit_stage-4.10 {bench just above the Liberty by the factor passes} -body {
    format %.3f [kit_stage::leakage_check {a 124.9 b 100.0} {a 100.0 b 100.0}]
} -result 1.249

test kit_stage-4.11 {a zero leakage fails} -body {
    kit_stage::leakage_check {a 0.0} {a 100.0}
} -returnCodes error -result {state a: leakage 0.0 pW against 100.0 pW from the Liberty}

# area

test kit_stage-5.1 {area from the kit's LEF} -body {
    lmap value [kit_stage::area [kit_stage::instances]] {format %.2f $value}
} -result {12.48 3.78 47.17}

test kit_stage-5.2 {a cell missing from the LEF fails} -body {
    set lef [kit_stage_test::written missing.lef \
        "MACRO sg13g2_inv_1\n  SIZE 1.44 BY 3.78 ;\nEND sg13g2_inv_1\n"]
    kit_stage::area [kit_stage::instances] $lef
} -returnCodes error -result {missing.lef has no MACRO sg13g2_nand2_1}

test kit_stage-5.3 {a stage netlist without the subcircuit fails} -body {
    kit_stage::instances [kit_stage_test::written other.sp ".subckt other A Y\nx1 Y A VDD VSS sg13g2_inv_1\n.ends\n"]
} -returnCodes error -match glob -result {*other.sp holds no instance in a subcircuit kit_stage}

# truth table in ngspice

test kit_stage-6.1 {the stage follows the C-element table, and LD under RST} -body {
    kit_stage_test::truth good $kit_stage::stage
} -result {}

test kit_stage-6.2 {a stage with the multiplexer inputs swapped fails the table} -body {
    set channel [open $kit_stage::stage]
    set text [read $channel]
    close $channel
    set wrong [kit_stage_test::written swapped.sp [string map {"xload Y yc LD RST" "xload Y LD yc RST"} $text]]
    expr {[llength [kit_stage_test::truth swapped $wrong]] > 0}
} -result 1

test kit_stage-6.3 {a truth-table value off its rail is reported} -body {
    set values {}
    foreach name [kit_stage::truth_names] step $kit_stage::steps {
        lappend values $name [expr {[lindex $step 4] * 1.2}]
    }
    dict set values step_3_v 0.5
    kit_stage::truth_check $values 1.2
} -result {{step 3 (RST 0, LD 0, F 1, R 0): Y at 0.500 V, expected low}}

# sw_rstage beside the kit stage

test kit_stage-7.1 {the delay deck's output of sw_rstage gives every figure} -body {
    set values [kit_stage::values [kit_stage_test::sample rstage_measure_good] [kit_stage::names]]
    list [dict size $values] [dict get $values ring_fall_ps] [dict get $values cap_energy_rise_fj]
} -result {14 149.3136 35.89208}

test kit_stage-7.2 {a missing sw_rstage delay fails} -body {
    kit_stage::values [kit_stage_test::edited rstage_measure_good cap_rise_ps ""] [kit_stage::names]
} -returnCodes error -result {no cap_rise_ps in the output}

test kit_stage-7.3 {a garbled sw_rstage energy fails} -body {
    kit_stage::values [kit_stage_test::edited rstage_measure_good ring_energy_fall_fj \
        "ring_energy_fall_fj = 1.40.0566e+01"] [kit_stage::names]
} -returnCodes error -result {ring_energy_fall_fj printed as '1.40.0566e+01'}

test kit_stage-7.4 {a nan sw_rstage leakage fails} -body {
    kit_stage::values [kit_stage_test::edited rstage_leak_good supply_hold_f1r1_y0_pw \
        "supply_hold_f1r1_y0_pw = nan"] [kit_stage::leak_names]
} -returnCodes error -result {supply_hold_f1r1_y0_pw printed as 'nan'}

test kit_stage-7.5 {an sw_rstage level printed twice fails} -body {
    kit_stage::values [kit_stage_test::edited rstage_leak_good level_reset_ld1_v \
        "level_reset_ld1_v = 1.2\nlevel_reset_ld1_v = 1.2"] [kit_stage::leak_names]
} -returnCodes error -result {level_reset_ld1_v printed twice}

test kit_stage-7.6 {an ngspice error in sw_rstage's run fails} -body {
    kit_stage::values [kit_stage_test::edited rstage_measure_good ring_rise_ps \
        "ring_rise_ps = 1.460214e+02\nError: measure  ring_rise  trig(TARG) : out of interval"] [kit_stage::names]
} -returnCodes error -result {ngspice reported: Error: measure  ring_rise  trig(TARG) : out of interval}

test kit_stage-7.7 {sw_rstage's leakage and worst state from its saved run} -body {
    set figures [kit_stage_test::rstage_figures]
    list [dict get $figures worst] [format %.2f [dict get $figures leakage hold_f1r1_y0]]
} -result {hold_f1r1_y0 415.98}

test kit_stage-7.8 {an sw_rstage hold state on the other rail fails} -body {
    kit_stage_test::rstage_figures {level_hold_f0r0_y1_v 0.0}
} -returnCodes error -result {state hold_f0r0_y1: Y settled at 0.000 V, not high}

test kit_stage-7.9 {instances of sw_rstage with its K pins open} -body {
    list [kit_stage::dut rstage xdut_ring f_ring r_ring y_ring 0 0 supply_ring] \
        [kit_stage::dut kit xdut_ring f_ring r_ring y_ring 0 0 supply_ring]
} -result {{xdut_ring f_ring r_ring y_ring xdut_ring_ks xdut_ring_kz 0 0 supply_ring 0 sw_rstage} {xdut_ring f_ring r_ring y_ring 0 0 supply_ring 0 kit_stage}}

test kit_stage-7.10 {sw_rstage's decks include its netlist before the kit stage} -body {
    set deck [split [string map [list $kit_stage::stage STAGE] [kit_stage::deck tt /h.spice /n.spice rstage /r.spice]] \n]
    list [lsearch -all -inline -regexp $deck {^\.include}] [llength [lsearch -all -regexp $deck {sw_rstage$}]] \
        [llength [lsearch -all -regexp $deck {kit_stage$}]]
} -result {{{.include "/h.spice"} {.include "/n.spice"} {.include "/r.spice"} {.include "STAGE"}} 2 2}

test kit_stage-7.11 {sw_rstage's leakage deck sets Y alone} -body {
    lsearch -all -inline -regexp [split [kit_stage::leak_deck tt /h.spice /n.spice rstage /r.spice] \n] {^(\.nodeset|xdut)}
} -result {{xdut f r y xdut_ks xdut_kz rst ld supply 0 sw_rstage} {.nodeset v(y)={held*vdd}}}

test kit_stage-7.12 {sw_rstage follows the C-element table, and LD under RST} -body {
    kit_stage_test::truth rstage_good $kit_stage::stage rstage
} -result {}

test kit_stage-7.13 {a stage that is not one fails} -body {
    kit_stage::dut other x f r y rst ld vdd
} -returnCodes error -result {no stage 'other': kit or rstage}

# area of sw_rstage

test kit_stage-8.1 {the committed LEF before the built one} -body {
    set top [kit_stage_test::lef_root both {
        lef/sw_rstage.lef "MACRO sw_rstage\n  SIZE 13.44 BY 3.78 ;\nEND sw_rstage\n"
        build/lef/sw_rstage.lef "MACRO sw_rstage\n  SIZE 14.40 BY 3.78 ;\nEND sw_rstage\n"}]
    kit_stage::rstage_area $top
} -result {13.44 3.78 50.8032 lef/sw_rstage.lef}

test kit_stage-8.2 {the built LEF when none is committed} -body {
    set top [kit_stage_test::lef_root built {
        build/lef/sw_rstage.lef "MACRO sw_rstage\n  SIZE 14.40 BY 3.78 ;\nEND sw_rstage\n"}]
    lrange [kit_stage::rstage_area $top] 0 1
} -result {14.40 3.78}

test kit_stage-8.3 {no LEF of sw_rstage fails} -body {
    kit_stage::rstage_area [kit_stage_test::lef_root none {}]
} -returnCodes error -result {no LEF of sw_rstage: neither lef/sw_rstage.lef nor build/lef/sw_rstage.lef exists}

test kit_stage-8.4 {a LEF without a readable SIZE fails} -body {
    kit_stage::rstage_area [kit_stage_test::lef_root garbled {
        lef/sw_rstage.lef "MACRO sw_rstage\n  SIZE 13.44 BY ;\nEND sw_rstage\n"}]
} -returnCodes error -result {lef/sw_rstage.lef gives sw_rstage no readable SIZE}

test kit_stage-8.5 {a LEF of another cell fails} -body {
    kit_stage::rstage_area [kit_stage_test::lef_root other {
        lef/sw_rstage.lef "MACRO sw_norl\n  SIZE 13.44 BY 3.78 ;\nEND sw_norl\n"}]
} -returnCodes error -result {lef/sw_rstage.lef has no MACRO sw_rstage}

# comparison

proc kit_stage_test::results {} {
    set kit [kit_stage_test::figures]
    dict set kit rstage [kit_stage_test::rstage_figures]
    dict create tt $kit
}

test kit_stage-9.1 {comparison rows: area, then delay, energy and worst leakage} -body {
    set rows [kit_stage::comparison tt [kit_stage_test::results] {12.48 3.78 47.1744} {13.44 3.78 50.8032 lef/sw_rstage.lef}]
    list [llength $rows] [lindex $rows 0] [lindex $rows 2] [lindex $rows end]
} -result {11 {{Area (um2)} all 47.17 50.80 1.077} {{F to Y, Y falling (ps), kit ring load} tt 291.6 149.3 0.512} {{Leakage, worst state (pW)} tt 634.5 416.0 0.656}}

test kit_stage-9.2 {each stage's own worst state, whichever comes first} -body {
    set results [kit_stage_test::results]
    dict set results tt worst hold_f0r0_y0
    dict set results tt rstage worst reset_ld1
    lindex [kit_stage::comparison tt $results {12.48 3.78 47.1744} {13.44 3.78 50.8032 x}] end
} -result {{Leakage, worst state (pW)} tt 534.4 285.7 0.535}

test kit_stage-9.3 {a kit figure of zero has nothing to compare with} -body {
    kit_stage::ratio 0.0 1.0 "Energy at tt"
} -returnCodes error -result {Energy at tt of the kit stage is 0.0, which nothing can be compared with}

test kit_stage-9.4 {the page names sw_rstage's LEF and netlist} -body {
    set results [kit_stage_test::results]
    dict set results tt liberty [dict create cells 598.5 {*}[dict map {state value} [dict get $results tt leakage] {
        expr {$value * 1.1}}]]
    dict set results tt library sg13g2_stdcell_typ_1p20V_25C.lib
    dict set results tt xcheck 1.1
    dict set results tt cpu 9.0
    dict set results tt rstage cpu 10.0
    set text [regsub -all {\s+} [kit_stage::page_text tt $results {12.48 3.78 47.1744} "``make kit_stage``" abc1234 \
        {13.44 3.78 50.8032 build/lef/sw_rstage.lef} schematic] " "]
    list [regexp {Its area is the SIZE in build/lef/sw_rstage.lef, 13.44 um by 3.78 um} $text] \
        [regexp {xschem's schematic netlist, standing in for its extraction} $text] \
        [regexp {Leakage, worst state \(pW\) tt 634.5 416.0 0.656} $text]
} -result {1 1 1}

cleanupTests
