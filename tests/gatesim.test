package require tcltest 2.5
namespace import ::tcltest::*

namespace eval gatesim_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build gatesim_test]
    variable cases [file join $root tests cases]

    # LD of stages 0 to 4. Y[3] equals Y[4] and every other neighbour pair
    # differs, so the ring holds one token.
    variable load {1 0 1 0 0}

    # The run ends after this many Y events once RST has fallen, and stage 0
    # must have toggled this often by then.
    variable events 120
    variable toggles 20
}
source [file join $gatesim_test::root char verilog.tcl]

proc gatesim_test::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# places i where Y[i] equals Y[i+1], round the ring
proc gatesim_test::tokens {levels} {
    set count 0
    foreach here $levels next [concat [lrange $levels 1 end] [lindex $levels 0]] {
        incr count [expr {$here eq $next}]
    }
    return $count
}

# Five stages, each Y to the next stage's F and the previous stage's R. vvp
# prints the levels as RST falls and at every Y event, Y[4] first, and stops
# itself after a count of events; a ring that stalls ends the run early.
proc gatesim_test::bench {load events} {
    set text "`timescale 1ns/1ps\nmodule ring;\n    reg rst;\n    wire \[4:0\] y;\n    integer events;\n\n"
    foreach stage {0 1 2 3 4} level $load {
        set before [expr {($stage + 4) % 5}]
        set after [expr {($stage + 1) % 5}]
        append text "    sw_rstage stage$stage (.F(y\[$before\]), .R(y\[$after\]), .RST(rst), .LD(1'b$level),\
            .Y(y\[$stage\]), .KS(), .KZ());\n"
    }
    append text "
    always @(y) begin
        \$display(\"ring %.3f %b %b\", \$realtime, rst, y);
        if (!rst) begin
            events = events + 1;
            if (events >= $events) \$finish;
        end
    end

    initial begin
        events = 0;
        rst = 1;
        #5 \$display(\"release %.3f %b\", \$realtime, y);
        rst = 0;
    end
endmodule
"
    return $text
}

# the model of sw_rstage that char/verilog.tcl writes from a Liberty, with a
# patch planted in it if one is named
proc gatesim_test::model {liberty name {patch ""}} {
    variable folder
    set output [file join $folder $name]
    file delete -force $output
    verilog::main [list $liberty $output sw_rstage]
    set model [file join $output sw_rstage.v]
    if {$patch ne "" && [catch {exec patch --silent --no-backup-if-mismatch $model $patch 2>@1} message]} {
        error "the patch [file tail $patch] does not apply: $message"
    }
    return $model
}

# vvp's lines for the ring of one model
proc gatesim_test::run {model name} {
    variable folder
    variable load
    variable events
    set bench [file join $folder $name ring.v]
    write $bench [bench $load $events]
    set compiled [file join $folder $name ring.vvp]
    if {[catch {exec iverilog -g2012 -gspecify -o $compiled $bench $model 2>@1} message]} {
        error "iverilog: $message"
    }
    if {[catch {exec vvp -n $compiled 2>@1} output]} {
        error "vvp: $output"
    }
    split [string trimright $output \n] \n
}

# {events N toggles N tokens N} of a run, or an error for what the ring did
# wrong: a pattern other than the one loaded when RST falls, an unknown level,
# a token count that moves, or too few toggles of stage 0
proc gatesim_test::judge {lines load toggles} {
    set wanted [tokens $load]
    set last {}
    set count 0
    set flips 0
    foreach line $lines {
        if {[regexp {^\S+:\d+: \$finish called at \d+ \(1ps\)$} $line]} continue
        if {[regexp {^release ([0-9.]+) ([01xz]{5})$} $line -> time bits]} {
            if {[llength $last]} {
                error "a second release at $time ns"
            }
            set last [lreverse [split $bits ""]]
            if {$last ne $load} {
                error "when RST falls the ring holds [join $last {}], not the loaded [join $load {}]"
            }
            continue
        }
        if {![regexp {^ring ([0-9.]+) ([01x]) ([01xz]{5})$} $line -> time reset bits]} {
            error "unparsed line: '$line'"
        }
        set levels [lreverse [split $bits ""]]
        if {$reset ne "0"} {
            if {[llength $last]} {
                error "at $time ns RST is $reset after the release"
            }
            continue
        }
        if {![llength $last]} {
            error "a Y event at $time ns before the release"
        }
        incr count
        if {[regexp {[xz]} $bits]} {
            error "at $time ns Y is [join $levels {}], with an unknown level"
        }
        set found [tokens $levels]
        if {$found != $wanted} {
            error "at $time ns Y is [join $levels {}], which holds $found tokens, not $wanted"
        }
        incr flips [expr {[lindex $levels 0] ne [lindex $last 0]}]
        set last $levels
    }
    if {![llength $last]} {
        error "the run has no release"
    }
    if {!$count} {
        error "no Y event after RST fell"
    }
    if {$flips < $toggles} {
        error "stage 0 toggled $flips times in $count events, and $toggles are needed"
    }
    dict create events $count toggles $flips tokens $wanted
}

proc gatesim_test::ring {model name} {
    variable load
    variable toggles
    judge [run $model $name] $load $toggles
}

# lines as vvp prints them, from levels Y[0] first: the load under RST and at
# the release at 5 ns, then each level after it, 0.1 ns apart
proc gatesim_test::printed {load args} {
    set lines [list "ring 0.400 1 [join [lreverse $load] {}]" "release 5.000 [join [lreverse $load] {}]"]
    set time 5.0
    foreach levels $args {
        set time [expr {$time + 0.1}]
        lappend lines [format "ring %.3f 0 %s" $time [join [lreverse $levels] {}]]
    }
    return $lines
}

# one token moving round: from 10100 stage 4 fires, then 0, 1, 2 and 3
proc gatesim_test::laps {count} {
    set levels {1 0 1 0 0}
    set found {}
    for {set step 0} {$step < $count} {incr step} {
        set stage [expr {(4 + $step) % 5}]
        lset levels $stage [expr {1 - [lindex $levels $stage]}]
        lappend found $levels
    }
    return $found
}

# tokens

test gatesim-1.1 {the loaded pattern holds one token; two more equal pairs make three} -body {
    list [gatesim_test::tokens $gatesim_test::load] [gatesim_test::tokens {1 0 1 1 1}] [gatesim_test::tokens {0 0 0 0 0}]
} -result {1 3 5}

# the ring on generated models

test gatesim-2.1 {a ring of five, from the model of the hand-written Liberty, runs 120 events with one token} -body {
    set model [gatesim_test::model [file join $gatesim_test::cases verilog_rstage.lib] good]
    gatesim_test::ring $model good
} -result {events 120 toggles 24 tokens 1}

test gatesim-2.2 {the model with the deliberate bug of F and R alone fails the ring} -body {
    set model [gatesim_test::model [file join $gatesim_test::cases verilog_rstage.lib] fr_only \
        [file join $gatesim_test::cases gatesim_fr_only.patch]]
    gatesim_test::ring $model fr_only
} -returnCodes error -result {when RST falls the ring holds xxxxx, not the loaded 10100}

test gatesim-2.3 {a ring from the committed typical Liberty runs 120 events with one token} -body {
    set model [gatesim_test::model [file join $gatesim_test::root lib tt swdraft_tt.lib] committed]
    gatesim_test::ring $model committed
} -result {events 120 toggles 24 tokens 1}

# the judge on lines written here

# Stage 0 toggles at the second event and every fifth after it, so for the
# 20th time at event 97.
test gatesim-3.1 {exactly 20 toggles of stage 0 pass} -body {
    gatesim_test::judge [gatesim_test::printed {1 0 1 0 0} {*}[gatesim_test::laps 97]] {1 0 1 0 0} 20
} -result {events 97 toggles 20 tokens 1}

test gatesim-3.2 {19 toggles of stage 0 fail} -body {
    gatesim_test::judge [gatesim_test::printed {1 0 1 0 0} {*}[gatesim_test::laps 96]] {1 0 1 0 0} 20
} -returnCodes error -result {stage 0 toggled 19 times in 96 events, and 20 are needed}

test gatesim-3.3 {a token gained at one event fails} -body {
    gatesim_test::judge [gatesim_test::printed {1 0 1 0 0} {1 0 1 0 1} {1 0 1 1 1}] {1 0 1 0 0} 1
} -returnCodes error -result {at 5.200 ns Y is 10111, which holds 3 tokens, not 1}

test gatesim-3.4 {an unknown level after the release fails} -body {
    gatesim_test::judge [gatesim_test::printed {1 0 1 0 0} {1 0 1 0 x}] {1 0 1 0 0} 1
} -returnCodes error -result {at 5.100 ns Y is 1010x, with an unknown level}

test gatesim-3.5 {a pattern other than the loaded one when RST falls fails} -body {
    gatesim_test::judge [gatesim_test::printed {1 0 1 1 0} {1 0 1 1 1}] {1 0 1 0 0} 1
} -returnCodes error -result {when RST falls the ring holds 10110, not the loaded 10100}

test gatesim-3.10 {an event before the release fails, and so does a second release} -body {
    set lines [gatesim_test::printed {1 0 1 0 0} {1 0 1 0 1}]
    list [catch {gatesim_test::judge [lreplace $lines 1 1] {1 0 1 0 0} 1} message] $message \
        [catch {gatesim_test::judge [linsert $lines end [lindex $lines 1]] {1 0 1 0 0} 1} message] $message
} -result {1 {a Y event at 5.100 ns before the release} 1 {a second release at 5.000 ns}}

test gatesim-3.6 {a garbled line fails} -body {
    set lines [gatesim_test::printed {1 0 1 0 0} {1 0 1 0 1}]
    lset lines 1 "ring 5.100 0 1O101"
    gatesim_test::judge $lines {1 0 1 0 0} 1
} -returnCodes error -result {unparsed line: 'ring 5.100 0 1O101'}

test gatesim-3.7 {a run with no event after the release fails} -body {
    gatesim_test::judge [gatesim_test::printed {1 0 1 0 0}] {1 0 1 0 0} 1
} -returnCodes error -result {no Y event after RST fell}

test gatesim-3.8 {a run with no release fails} -body {
    gatesim_test::judge [lrange [gatesim_test::printed {1 0 1 0 0}] 0 0] {1 0 1 0 0} 1
} -returnCodes error -result {the run has no release}

test gatesim-3.9 {vvp's line on \$finish is read, and others are not} -body {
    set lines [concat [gatesim_test::printed {1 0 1 0 0} {*}[gatesim_test::laps 5]] [list {ring.v:17: $finish called at 5500 (1ps)}]]
    list [gatesim_test::judge $lines {1 0 1 0 0} 1] \
        [catch {gatesim_test::judge [concat $lines {{VCD warning: nothing}}] {1 0 1 0 0} 1} message] $message
} -result {{events 5 toggles 1 tokens 1} 1 {unparsed line: 'VCD warning: nothing'}}

cleanupTests
