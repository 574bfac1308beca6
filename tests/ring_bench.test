package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ring_bench_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build ring_bench_test]

    # One stage of a flat ring of ideal inverting C-elements: yb and Y are
    # nodes of 10 fF, each charged by a current towards its next level.
    variable stage {
bset$i VSS x${i}_yb I = $gain * ((v($f) > 0.6 && v($r) < 0.6) ? (1.2 - v(x${i}_yb)) : ((v($f) < 0.6 && v($r) > 0.6) ? -v(x${i}_yb) : 0))
cyb$i x${i}_yb VSS 10f
bout$i VSS $y I = 1e-4 * (1.2 - v(x${i}_yb) - v($y))
cy$i $y VSS 10f}
}
source [file join $ring_bench_test::root bench ring.tcl]
source [file join $ring_bench_test::root bench study.tcl]

proc ring_bench_test::write {name text} {
    variable folder
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc ring_bench_test::ring_text {cell ports {gain 1e-4}} {
    variable stage
    set lines [list ".subckt $cell $ports"]
    for {set i 0} {$i < 17} {incr i} {
        set f [expr {$i == 1 ? "Y0" : "y[expr {($i + 16) % 17}]"}]
        set r [expr {$i == 16 ? "Y0" : "y[expr {($i + 1) % 17}]"}]
        set y [expr {$i == 0 ? "Y0" : "y$i"}]
        lappend lines [subst -nocommands -nobackslashes $stage]
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

# lines of a deck that start with a keyword
proc ring_bench_test::lines {deck keyword} {
    lmap line [split $deck \n] {
        if {![string match "$keyword*" $line]} continue
        set line
    }
}

# ideal ring in ngspice: stage 0's VDD/2 crossings, and whether the guard ended the run
proc ring_bench_test::simulate {name laps gate_ps gain} {
    variable folder
    set run [file join $folder $name]
    file delete -force $run
    file mkdir $run
    set includes [list [write $name.header ".param vdd=1.2\n"] \
        [write $name.ring [ring_text sw_ring17c "Y0 VDD VSS" $gain]]]
    ring::check_nets [ring::read_text $includes] sw_ring17c
    ring::write [file join $run ring.cir] [ring::deck sw_ring17c $laps $gate_ps 1.2 $includes]
    set output [lindex [dict get [ngspice::pool [list [list $run ring.cir]] 1] $run] 0]
    ngspice::check $output

    # Values: holds index, time and the 17 Y nodes of each point, v(y0) first
    set channel [open [file join $run ring.raw]]
    set text [read $channel]
    close $channel
    set values [regexp -all -inline {\S+} [string range $text [string first Values: $text]+7 end]]
    set crossings 0
    set previous ""
    for {set i 0} {$i < [llength $values]} {incr i 19} {
        set time [lindex $values $i+1]
        set below [expr {[lindex $values $i+2] < 0.6}]
        if {$previous ne "" && $below != $previous} {
            incr crossings
        }
        set previous $below
    }
    set guard [expr {($laps + 2) * 17 * 20 * $gate_ps * 1e-12}]
    list $crossings [expr {abs($time - $guard) < 1e-15 ? "guard" : "edges"}]
}

# token pattern

test ring_bench-1.1 {three tokens go to stages 0, 6 and 12} -body {
    ring::places 17 3
} -result {0 6 12}

test ring_bench-1.2 {Y0 low and tokens where Y repeats, at 0, 6 and 12 only} -body {
    set levels [ring::levels 17 {0 6 12}]
    list [lindex $levels 0] [ring::holding $levels]
} -result {0 {0 6 12}}

test ring_bench-1.3 {an even token count is refused} -body {
    ring::places 17 2
} -returnCodes error -result {a ring of 17 inverting stages holds an even number of bubbles, so not 2 tokens}

test ring_bench-1.4 {four tokens, one past three, are refused} -body {
    ring::places 17 4
} -returnCodes error -result {a ring of 17 inverting stages holds an even number of bubbles, so not 4 tokens}

test ring_bench-1.5 {two token places cannot close the ring} -body {
    ring::levels 17 {0 6}
} -returnCodes error -result {a ring of 17 stages cannot hold tokens at 0 6 alone: closing it puts tokens at 0 6 16}

test ring_bench-1.6 {a token place past the last stage is refused} -body {
    ring::levels 17 {0 6 17}
} -returnCodes error -result {token place 17 is outside stages 0 to 16}

test ring_bench-1.7 {a repeated token place is refused} -body {
    ring::levels 17 {0 6 6}
} -returnCodes error -result {token places 0 6 6 repeat a stage}

# deck text

test ring_bench-2.1 {an .ic on Y and yb of every stage, at the token pattern} -body {
    set deck [ring::deck sw_ring17c 10 40 1.2 {header.spice ring.spice}]
    set levels {}
    foreach line [ring_bench_test::lines $deck .ic] i [intervals::indices 17] {
        set y [ring::node $i y]
        set yb [ring::node $i yb]
        lassign [split [string map {= " "} $line]] keyword node high node_b low
        if {$keyword ne ".ic" || $node ne $y || $node_b ne $yb} {
            error "stage $i: $line"
        }
        if {$high + $low != 1.2} {
            error "stage $i: Y and yb are not opposite: $line"
        }
        lappend levels [expr {$high > 0.6}]
    }
    list [llength [ring_bench_test::lines $deck .ic]] [ring::holding $levels]
} -result {17 {0 6 12}}

test ring_bench-2.2 {the ring's inner nets are flat} -body {
    lindex [ring_bench_test::lines [ring::deck sw_ring17c 10 40 1.2 {}] .ic] 5
} -result {.ic v(xring.y5)=0 v(xring.x5_yb)=1.2}

test ring_bench-2.3 {only the 17 Y nodes are saved and written} -body {
    set deck [ring::deck sw_ring17l 10 40 1.2 {}]
    set saved [lrange [lindex [ring_bench_test::lines $deck .save] 0] 1 end]
    set written [lrange [lindex [ring_bench_test::lines $deck write] 0] 2 end]
    list [llength [ring_bench_test::lines $deck .save]] [expr {$saved eq $written}] $saved
} -result {1 1 {v(y0) v(xring.y1) v(xring.y2) v(xring.y3) v(xring.y4) v(xring.y5) v(xring.y6) v(xring.y7) v(xring.y8) v(xring.y9) v(xring.y10) v(xring.y11) v(xring.y12) v(xring.y13) v(xring.y14) v(xring.y15) v(xring.y16)}}

test ring_bench-2.4 {the run ends at 3 (LAPS + 1) edges, guarded at (LAPS + 2) laps of 20 gate delays a stage} -body {
    set deck [ring::deck sw_ring17r 10 40 1.08 {}]
    list [ring_bench_test::lines $deck "while"] [ring_bench_test::lines $deck "tran"] \
        [ring_bench_test::lines $deck "stop"]
} -result {{{while edges < 33}} {{tran 10p 1.632e-07}} {{stop when v(y0) > 0.54}}}

test ring_bench-2.5 {a run of no laps is refused} -body {
    ring::deck sw_ring17c 0 40 1.2 {}
} -returnCodes error -result {laps must be a whole number of at least 1, not '0'}

test ring_bench-2.6 {the ring's ports in the bench's order pass} -body {
    ring::check_ports [ring_bench_test::ring_text sw_ring17c "Y0 VDD VSS"] sw_ring17c
} -result {}

test ring_bench-2.7 {a .subckt line in another order fails} -body {
    ring::check_ports [ring_bench_test::ring_text sw_ring17c "VDD Y0 VSS"] sw_ring17c
} -returnCodes error -result {sw_ring17c has ports 'VDD Y0 VSS', and the bench connects 'Y0 VDD VSS'}

test ring_bench-2.8 {ports on a continuation line are read} -body {
    ring::check_ports [string map {"Y0 VDD" "Y0\n+ VDD"} [ring_bench_test::ring_text sw_ring17c "Y0 VDD VSS"]] sw_ring17c
} -result {}

test ring_bench-2.9 {a netlist without the ring fails} -body {
    ring::check_ports [ring_bench_test::ring_text sw_ring17l "Y0 VDD VSS"] sw_ring17c
} -returnCodes error -result {the netlist defines no subcircuit sw_ring17c}

test ring_bench-2.10 {a missing netlist fails} -body {
    ring::read_text [list [file join $ring_bench_test::folder absent.spice]]
} -returnCodes error -match glob -result {cannot read the netlist *absent.spice}

test ring_bench-2.11 {a ring without the net x0_yb fails} -body {
    ring::check_nets [string map {x0_yb x0_ybb} [ring_bench_test::ring_text sw_ring17c "Y0 VDD VSS"]] sw_ring17c
} -returnCodes error -result {sw_ring17c has no net x0_yb to place a token on}

# cross-check comparison

test ring_bench-3.1 {largest difference in the first pair} -body {
    format %.4f [ring::xcheck_ps {{600 600 500} {601 600 500} {602 600 500}} {{600.4 600 500} {601 600.1 500} {602 600 500.2}}]
} -result 0.4000

test ring_bench-3.2 {largest difference in the last pair} -body {
    format %.4f [ring::xcheck_ps {{600 600 500} {601 600 500} {602 600 500}} {{600.2 600 500} {601 600.1 500} {602 600 500.4}}]
} -result 0.4000

test ring_bench-3.3 {a negative difference counts by its size} -body {
    format %.4f [ring::xcheck_ps {{600 600 500} {601 600 500}} {{600 599.3 500} {601 600 500.1}}]
} -result 0.7000

test ring_bench-3.4 {a differing pair count fails} -body {
    ring::xcheck_ps {{600 600 500} {601 600 500}} {{600 600 500}}
} -returnCodes error -result {the extractor found 2 lap pairs and ring_xcheck 1}

test ring_bench-3.5 {no pair on either side gives no figure} -body {
    ring::xcheck_ps {} {}
} -returnCodes error -result {no lap pair to compare}

test ring_bench-3.6 {numpy reading read in order} -body {
    ring::xcheck_read "passages = 7\npair 0 = 600.1 600 500\npair 1 = 601 6.0e2 499.9\n"
} -result {7 {{600.1 600.0 500.0} {601.0 600.0 499.9}}}

test ring_bench-3.7 {a garbled interval fails} -body {
    ring::xcheck_read "passages = 7\npair 0 = 600.1 60.0.0 500\n"
} -returnCodes error -result {unparsed line from ring_xcheck: pair 0 = 600.1 60.0.0 500}

test ring_bench-3.8 {a pair with two intervals fails} -body {
    ring::xcheck_read "passages = 7\npair 0 = 600.1 600\n"
} -returnCodes error -result {unparsed line from ring_xcheck: pair 0 = 600.1 600}

test ring_bench-3.9 {a pair out of order fails} -body {
    ring::xcheck_read "passages = 7\npair 1 = 600 600 500\n"
} -returnCodes error -result {unparsed line from ring_xcheck: pair 1 = 600 600 500}

test ring_bench-3.10 {a stray line fails} -body {
    ring::xcheck_read "passages = 7\nwarning: slow reader\npair 0 = 600 600 500\n"
} -returnCodes error -result {unparsed line from ring_xcheck: warning: slow reader}

test ring_bench-3.11 {no passage count fails} -body {
    ring::xcheck_read "pair 0 = 600 600 500\n"
} -returnCodes error -result {ring_xcheck printed no passages}

test ring_bench-3.12 {a missing interpreter for ring_xcheck fails} -setup {
    set saved [array get ::env PYTHON_EXE]
    set ::env(PYTHON_EXE) [file join $ring_bench_test::folder absent_python]
} -body {
    ring::xcheck [file join $ring_bench_test::folder absent.raw] 1.2 v(y0)
} -cleanup {
    unset ::env(PYTHON_EXE)
    array set ::env $saved
} -returnCodes error -match glob -result {ring_xcheck failed: couldn't execute *}

test ring_bench-3.13 {ring_xcheck failing on a missing raw file fails} -body {
    ring::xcheck [file join $ring_bench_test::folder absent.raw] 1.2 v(y0)
} -returnCodes error -match glob -result {ring_xcheck failed: *cannot read *absent.raw*}

test ring_bench-3.14 {an intact ring whose cross-check fails fails the bench} -body {
    ring::cross_check {tokens 3 anomalies {} pairs {{600 600 500}} problems {}} \
        [file join $ring_bench_test::folder absent.raw] 1.2
} -match glob -result {{} {{cross-check failed: ring_xcheck failed: *}} 1}

test ring_bench-3.15 {a ring that lost tokens gives no xcheck and fails only on its rows} -body {
    ring::cross_check {tokens 1 anomalies {{1e-9 4 lost}} pairs {{600 600 500}} problems {{token lost at stage 4}}} \
        [file join $ring_bench_test::folder absent.raw] 1.2
} -result {{} {{token lost at stage 4} {no cross-check: the ring did not keep its 3 tokens}} 0}

test ring_bench-3.16 {a stalled ring gives no xcheck and fails only on its rows} -body {
    ring::cross_check {tokens 3 anomalies {} pairs {} problems {}} [file join $ring_bench_test::folder absent.raw] 1.2
} -result {{} {{no cross-check: no lap pair was completed}} 0}

# nominal gate delay

test ring_bench-4.1 {gate_ps as the delay bench prints it} -body {
    delaybench::figure gate_ps "fall_ps = 1.120000e+02\ngate_ps             =  4.048931e+01\nstage_gates = 2.7\n"
} -result 40.48931

test ring_bench-4.2 {no gate_ps fails} -body {
    delaybench::figure gate_ps "fall_ps = 1.120000e+02\nrise_ps = 1.180000e+02\n"
} -returnCodes error -result {the delay bench printed no gate_ps}

test ring_bench-4.3 {a garbled gate_ps fails} -body {
    delaybench::figure gate_ps "gate_ps = 4.04.8931e+01\n"
} -returnCodes error -result {the delay bench printed gate_ps as '4.04.8931e+01'}

test ring_bench-4.4 {an empty gate_ps fails} -body {
    delaybench::figure gate_ps "gate_ps =\n"
} -returnCodes error -result {the delay bench printed gate_ps as ''}

test ring_bench-4.5 {gate_ps printed twice fails} -body {
    delaybench::figure gate_ps "gate_ps = 40.4\ngate_ps = 40.5\n"
} -returnCodes error -result {the delay bench printed gate_ps 2 times}

test ring_bench-4.6 {a zero gate delay fails} -body {
    delaybench::figure gate_ps "gate_ps = 0.000000e+00\n"
} -returnCodes error -result {the delay bench printed gate_ps as '0.000000e+00'}

test ring_bench-4.7 {an ngspice error voids the run} -body {
    delaybench::figure gate_ps "Error: measure  gate_fall  (TRIG) : out of interval\ngate_ps = 40.4\n"
} -returnCodes error -result {ngspice reported: Error: measure  gate_fall  (TRIG) : out of interval}

test ring_bench-4.8 {an initial condition on a missing node voids the run} -body {
    ngspice::check "Warning : IC on non-existent node - xring.x3_yb, ignored\n"
} -returnCodes error -result {ngspice reported: Warning : IC on non-existent node - xring.x3_yb, ignored}

test ring_bench-4.9 {the breakpoints that count laps are no failure} -body {
    ngspice::check "4 : condition met: stop  when v(y0) > 0.6\ndoAnalyses: pause requested\n\ntran simulation interrupted\n"
} -result {}

test ring_bench-4.8 {the delay deck is bench/delay.sp after our title and includes} -body {
    set deck [split [delaybench::deck "nominal gate delay for the ring bench" {header.spice netlist.spice}] \n]
    set channel [open [file join $ring_bench_test::root bench delay.sp]]
    set bench [split [read $channel] \n]
    close $channel
    list [lrange $deck 1 2] [expr {[lrange $deck 3 end] eq [lrange $bench 1 end]}]
} -result {{{.include "header.spice"} {.include "netlist.spice"}} 1}

# printed figures

test ring_bench-5.1 {a ring that lost tokens prints only what it computed} -body {
    ring::figures {tokens 1 laps 0 anomalies {{1e-9 4 lost}} problems {} pairs {}} \
        {end_time 4e-8 crossings {{1e-9 0 1} {2e-9 3 0}}} 40.5 51.23 ""
} -result {tokens 1 laps 0 gate_ps 40.5 simulated_ns 40 edges 1 cpu_s 51.2}

test ring_bench-5.2 {CPU a lap is the CPU per simulated ns times the mean lap} -body {
    set analysis {tokens 3 laps 2 single {{1000 1000 800} {1100 1000 900}} pairs {{1050 1000 850}}
        pairs_gd {{25 20 17}} spread_first 0.069 spread_last 0.069 lap_first_ps 2900 lap_last_ps 2900
        lap_first_gd 62 lap_last_gd 62 alternation_gd 1.1}
    ring::figures $analysis {end_time 1e-8 crossings {{1e-9 0 1} {2e-9 0 0} {3e-9 0 1}}} 40 20 0.21
} -result {tokens 3 laps 2 xcheck_ps 0.2100 spread_first 0.069 spread_last 0.069 alternation_gd 1.1 gate_ps 40 lap_first_ns 2.9 lap_last_ns 2.9 lap_first_gd 62 lap_last_gd 62 interval0_first_gd 25 interval1_first_gd 20 interval2_first_gd 17 interval0_last_gd 25 interval1_last_gd 20 interval2_last_gd 17 simulated_ns 10 edges 3 cpu_s 20.0 cpu_per_lap_s 5.8}

test ring_bench-5.3 {problems print without '=' ahead of the figures} -body {
    ring::report {{pair 4 = stage 0 saw token 1 twice} {2 laps completed of 10 asked}} {tokens 3 laps 2}
} -result {pair 4 : stage 0 saw token 1 twice
2 laps completed of 10 asked
tokens = 3
laps = 2
}

# the run-length loop in ngspice, on a ring of ideal stages

test ring_bench-6.1 {two laps end after the ninth edge of stage 0} -body {
    ring_bench_test::simulate two_laps 2 20 1e-4
} -result {9 edges}

test ring_bench-6.2 {three laps end after the twelfth} -body {
    ring_bench_test::simulate three_laps 3 20 1e-4
} -result {12 edges}

test ring_bench-6.3 {a stalled ring ends at the guard} -body {
    ring_bench_test::simulate stalled 2 1 0
} -result {0 guard}

# study driver

test ring_bench-7.1 {the study runs every ring at both corners for 400 laps, with no page} -body {
    study::arguments {}
} -result {laps 400 rings {sw_ring17c sw_ring17l sw_ring17r} corners {tt ss} report 0}

test ring_bench-7.2 {a short trial with a page} -body {
    study::arguments {-laps 2 -rings sw_ring17l -corners ss -report}
} -result {laps 2 rings sw_ring17l corners ss report 1}

test ring_bench-7.3 {a ring that is not a study ring is refused} -body {
    study::arguments {-rings {sw_ring17c sw_ring17}}
} -returnCodes error -result {no study ring sw_ring17: the rings are sw_ring17c, sw_ring17l, sw_ring17r}

test ring_bench-7.4 {a corner outside the specification is refused} -body {
    study::arguments {-corners {tt nocorner}}
} -returnCodes error -result {no corner nocorner in the specification}

test ring_bench-7.5 {no laps is refused} -body {
    study::arguments {-laps 0}
} -returnCodes error -result {laps must be a whole number of at least 1, not '0'}

test ring_bench-7.6 {a figure printed twice by a run fails} -body {
    study::figures "tokens = 3\nlaps = 10\ntokens = 3\n"
} -returnCodes error -result {tokens printed twice}

test ring_bench-7.7 {the page says it is generated, and a missing figure reads none} -body {
    set settings [study::arguments {-laps 10 -rings {sw_ring17c sw_ring17l} -corners tt}]
    set results [dict create \
        {sw_ring17c tt} [list 0 "tokens = 3\nlaps = 10\nxcheck_ps = 0.0001\n" 20] \
        {sw_ring17l tt} [list 0 "no cross-check: the ring did not keep its 3 tokens\ntokens = 1\nlaps = 4\n" 20]]
    set text [study::report $settings $results "tclsh bench/study.tcl" 1234567 2]
    set lines [split $text \n]
    list [lindex $lines 0] [lsearch -inline -glob $lines {Tokens *}] [lsearch -inline -glob $lines {xcheck (ps) *}] \
        [lsearch -inline -glob $lines {- sw_ring17l at tt: *}] [llength [lsearch -all -glob $lines {.. figure:: *}]]
} -result {{.. This page is written by bench/study.tcl from its runs in build/study, and} {Tokens                       3          1} {xcheck (ps)                  0.000      none} {- sw_ring17l at tt: no cross-check: the ring did not keep its 3 tokens} 2}

cleanupTests
