package require tcltest 2.5
namespace import ::tcltest::*

namespace eval channel_length_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build channel_length_test]
}
source [file join $channel_length_test::root bench channel_length.tcl]

proc channel_length_test::sample {name} {
    variable root
    set channel [open [file join $root tests cases channel_length_$name.out]]
    set text [read $channel]
    close $channel
    return $text
}

# parser on saved ngspice output, eight values at 25 C

test channel_length-1.1 {a clean run gives every value in order} -body {
    channel_length::parse [channel_length_test::sample good] 8 25
} -result {2.387675e-11 1.384972e-10 2.191184e-10 2.501470e-10 4.204156e-11 7.266079e-12 4.672297e-12 2.999023e-12}

test channel_length-1.2 {a missing value fails} -body {
    channel_length::parse [channel_length_test::sample missing] 8 25
} -returnCodes error -result {off_6 missing}

test channel_length-1.3 {a nan value fails} -body {
    channel_length::parse [channel_length_test::sample nan] 8 25
} -returnCodes error -result {off_3 is not a number: off_3 = nan}

test channel_length-1.4 {a garbled value fails} -body {
    channel_length::parse [channel_length_test::sample garbled] 8 25
} -returnCodes error -result {garbled value: off_7 = 4.672297e-}

test channel_length-1.5 {an error line fails although every value is there} -body {
    channel_length::parse [channel_length_test::sample error] 8 25
} -returnCodes error -match glob -result {ngspice reported: Error: *}

test channel_length-1.6 {an analysis at another temperature fails} -body {
    channel_length::parse [channel_length_test::sample good] 8 125
} -returnCodes error -result {analysis ran at 25.000000 C, not 125 C}

# with ngspice and the kit's models

proc channel_length_test::width_check {} {
    variable folder
    set points {{sg13_lv_nmos 0.13 1} {sg13_lv_nmos 0.13 2}}
    lassign [channel_length::measure tt $points $folder] narrow wide
    set error [expr {abs($wide / $narrow - 1)}]
    if {$error > 0.05} {
        return "off by [format %.1f [expr {100 * $error}]] %"
    }
    return within
}

proc channel_length_test::review_check {} {
    variable folder
    set points {{sg13_lv_nmos 0.13 1} {sg13_lv_nmos 0.3 1} {sg13_lv_nmos 0.5 1}}
    set outside {}
    foreach point $points measured [channel_length::measure tt $points $folder] review {26 154 243} {
        if {abs($measured / $review - 1) > 0.25} {
            lappend outside "L = [lindex $point 1] um: [format %.1f $measured] pA against $review"
        }
    }
    return $outside
}

test channel_length-2.1 {per-um current at W = 2 um matches W = 1 um within 5 %} -body {
    channel_length_test::width_check
} -result within

test channel_length-2.2 {tt NMOS figures within 25 % of the design review} -body {
    channel_length_test::review_check
} -result {}

cleanupTests
