package require tcltest 2.5
namespace import ::tcltest::*

namespace eval verilog_gen_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build verilog_gen_test]
    variable cases [file join $root tests cases]
}
source [file join $verilog_gen_test::root char verilog.tcl]

proc verilog_gen_test::text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# char/verilog.tcl as the Makefile runs it, from the repository
proc verilog_gen_test::generate {output liberty args} {
    variable root
    set here [pwd]
    cd $root
    try {
        set status [catch {exec [info nameofexecutable] char/verilog.tcl $liberty $output {*}$args 2>@1} message]
    } finally {
        cd $here
    }
    if {$status} {
        regsub {\nchild process exited abnormally$} $message {} message
        error $message
    }
}

proc verilog_gen_test::good {} {
    variable folder
    set output [file join $folder good]
    file delete -force $output
    generate $output tests/cases/libread_good.lib sw_norl sw_tapcap
    return $output
}

# the good case with one piece of text replaced, under build/
proc verilog_gen_test::changed {name from to} {
    variable cases
    variable folder
    set text [text [file join $cases libread_good.lib]]
    if {[string first $from $text] < 0} {
        error "libread_good.lib has no '$from'"
    }
    file mkdir $folder
    set path [file join $folder $name.lib]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

proc verilog_gen_test::iverilog {args} {
    if {[catch {exec iverilog {*}$args 2>@1} message]} {
        regsub {\nchild process exited abnormally$} $message {} message
        error "iverilog: $message"
    }
    return $message
}

# Edges one at a time, so that each Y edge follows one path: R falls with F
# high (Y falls), R rises with F low (Y rises), then the same through F.
namespace eval verilog_gen_test {
    variable bench {`timescale 1ns/1ps
module bench;
    reg f, r;
    wire y, ks, kz;
    sw_norl stage (.F(f), .R(r), .Y(y), .KS(ks), .KZ(kz));
    sw_tapcap tap ();
    always @(y) if ($realtime > 0.5) $display("%.3f %b", $realtime, y);
    initial begin
        f = 0; r = 1;
        #1 f = 1;
        #1 r = 0;
        #1 f = 0;
        #1 r = 1;
        #1 r = 0;
        #1 f = 1;
        #1 r = 1;
        #1 f = 0;
        #1 $finish;
    end
endmodule
}
}

# the models of the good case

# At the ring-neighbour point, slew 0.063947 ns and load 0.012 pF, the weights
# of the entries at slews 0.05 and 0.25 ns and loads 0.01 and 0.05 pF are
# 0.883750, 0.046513 (slew 0.05 ns) and 0.066250, 0.003487 (slew 0.25 ns).
# F to Y: cell_rise 0.095, 0.150, 0.145, 0.215 gives 0.101289 ns and cell_fall
# 0.090, 0.140, 0.130, 0.200 gives 0.095359 ns. R to Y: cell_rise 0.072,
# 0.110, 0.112, 0.160 gives 0.076724 ns and cell_fall 0.070, 0.105, 0.100,
# 0.150 gives 0.073894 ns.
test verilog_gen-1.1 {a stage's model, its delays at the ring-neighbour point} -body {
    set output [verilog_gen_test::good]
    expr {[verilog_gen_test::text [file join $output sw_norl.v]] eq
        [verilog_gen_test::text [file join $verilog_gen_test::cases verilog_sw_norl.v]]}
} -result 1

test verilog_gen-1.2 {a cell with no signal pins gets a module with no ports} -body {
    set output [verilog_gen_test::good]
    expr {[verilog_gen_test::text [file join $output sw_tapcap.v]] eq
        [verilog_gen_test::text [file join $verilog_gen_test::cases verilog_sw_tapcap.v]]}
} -result 1

test verilog_gen-1.3 {the same Liberty gives the same bytes} -body {
    set first [verilog_gen_test::text [file join [verilog_gen_test::good] sw_norl.v]]
    expr {[verilog_gen_test::text [file join [verilog_gen_test::good] sw_norl.v]] eq $first}
} -result 1

test verilog_gen-1.4 {the models preprocess and compile} -body {
    set output [verilog_gen_test::good]
    set models [list [file join $output sw_norl.v] [file join $output sw_tapcap.v]]
    verilog_gen_test::iverilog -g2012 -E -o /dev/null {*}$models
    verilog_gen_test::iverilog -g2012 -o /dev/null {*}$models
} -result {}

test verilog_gen-1.5 {a simulation with specify paths delays each Y edge by its arc} -body {
    set output [verilog_gen_test::good]
    set bench [file join $output bench.v]
    set channel [open $bench w]
    puts -nonewline $channel $verilog_gen_test::bench
    close $channel
    set compiled [file join $output bench.vvp]
    verilog_gen_test::iverilog -g2012 -gspecify -o $compiled $bench \
        [file join $output sw_norl.v] [file join $output sw_tapcap.v]
    lrange [split [exec vvp -n $compiled] \n] 0 3
} -result {{2.074 0} {4.077 1} {6.095 0} {8.101 1}}

# faulty input

test verilog_gen-2.1 {a missing Liberty fails} -body {
    verilog_gen_test::generate [file join $verilog_gen_test::folder missing] tests/cases/libread_nofile.lib sw_norl
} -returnCodes error -match glob -result {verilog: cannot read tests/cases/libread_nofile.lib: *}

test verilog_gen-2.2 {a cell the Liberty does not hold fails} -body {
    verilog_gen_test::generate [file join $verilog_gen_test::folder missing] tests/cases/libread_good.lib sw_nokit
} -returnCodes error -result {verilog: libread_good.lib has no cell sw_nokit}

test verilog_gen-2.3 {a garbled Liberty fails} -body {
    verilog_gen_test::generate [file join $verilog_gen_test::folder garbled] tests/cases/libread_garbled.lib sw_norl
} -returnCodes error -result "verilog: libread_garbled.lib line 6: expected ',' or ')' in pin (...), found '\{'"

test verilog_gen-2.4 {a cell with pins that is no ring stage fails} -body {
    verilog::model [libread::load [file join $verilog_gen_test::cases libread_kit.lib]] sg13g2_inv_1 kit
} -returnCodes error -result {sg13g2_inv_1 is no ring stage: it has inputs A and outputs Y}

test verilog_gen-2.5 {a statetable symbol with no UDP symbol fails} -body {
    set path [verilog_gen_test::changed symbol "L L : - : N" "L L : - : X"]
    verilog::model [libread::load $path] sw_norl symbol.lib
} -returnCodes error -result {the statetable of sw_norl has 'X' in a row, and the model has no UDP symbol for it}

test verilog_gen-2.6 {no output is written when one cell fails} -body {
    set output [file join $verilog_gen_test::folder partial]
    file delete -force $output
    catch {verilog_gen_test::generate $output tests/cases/libread_kit.lib sg13g2_inv_1}
    file exists $output
} -result 0

cleanupTests
