package require tcltest 2.5
namespace import ::tcltest::*

namespace eval libread_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build libread_test]
    variable cases [file join $root tests cases]
}
source [file join $libread_test::root char libread.tcl]
source [file join $libread_test::root bench ngspice.tcl]

proc libread_test::case {name args} {
    variable cases
    libread::load [file join $cases libread_$name.lib] {*}$args
}

# a Liberty written under build/ for the cases that need no file of their own
proc libread_test::written {name text} {
    variable folder
    file mkdir $folder
    set path [file join $folder $name.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the good case with one piece of text replaced, read whole
proc libread_test::changed {name from to} {
    variable cases
    set channel [open [file join $cases libread_good.lib]]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "libread_good.lib has no '$from'"
    }
    libread::load [written $name [string map [list $from $to] $text]]
}

# A 2 x 2 table whose two transition tables give a mean of offset + gain * slew
# at every load, over slews 0.01 to top ns and loads 0.001 to 0.05 pF.
proc libread_test::linear {offset gain top} {
    set rows {}
    foreach slew [list 0.01 $top] {
        set value [expr {$offset + $gain * $slew}]
        lappend rows [list $value $value]
    }
    list [list 0.01 $top] {0.001 0.05} $rows
}

# reading

test libread-1.1 {the good case reads its cells, area, comment and capacitance} -body {
    set library [libread_test::case good]
    list [lmap group [libread::groups $library cell] {lindex $group 2 0}] \
        [libread::area $library sw_norl] [libread::comment $library] \
        [libread::capacitance $library sw_norl R] [libread::pins $library sw_norl]
} -result {{sw_norl sw_tapcap} 50.8032 {swcase at tt, tables written by hand for the tests} 0.008 {{Y output} {F input} {R input} {KS inout} {KZ inout}}}

test libread-1.2 {a table with continuation lines reads row by row, its indices from the template} -body {
    libread::timing [libread_test::case good] sw_norl Y F cell_rise
} -result {{0.01 0.05 0.25} {0.001 0.01 0.05} {{0.075 0.085 0.125} {0.083 0.095 0.15} {0.12 0.145 0.215}}}

test libread-1.3 {a string continued over lines loses its backslashes} -body {
    set group [lindex [libread::groups [libread::cell [libread_test::case good] sw_norl] statetable] 0]
    regsub -all {\s+} [libread::attribute $group table] " "
} -result {H L : - : L, L H : - : H, H H : - : N, L L : - : N}

test libread-1.4 {the when condition picks one of two arcs of a related pin} -body {
    set library [libread_test::case good]
    list [lindex [libread::timing $library sw_norl Y R cell_fall F] 2 0] \
        [lindex [libread::power $library sw_norl Y F fall_power] 2 0]
} -result {{0.055 0.06 0.09} {0.004 0.005 0.009}}

test libread-1.5 {reading one cell gives the same cell as reading the whole file} -body {
    expr {[libread::cell [libread_test::case good sw_norl] sw_norl] eq [libread::cell [libread_test::case good] sw_norl]}
} -result 1

test libread-1.6 {the units the tables are read in pass} -body {
    libread::check_units [libread_test::case good]
} -result {}

# faulty input

test libread-2.1 {a garbled group fails} -body {
    libread_test::case garbled
} -returnCodes error -result "libread_garbled.lib line 6: expected ',' or ')' in pin (...), found '\{'"

test libread-2.2 {a garbled group fails when its cell is read alone} -body {
    libread_test::case garbled sw_norl
} -returnCodes error -result "libread_garbled.lib line 6: expected ',' or ')' in pin (...), found '\{'"

test libread-2.3 {an unterminated group fails} -body {
    libread_test::case unterminated
} -returnCodes error -result "libread_unterminated.lib line 9: the file ends inside a group: a '\}' is missing"

test libread-2.4 {an unterminated group fails when its cell is read alone} -body {
    libread_test::case unterminated sw_norl
} -returnCodes error -result "libread_unterminated.lib line 9: the file ends inside a group: a '\}' is missing"

test libread-2.5 {a table without values fails} -body {
    libread::timing [libread_test::case missing] sw_norl Y F cell_rise
} -returnCodes error -result {cell_rise of sw_norl Y from F at line 12 has no values}

test libread-2.6 {a missing attribute fails} -body {
    libread::capacitance [libread_test::case missing] sw_norl F
} -returnCodes error -result {pin (F) at line 17 gives no capacitance}

test libread-2.7 {a row shorter than the loads fails} -body {
    libread::timing [libread_test::case count] sw_norl Y F cell_rise
} -returnCodes error -result {cell_rise of sw_norl Y from F at line 13 has 2 values in row 2 for 3 loads}

test libread-2.8 {fewer rows than slews fail} -body {
    libread::timing [libread_test::case count] sw_norl Y F cell_fall
} -returnCodes error -result {cell_fall of sw_norl Y from F at line 20 has 2 rows of values for 3 slews}

test libread-2.9 {a value with a letter in it fails} -body {
    libread::timing [libread_test::case nan] sw_norl Y F cell_rise
} -returnCodes error -result {values of cell_rise of sw_norl Y from F at line 12: '0.15O' is no number}

test libread-2.10 {a nan value fails} -body {
    libread::timing [libread_test::case nan] sw_norl Y F cell_fall
} -returnCodes error -result {values of cell_fall of sw_norl Y from F at line 19: 'nan' is no number}

test libread-2.11 {times in another unit fail} -body {
    libread::check_units [libread_test::case units]
} -returnCodes error -result {library swcase_units gives time_unit "1ps", and it is read as "1ns"}

test libread-2.12 {a missing file fails} -body {
    libread_test::case nofile
} -returnCodes error -match glob -result {cannot read */tests/cases/libread_nofile.lib: *}

test libread-2.13 {a cell the file does not hold fails} -body {
    libread_test::case good nokit_inv_1
} -returnCodes error -result {libread_good.lib has no cell nokit_inv_1}

test libread-2.14 {a table kind that the pin's arcs do not hold under a condition fails} -body {
    libread::timing [libread_test::case good] sw_norl Y F cell_rise !R
} -returnCodes error -result {sw_norl has no cell_rise of sw_norl Y from F when !R}

test libread-2.15 {an unclosed string fails} -body {
    libread::load [libread_test::written string "library (x) \{\n  comment : \"open;\n\}\n"]
} -returnCodes error -result {string.lib line 2: expected a value after comment :, found a string with no closing quote}

test libread-2.16 {an unclosed comment fails} -body {
    libread::load [libread_test::written comment "library (x) \{\n  /* open\n\}\n"]
} -returnCodes error -result {comment.lib line 2: expected an attribute or group name, found a '/' that starts no closed comment}

test libread-2.17 {a slew index that does not increase fails} -body {
    libread::table_of {} {group cell_rise {scalar} {{complex index_1 {{0.01, 0.05, 0.05}} 3}
        {complex index_2 {{0.001, 0.01}} 4} {complex values {{1, 2} {3, 4} {5, 6}} 5}} 2} cell_rise
} -returnCodes error -result {cell_rise at line 2 has slews that do not increase: 0.05 then 0.05}

# interpolation, on the F to Y cell_fall of the good case

test libread-3.1 {a grid point gives its entry} -body {
    libread::interpolate [libread::timing [libread_test::case good] sw_norl Y F cell_fall] 0.05 0.01
} -result 0.09

test libread-3.2 {the last slew and the first load are inside the grid} -body {
    libread::interpolate [libread::timing [libread_test::case good] sw_norl Y F cell_fall] 0.25 0.001
} -result 0.11

# Slew 0.1 ns lies a quarter of the way from 0.05 to 0.25 ns, load 0.02 pF a
# quarter of the way from 0.01 to 0.05 pF; the entries there are 0.090, 0.140
# (slew 0.05 ns) and 0.130, 0.200 (slew 0.25 ns), weighted 0.5625, 0.1875,
# 0.1875, 0.0625: 0.050625 + 0.02625 + 0.024375 + 0.0125 = 0.11375 ns.
test libread-3.3 {between grid points the value is bilinear} -body {
    format %.6f [libread::interpolate [libread::timing [libread_test::case good] sw_norl Y F cell_fall] 0.1 0.02]
} -result 0.113750

test libread-3.4 {a slew just past the last one fails} -body {
    libread::interpolate [libread::timing [libread_test::case good] sw_norl Y F cell_fall] 0.2500001 0.02
} -returnCodes error -result {slew 0.2500001 ns is outside the table's 0.01 to 0.25 ns}

test libread-3.5 {a load just below the first one fails} -body {
    libread::interpolate [libread::timing [libread_test::case good] sw_norl Y F cell_fall] 0.1 0.0009999
} -returnCodes error -result {load 0.0009999 pF is outside the table's 0.001 to 0.05 pF}

# sg13g2_inv_1 A to Y cell_rise in the kit's typical Liberty at slew 0.11595
# ns, a quarter of the way from 0.0966 to 0.174 ns, and load 0.0351 pF, three
# quarters of the way from 0.0234 to 0.039 pF. The entries there are 0.127379,
# 0.172342 (slew 0.0966 ns) and 0.16103, 0.211237 (slew 0.174 ns), weighted
# 0.1875, 0.5625, 0.0625, 0.1875: 0.0238835625 + 0.096942375 + 0.010064375 +
# 0.0396069375 = 0.17049725 ns.
test libread-3.6 {the kit's sg13g2_inv_1 cell_rise between grid points} -body {
    set path [file join [ngspice::kit] libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set table [libread::timing [libread::load $path sg13g2_inv_1] sg13g2_inv_1 Y A cell_rise]
    format %.8f [libread::interpolate $table 0.11595 0.0351]
} -result 0.17049725

# ring-neighbour point

# In the good case the F arcs' transitions are 0.01 + 0.5 slew + load (rise)
# and 0.03 + 0.5 slew + load (fall), and the load is 0.004 + 0.008 = 0.012 pF,
# so the mean is 0.032 + 0.5 slew with its fixed point at 0.064 ns. From
# 0.01 ns the slew is 0.064 - 0.054 / 2^k after k steps, and the step from k
# to k + 1 is 0.027 / 2^(k + 1) ns: 1.05e-4 to k = 9, 5.3e-5 to k = 10, so the
# iteration stops at 0.064 - 0.054 / 1024 = 0.063947265625 ns.
test libread-4.1 {the ring-neighbour point of the good case} -body {
    lmap value [libread::ring_point [libread_test::case good] sw_norl] {format %.9f $value}
} -result {0.063947266 0.012000000}

# mean 0.1 + 1.2 slew: 0.01, 0.112, 0.2344, then 0.38128 ns, past the grid
test libread-4.2 {a slew driven off the grid fails} -body {
    set table [libread_test::linear 0.1 1.2 0.25]
    libread::fixed_slew $table $table 0.01
} -returnCodes error -result {slew 0.38128 ns is outside the table's 0.01 to 0.25 ns}

# Mean 0.1 s + 0.9 slew, from 0.01 ns: step k moves the slew by
# 0.1 (s - 0.01) 0.9^(k - 1) ns. With s = 0.175 ns step 49 moves it by
# 1.05e-4 ns and step 50 by 9.4e-5 ns; with s = 0.195 ns step 50 still moves
# it by 1.06e-4 ns.
test libread-4.3 {a slew that settles at the 50th step passes} -body {
    set table [libread_test::linear 0.0175 0.9 0.5]
    format %.6f [libread::fixed_slew $table $table 0.01]
} -result 0.174150

test libread-4.4 {a slew that settles only at the 51st step fails} -body {
    set table [libread_test::linear 0.0195 0.9 0.5]
    libread::fixed_slew $table $table 0.01
} -returnCodes error -result {no fixed slew within 50 iterations: the last moved it by 0.000106 ns}

test libread-4.5 {the ring point names its cell when it fails} -body {
    libread::ring_point [libread_test::changed heavy "capacitance : 0.008;" "capacitance : 0.048;"] sw_norl
} -returnCodes error -result {ring-neighbour point of sw_norl: load 0.052 pF is outside the table's 0.001 to 0.05 pF}

cleanupTests
