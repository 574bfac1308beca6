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

# the Liberty as char/liberty.tcl writes it, with sdf_cond on each arc
proc verilog_gen_test::good {} {
    variable folder
    set output [file join $folder good]
    file delete -force $output
    generate $output tests/cases/verilog_cond.lib sw_norl sw_tapcap
    return $output
}

# arcs with a when and no sdf_cond
proc verilog_gen_test::plain {} {
    variable folder
    set output [file join $folder plain]
    file delete -force $output
    generate $output tests/cases/libread_good.lib sw_norl sw_tapcap
    return $output
}

# a case from tests/cases with pieces of text replaced, under build/
proc verilog_gen_test::edited {base name pairs} {
    variable cases
    variable folder
    set text [text [file join $cases $base]]
    foreach {from to} $pairs {
        if {[string first $from $text] < 0} {
            error "$base has no '$from'"
        }
    }
    file mkdir $folder
    set path [file join $folder $name.lib]
    set channel [open $path w]
    puts -nonewline $channel [string map $pairs $text]
    close $channel
    return $path
}

proc verilog_gen_test::changed {name from to} {
    edited libread_good.lib $name [list $from $to]
}

proc verilog_gen_test::conditional {name args} {
    edited verilog_cond.lib $name $args
}

# the specify block of a cell generated from a Liberty under build/
proc verilog_gen_test::specify {path cell} {
    variable folder
    set output [file join $folder [file rootname [file tail $path]]]
    file delete -force $output
    generate $output $path $cell
    if {![regexp {\n    specify\n(.*?)    endspecify\n} [text [file join $output $cell.v]] -> block]} {
        error "the model of $cell has no specify block"
    }
    return [split [string trimright $block \n] \n]
}

proc verilog_gen_test::iverilog {args} {
    if {[catch {exec iverilog {*}$args 2>@1} message]} {
        regsub {\nchild process exited abnormally$} $message {} message
        error "iverilog: $message"
    }
    return $message
}

# The lines that vvp prints for the bench in tests/cases annotated from an SDF
# file there, with the model of the good case; options go to iverilog, and
# args to vvp
proc verilog_gen_test::annotated {sdf options args} {
    variable cases
    set output [good]
    set compiled [file join $output [file rootname $sdf].vvp]
    iverilog -g2012 -gspecify {*}$options "-DSDF=\"[file join $cases $sdf]\"" -o $compiled \
        [file join $cases verilog_sdf_bench.v] [file join $output sw_norl.v]
    if {[catch {exec vvp -n $compiled {*}$args 2>@1} message]} {
        error "vvp: $message"
    }
    return [split $message \n]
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
# F to Y: cell_rise when R, 0.095, 0.150, 0.145, 0.215, gives 0.101289 ns and
# cell_fall when !R, 0.090, 0.140, 0.130, 0.200, gives 0.095359 ns. R to Y:
# cell_rise when !F, 0.072, 0.110, 0.112, 0.160, gives 0.076724 ns and
# cell_fall when F, 0.070, 0.105, 0.100, 0.150, gives 0.073894 ns. Each arc has
# one table, and its path that delay for both edges.
test verilog_gen-1.1 {a stage's model, a path under each arc's when with its delays at the ring-neighbour point} -body {
    set output [verilog_gen_test::good]
    expr {[verilog_gen_test::text [file join $output sw_norl.v]] eq
        [verilog_gen_test::text [file join $verilog_gen_test::cases verilog_cond_sw_norl.v]]}
} -result 1

test verilog_gen-1.2 {a cell with no signal pins gets a module with no ports} -body {
    set output [verilog_gen_test::plain]
    expr {[verilog_gen_test::text [file join $output sw_tapcap.v]] eq
        [verilog_gen_test::text [file join $verilog_gen_test::cases verilog_sw_tapcap.v]]}
} -result 1

test verilog_gen-1.3 {the same Liberty gives the same bytes} -body {
    set first [verilog_gen_test::text [file join [verilog_gen_test::good] sw_norl.v]]
    expr {[verilog_gen_test::text [file join [verilog_gen_test::good] sw_norl.v]] eq $first}
} -result 1

test verilog_gen-1.4 {the models preprocess, and compile with and without specify blocks} -body {
    set output [verilog_gen_test::good]
    set models [list [file join $output sw_norl.v] [file join $output sw_tapcap.v]]
    verilog_gen_test::iverilog -g2012 -E -o /dev/null {*}$models
    verilog_gen_test::iverilog -g2012 -o /dev/null {*}$models
    verilog_gen_test::iverilog -g2012 -gspecify -o /dev/null {*}$models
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

test verilog_gen-1.6 {arcs with a when and no sdf_cond get the same paths} -body {
    set good [verilog_gen_test::text [file join [verilog_gen_test::good] sw_norl.v]]
    set plain [verilog_gen_test::text [file join [verilog_gen_test::plain] sw_norl.v]]
    regexp {\n    specify\n.*?endspecify} $good good_block
    regexp {\n    specify\n.*?endspecify} $plain plain_block
    expr {$good_block eq $plain_block}
} -result 1

test verilog_gen-1.7 {an internal pin is no port, and the footprint and dont_use are passed over} -body {
    set output [verilog_gen_test::good]
    lsearch -all -inline [split [verilog_gen_test::text [file join $output sw_norl.v]] \n] *IQ*
} -result {}

# an unconditional R arc after the conditional ones
namespace eval verilog_gen_test {
    variable anchor "      internal_power () \{\n        related_pin : \"F\";"
    variable arc {      timing () {
        related_pin : "R";
        cell_rise (TIMING_3x3) {
          values ("0.2, 0.2, 0.2", "0.2, 0.2, 0.2", "0.2, 0.2, 0.2");
        }
        cell_fall (TIMING_3x3) {
          values ("0.3, 0.3, 0.3", "0.3, 0.3, 0.3", "0.3, 0.3, 0.3");
        }
      }
}
    variable unconditional [list $anchor $arc$anchor]
}

test verilog_gen-1.8 {an arc with no when beside conditional arcs of its input becomes ifnone} -body {
    verilog_gen_test::specify [verilog_gen_test::conditional ifnone {*}$verilog_gen_test::unconditional] sw_norl
} -result {{        if (R == 1'b0) (F => Y) = (0.095, 0.095);} {        if (R == 1'b1) (F => Y) = (0.101, 0.101);} {        if (F == 1'b1) (R => Y) = (0.074, 0.074);} {        if (F == 1'b0) (R => Y) = (0.077, 0.077);} {        ifnone (R => Y) = (0.200, 0.300);}}

test verilog_gen-1.9 {the model with ifnone compiles with specify blocks} -body {
    set output [file join $verilog_gen_test::folder ifnone_compiled]
    file delete -force $output
    verilog_gen_test::generate $output [verilog_gen_test::conditional ifnone {*}$verilog_gen_test::unconditional] sw_norl
    verilog_gen_test::iverilog -g2012 -gspecify -o /dev/null [file join $output sw_norl.v]
} -result {}

test verilog_gen-1.10 {a single arc of an input with no when becomes a plain path} -body {
    set path [verilog_gen_test::conditional single \
        "        when : \"!R\";\n        sdf_cond : \"R == 1'b0\";\n" "" \
        "      \}\n      timing () \{\n        related_pin : \"F\";\n        timing_sense : negative_unate;\n        timing_type : combinational;\n        when : \"R\";\n        sdf_cond : \"R == 1'b1\";\n" ""]
    verilog_gen_test::specify $path sw_norl
} -result {{        (F => Y) = (0.101, 0.095);} {        if (F == 1'b1) (R => Y) = (0.074, 0.074);} {        if (F == 1'b0) (R => Y) = (0.077, 0.077);}}

test verilog_gen-1.11 {a path takes its arc's sdf_cond as written, in parentheses as some of the kit's are} -body {
    set path [verilog_gen_test::conditional parentheses "sdf_cond : \"R == 1'b0\";" "sdf_cond : \"(R==1'b0)\";"]
    lindex [verilog_gen_test::specify $path sw_norl] 0
} -result {        if ((R==1'b0)) (F => Y) = (0.095, 0.095);}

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

test verilog_gen-2.7 {a when that is no conjunction fails rather than drops the arc} -body {
    set output [file join $verilog_gen_test::folder disjunction]
    file delete -force $output
    set path [verilog_gen_test::conditional disjunction "when : \"!R\";" "when : \"!R | KS\";"]
    list [catch {verilog_gen_test::generate $output $path sw_norl} message] $message [file exists $output]
} -result {1 {verilog: sw_norl: the arc from F to Y: when '!R | KS' is no conjunction of pins and negated pins, and the model takes no other} 0}

test verilog_gen-2.8 {a when on a pin that is no input fails} -body {
    set path [verilog_gen_test::conditional inout "when : \"!R\";" "when : \"!KS\";"]
    verilog_gen_test::generate [file join $verilog_gen_test::folder inout] $path sw_norl
} -returnCodes error -result {verilog: sw_norl: the arc from F to Y: when '!KS' names KS, which is no input}

test verilog_gen-2.9 {a when on the arc's own input fails} -body {
    set path [verilog_gen_test::conditional own "when : \"!R\";" "when : \"!R & F\";"]
    verilog_gen_test::generate [file join $verilog_gen_test::folder own] $path sw_norl
} -returnCodes error -result {verilog: sw_norl: the arc from F to Y: when '!R & F' names F, the arc's own input}

test verilog_gen-2.10 {an sdf_cond that disagrees with its when fails} -body {
    set path [verilog_gen_test::conditional disagree "sdf_cond : \"R == 1'b0\";" "sdf_cond : \"R == 1'b1\";"]
    verilog_gen_test::generate [file join $verilog_gen_test::folder disagree] $path sw_norl
} -returnCodes error -result {verilog: sw_norl: the arc from F to Y has sdf_cond 'R == 1'b1', and its when gives 'R == 1'b0'}

test verilog_gen-2.11 {an sdf_cond with no when fails} -body {
    set path [verilog_gen_test::conditional nowhen "        when : \"!R\";\n" ""]
    verilog_gen_test::generate [file join $verilog_gen_test::folder nowhen] $path sw_norl
} -returnCodes error -result {verilog: sw_norl: the arc from F to Y has an sdf_cond and no when}

test verilog_gen-2.12 {two arcs of an input under one condition fail} -body {
    set path [verilog_gen_test::conditional twice "when : \"R\";\n        sdf_cond : \"R == 1'b1\";" "when : \"!R\";\n        sdf_cond : \"R == 1'b0\";"]
    verilog_gen_test::generate [file join $verilog_gen_test::folder twice] $path sw_norl
} -returnCodes error -result {verilog: sw_norl: two arcs from F to Y have the condition R == 1'b0}

test verilog_gen-2.13 {an arc that is not combinational fails} -body {
    set path [verilog_gen_test::conditional rising "timing_type : combinational;\n        when : \"!R\";" "timing_type : rising_edge;\n        when : \"!R\";"]
    verilog_gen_test::generate [file join $verilog_gen_test::folder rising] $path sw_norl
} -returnCodes error -result {verilog: sw_norl: timing () at line 52 of Y has timing_type rising_edge, and the model takes combinational, preset and clear arcs only}

test verilog_gen-2.14 {an arc with no delay table fails} -body {
    set path [verilog_gen_test::conditional nodelay "        cell_fall (TIMING_3x3) \{\n          values ( \\\n            \"0.070, 0.080, 0.120\", \\\n            \"0.078, 0.090, 0.140\", \\\n            \"0.110, 0.130, 0.200\" \\\n          );\n        \}\n" ""]
    verilog_gen_test::generate [file join $verilog_gen_test::folder nodelay] $path sw_norl
} -returnCodes error -result {verilog: sw_norl: the arc from F to Y has neither cell_rise nor cell_fall}

# conditions from when

test verilog_gen-3.1 {the kit's form of when gives the kit's sdf_cond} -body {
    verilog::condition "(A1 * !A2)" {A1 A2 B1} B1
} -result {A1 == 1'b1 && A2 == 1'b0}

test verilog_gen-3.2 {a postfix negation, & and a space join terms} -body {
    list [verilog::condition "A1' & A2" {A1 A2 B1} B1] [verilog::condition "!A1 A2" {A1 A2 B1} B1]
} -result {{A1 == 1'b0 && A2 == 1'b1} {A1 == 1'b0 && A2 == 1'b1}}

test verilog_gen-3.3 {a dangling operator fails} -body {
    verilog::condition "!A1 &" {A1 A2 B1} B1
} -returnCodes error -result {when '!A1 &' is no conjunction of pins and negated pins, and the model takes no other}

test verilog_gen-3.4 {a negated group fails} -body {
    verilog::condition "!(A1 & A2)" {A1 A2 B1} B1
} -returnCodes error -result {when '!(A1 & A2)' is no conjunction of pins and negated pins, and the model takes no other}

test verilog_gen-3.5 {an empty when fails} -body {
    verilog::condition " " {A1 A2 B1} B1
} -returnCodes error -result {when ' ' is no conjunction of pins and negated pins, and the model takes no other}

test verilog_gen-3.6 {a pin named twice fails} -body {
    verilog::condition "A1 & !A1" {A1 A2 B1} B1
} -returnCodes error -result {when 'A1 & !A1' names A1 twice}

test verilog_gen-3.7 {a condition is compared with an sdf_cond without spaces or enclosing parentheses} -body {
    list [verilog::bare "(A1 == 1'b1 && A2 == 1'b0)"] [verilog::bare "A1 == 1'b1 && A2 == 1'b0"] [verilog::bare "(A1) && (A2)"]
} -result {A1==1'b1&&A2==1'b0 A1==1'b1&&A2==1'b0 (A1)&&(A2)}

# SDF annotation in Icarus Verilog, run for the statement in char/verilog.tcl.
# The model's paths give 0.074 ns for R falling, 0.077 ns for R rising, 0.095
# ns for F rising and 0.101 ns for F falling; the SDF files give 0.8, 0.7, 0.5
# and 0.6 ns, as full triples so that vvp's choice of the typical value does not matter.

test verilog_gen-4.1 {vvp skips every COND entry with a warning under -sdf-verbose, and the paths keep the model's delays} -body {
    set lines [verilog_gen_test::annotated verilog_cond.sdf {} -sdf-verbose]
    list [llength [lsearch -all -glob $lines "SDF WARNING: *verilog_cond.sdf:1\[1357\]: COND not supported."]] \
        [lsearch -all -inline -regexp $lines {^[0-9.]+ [01x]$}]
} -result {4 {{2.074 0} {4.077 1} {6.095 0} {8.101 1}}}

test verilog_gen-4.2 {without -sdf-verbose vvp skips the COND entries silently} -body {
    set lines [verilog_gen_test::annotated verilog_cond.sdf {}]
    list [lsearch -all -inline $lines SDF*] [lsearch -all -inline -regexp $lines {^[0-9.]+ [01x]$}]
} -result {{} {{2.074 0} {4.077 1} {6.095 0} {8.101 1}}}

test verilog_gen-4.3 {the same entries with no COND reach every conditional path of their pins} -body {
    set lines [verilog_gen_test::annotated verilog_iopath.sdf {} -sdf-verbose]
    list [lsearch -all -inline $lines "SDF WARNING*"] [lsearch -all -inline -regexp $lines {^[0-9.]+ [01x]$}]
} -result {{} {{2.800 0} {4.700 1} {6.500 0} {8.600 1}}}

# OpenSTA's write_sdf gives each value as (min::max), with no typical.
test verilog_gen-4.4 {values with no typical are skipped silently unless iverilog takes the maximum} -body {
    set typical [verilog_gen_test::annotated verilog_minmax.sdf {} -sdf-verbose]
    set maximum [verilog_gen_test::annotated verilog_minmax.sdf -Tmax -sdf-verbose]
    list [lsearch -all -inline $typical "SDF WARNING*"] [lsearch -all -inline -regexp $typical {^[0-9.]+ [01x]$}] \
        [lsearch -all -inline -regexp $maximum {^[0-9.]+ [01x]$}]
} -result {{} {{2.074 0} {4.077 1} {6.095 0} {8.101 1}} {{2.800 0} {4.700 1} {6.500 0} {8.600 1}}}

# the reset-loadable stage

proc verilog_gen_test::reset {} {
    variable folder
    set output [file join $folder reset]
    file delete -force $output
    generate $output tests/cases/verilog_rstage.lib sw_rstage
    return $output
}

proc verilog_gen_test::reset_edited {name args} {
    edited verilog_rstage.lib $name $args
}

# At the ring-neighbour point the F and R paths have the delays of
# verilog_cond.lib, now under RST low. Each RST and LD table holds one value:
# the clear 0.350 ns, the preset 0.400 ns, the release that makes Y rise 0.250
# ns and fall 0.220 ns, and LD 0.450 ns rising and 0.380 ns falling.
test verilog_gen-5.1 {the reset stage's model: preset and clear from RST's rising edge, and the statetable over four inputs} -body {
    set output [verilog_gen_test::reset]
    expr {[verilog_gen_test::text [file join $output sw_rstage.v]] eq
        [verilog_gen_test::text [file join $verilog_gen_test::cases verilog_rstage_sw_rstage.v]]}
} -result 1

test verilog_gen-5.2 {each path's condition is the sdf_cond of its arc} -body {
    set library [libread::load [file join $verilog_gen_test::cases verilog_rstage.lib]]
    set stated {}
    foreach group [libread::groups [libread::pin $library sw_rstage Y] timing] {
        lappend stated [list [libread::attribute $group related_pin] [libread::attribute $group sdf_cond]]
    }
    set written {}
    foreach line [verilog_gen_test::specify [file join $verilog_gen_test::cases verilog_rstage.lib] sw_rstage] {
        if {![regexp {^\s*if \((.*)\) \((?:posedge |negedge )?(\w+) =>} $line -> condition related]} {
            error "unparsed path: '$line'"
        }
        lappend written [list $related $condition]
    }
    list [llength $written] [expr {[lsort $stated] eq [lsort $written]}]
} -result {9 1}

namespace eval verilog_gen_test {
    variable reset_bench {`timescale 1ns/1ps
module bench;
    reg f, r, rst, ld;
    wire y, ks, kz;
    sw_rstage stage (.F(f), .R(r), .RST(rst), .LD(ld), .Y(y), .KS(ks), .KZ(kz));
    always @(y) if ($realtime > 0.5) $display("%.3f %b", $realtime, y);
    initial begin
        f = 0; r = 1; rst = 1; ld = 0;
        #1 ld = 1;
        #1 ld = 0;
        #1 rst = 0;
        #1 f = 1;
        #1 r = 0;
        #1 ld = 1;
        #1 rst = 1;
        #1 rst = 0;
        #1 ld = 0;
        #1 f = 0;
        #1 r = 1;
        #1 rst = 1;
        #1 $finish;
    end
endmodule
}
}

test verilog_gen-5.3 {a simulation delays each edge by its arc: load, release, preset, firing and clear} -body {
    set output [verilog_gen_test::reset]
    set bench [file join $output bench.v]
    set channel [open $bench w]
    puts -nonewline $channel $verilog_gen_test::reset_bench
    close $channel
    set compiled [file join $output bench.vvp]
    verilog_gen_test::iverilog -g2012 -gspecify -o $compiled $bench [file join $output sw_rstage.v]
    lsearch -all -inline -regexp [split [exec vvp -n $compiled] \n] {^[0-9.]+ [01x]$}
} -result {{1.450 1} {2.380 0} {3.250 1} {5.074 0} {7.400 1} {8.220 0} {11.077 1} {12.350 0}}

test verilog_gen-5.4 {an active-low clear asserts on the falling edge of its pin} -body {
    set path [verilog_gen_test::reset_edited active_low "timing_sense : negative_unate;\n        timing_type : clear;" \
        "timing_sense : positive_unate;\n        timing_type : clear;"]
    lsearch -inline [verilog_gen_test::specify $path sw_rstage] *1'b0))*
} -result {        if (LD == 1'b0) (negedge RST => (Y : 1'b0)) = (0.350, 0.350);}

test verilog_gen-5.5 {a preset arc that is neither positive nor negative unate fails} -body {
    set path [verilog_gen_test::reset_edited non_unate "timing_sense : positive_unate;\n        timing_type : preset;" \
        "timing_sense : non_unate;\n        timing_type : preset;"]
    verilog_gen_test::generate [file join $verilog_gen_test::folder non_unate] $path sw_rstage
} -returnCodes error -result {verilog: sw_rstage: the preset arc from RST to Y is non_unate, and it must be positive_unate or negative_unate}

test verilog_gen-5.6 {a clear arc with no timing_sense fails} -body {
    set path [verilog_gen_test::reset_edited no_sense "timing_sense : negative_unate;\n        timing_type : clear;" \
        "timing_type : clear;"]
    verilog_gen_test::generate [file join $verilog_gen_test::folder no_sense] $path sw_rstage
} -returnCodes error -result {verilog: sw_rstage: the clear arc from RST to Y has no timing_sense}

test verilog_gen-5.7 {a statetable over other inputs than the cell's fails} -body {
    set path [verilog_gen_test::reset_edited other "statetable (\"F R RST LD\", \"IQ\")" "statetable (\"F R RST KS\", \"IQ\")"]
    verilog::model [libread::load $path] sw_rstage other.lib
} -returnCodes error -result {the statetable of sw_rstage is over F, R, RST, KS, not its inputs F, R, RST, LD}

cleanupTests
