package require tcltest 2.5
namespace import ::tcltest::*

set hold_tests [file dirname [file normalize [info script]]]
source [file join $hold_tests .. bench hold_parse.tcl]

proc hold_sample {name} {
    set channel [open [file join $::hold_tests cases hold_$name.out]]
    set text [read $channel]
    close $channel
    return $text
}

proc hold_judge {name vdd} {
    set errors [hold::errors [hold::parse [hold_sample $name] $vdd] $vdd]
    set worst [hold::worst $errors]
    list $worst [format %.4g [dict get $errors $worst]]
}

# outputs that hold
test hold-good {ss output, worst state in the middle} {
    hold_judge good 1.08
} {f0r0_y0 0.0005489}

test hold-worst-first {worst state printed first} {
    hold_judge worst_first 1.2
} {f1r1_y0 0.000375}

test hold-worst-last {worst state printed last} {
    hold_judge worst_last 1.2
} {f0r0_y1 8.118e-05}

test hold-low-inside {Y just above -0.1 vdd} {
    hold_judge low_inside 1.2
} {f1r1_y0 9.992}

test hold-high-inside {Y just below 1.1 vdd} {
    hold_judge high_inside 1.2
} {f0r0_y1 9.992}

# leakage figures
test hold-leakage-good {ss output, leakiest state and the mean of four} -body {
    set leakage [hold::leakage [hold::parse [hold_sample good] 1.08] 1.08]
    set leakiest [hold::worst $leakage]
    list $leakiest [format %.5g [dict get $leakage $leakiest]] [format %.5g [hold::mean $leakage]]
} -result {f1r1_y0 0.81087 0.52544}

test hold-leakage-state {tt output, one state's current times VDD} -body {
    set leakage [hold::leakage [hold::parse [hold_sample worst_last] 1.2] 1.2]
    format %.5g [dict get $leakage f0r0_y1]
} -result 0.067261

# outputs that void the run
test hold-low-outside {Y just below -0.1 vdd} -body {
    hold::parse [hold_sample low_outside] 1.2
} -returnCodes error -match glob -result {state f1r1_y0: * outside *}

test hold-high-outside {Y just above 1.1 vdd} -body {
    hold::parse [hold_sample high_outside] 1.2
} -returnCodes error -match glob -result {state f0r0_y1: * outside *}

test hold-missing-value {empty value is not zero} -body {
    hold::parse [hold_sample missing_value] 1.2
} -returnCodes error -result {state f1r1_y1: Y is '', not a number}

test hold-nan {nan value} -body {
    hold::parse [hold_sample nan] 1.2
} -returnCodes error -result {state f0r0_y0: Y is 'nan', not a number}

test hold-garbled {garbled number} -body {
    hold::parse [hold_sample garbled] 1.2
} -returnCodes error -result {state f1r1_y1: Y is '1.19999.6145e+00', not a number}

test hold-error-line {ngspice error line beside good values} -body {
    hold::parse [hold_sample error_line] 1.2
} -returnCodes error -match glob -result {ngspice reported: Error: *}

test hold-missing-state {one state not printed} -body {
    hold::parse [hold_sample missing_state] 1.2
} -returnCodes error -result {state f0r0_y0: no Y printed}

test hold-repeated-state {one state printed twice} -body {
    hold::parse [hold_sample repeated_state] 1.2
} -returnCodes error -result {state f1r1_y1: Y printed twice}

test hold-current-missing {one supply current not printed} -body {
    hold::parse [hold_sample current_missing] 1.2
} -returnCodes error -result {state f0r0_y0: no supply current printed}

test hold-current-nan {nan supply current} -body {
    hold::parse [hold_sample current_nan] 1.2
} -returnCodes error -result {state f1r1_y1: supply current is 'nan', not a number}

test hold-current-garbled {garbled supply current} -body {
    hold::parse [hold_sample current_garbled] 1.2
} -returnCodes error -result {state f0r0_y1: supply current is '-5.605O83449e-11', not a number}

test hold-current-repeated {one supply current printed twice} -body {
    hold::parse [hold_sample current_repeated] 1.2
} -returnCodes error -result {state f1r1_y0: supply current printed twice}

test hold-current-sign {supply current flowing into the supply} -body {
    hold::parse [hold_sample current_sign] 1.2
} -returnCodes error -result {state f0r0_y0: supply current 7.444651727e-11 A does not flow out of the supply}

# failed runs
test hold-no-simulator {simulator not on PATH} -body {
    hold::simulate [makeDirectory hold_run] hold.spice ngspice_absent
} -cleanup {
    removeDirectory hold_run
} -returnCodes error -match glob -result {cannot run ngspice_absent: *}

test hold-simulator-fails {simulator exits non-zero} -body {
    hold::simulate [makeDirectory hold_run] hold.spice false
} -cleanup {
    removeDirectory hold_run
} -returnCodes error -match glob -result {false exited with status 1, *}

cleanupTests
