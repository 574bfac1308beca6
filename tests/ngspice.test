package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ngspice_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build ngspice_test]
}
source [file join $ngspice_test::root bench ngspice.tcl]

proc ngspice_test::limits {name text} {
    variable folder
    file mkdir $folder
    set path [file join $folder $name.toml]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test ngspice-1.1 {corners of the specification} -body {
    ngspice::corners
} -result {tt {process tt supply 1.2 temperature 25} ss {process ss supply 1.08 temperature 125}}

test ngspice-1.2 {header of the slow corner} -body {
    lrange [split [ngspice::header ss] \n] 1 end
} -result {{.temp 125} {.param vdd=1.08}}

test ngspice-1.3 {a corner without a temperature fails} -body {
    ngspice::corners [ngspice_test::limits no_temp "kind = \"cells\"\n\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\n\n\[\[spec\]\]\nname = \"x\"\ntemp = 3\n"]
} -returnCodes error -match glob -result {a corner in * has no temp}

test ngspice-1.4 {a file with no corner fails} -body {
    ngspice::corners [ngspice_test::limits none "kind = \"cells\"\n"]
} -returnCodes error -match glob -result {* has no corner}

test ngspice-1.5 {a corner the specification does not name fails} -body {
    ngspice::header nocorner
} -returnCodes error -result {no corner nocorner in the specification}


# options of a bench run outside signoff

test ngspice-2.1 {no option runs every corner without the report} -body {
    ngspice::report_arguments bench/x.tcl {}
} -result {report 0 corners {tt ss}}

test ngspice-2.2 {-report and -corners} -body {
    ngspice::report_arguments bench/x.tcl {-corners ss -report}
} -result {report 1 corners ss}

test ngspice-2.3 {a corner the specification does not name fails} -body {
    ngspice::report_arguments bench/x.tcl {-corners {tt nokit}}
} -returnCodes error -result {no corner nokit in the specification}

test ngspice-2.4 {-corners with no list fails} -body {
    ngspice::report_arguments bench/x.tcl {-report -corners}
} -returnCodes error -result {usage: tclsh bench/x.tcl [-report] [-corners LIST]}

test ngspice-2.5 {an unknown option fails} -body {
    ngspice::report_arguments bench/x.tcl {-laps 3}
} -returnCodes error -result {usage: tclsh bench/x.tcl [-report] [-corners LIST]}

# figures in order

test ngspice-3.1 {figures come in the order asked, not the order read} -body {
    ngspice::ordered {fall_ps 2.0 rise_ps 1.0} {rise_ps fall_ps}
} -result {rise_ps 1.0 fall_ps 2.0}

test ngspice-3.2 {a figure that was not read fails} -body {
    ngspice::ordered {rise_ps 1.0} {rise_ps fall_ps}
} -returnCodes error -result {fall_ps missing}

cleanupTests
