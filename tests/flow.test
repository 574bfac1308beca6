package require tcltest 2.5
namespace import ::tcltest::*

namespace eval flow_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build flow_test]
    variable runs 0
}
file mkdir $flow_test::folder

proc flow_test::text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc flow_test::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# signoff/cells.mk beside a swdraft.toml of the given text; what make prints
# for SWDRAFT_CELLS, or its error
proc flow_test::cells {name toml} {
    variable root
    variable folder
    set here [file join $folder $name]
    file delete -force $here
    file mkdir $here
    file copy [file join $root signoff cells.mk] $here
    if {$toml ne ""} {
        write [file join $here swdraft.toml] $toml
    }
    write [file join $here test.mk] "include $here/cells.mk\nall:\n\t@echo \"\$(SWDRAFT_CELLS)\"\n"
    if {[catch {exec make -s -f [file join $here test.mk] 2>@1} message]} {
        regsub {\nchild process exited abnormally$} $message {} message
        error $message
    }
    return $message
}

# OpenROAD on a netlist with the kit's views and ours; the script's last value
proc flow_test::openroad {verilog top script} {
    variable root
    variable folder
    variable runs
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        error "FLOW_HOME names no OpenROAD flow"
    }
    set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
    set lines [list \
        "read_lef $platform/lef/sg13g2_tech.lef" \
        "read_lef $platform/lef/sg13g2_stdcell.lef"]
    foreach lef [lsort [glob -directory [file join $root lef] sw_*.lef]] {
        lappend lines "read_lef $lef"
    }
    lappend lines \
        "read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib" \
        "read_liberty $root/lib/tt/swdraft_tt.lib" \
        "read_verilog $verilog" \
        "link_design $top" \
        "puts \"result: \[eval [list $script]\]\""
    set path [write [file join $folder openroad_[incr runs].tcl] [join $lines \n]\n]
    set status [catch {exec openroad -no_init -no_splash -exit $path 2>@1} message]
    if {$status || ![regexp -line {^result: (.*)$} $message -> result]} {
        error "openroad: $message"
    }
    return $result
}
# names of the instances marked do-not-touch, as an OpenROAD script
namespace eval flow_test {
    variable marked {
        set marked {}
        foreach instance [[ord::get_db_block] getInsts] {
            if {[$instance isDoNotTouch]} {
                lappend marked [$instance getName]
            }
        }
        lsort $marked
    }
}

# the one list of our cells

test flow-1.1 {the Makefile's list is [library] cells of signoff/swdraft.toml} -body {
    flow_test::cells committed [flow_test::text [file join $flow_test::root signoff swdraft.toml]]
} -result {sw_cstage sw_norl sw_norr sw_rstage sw_tapcap}

test flow-1.2 {an empty list stops make} -body {
    flow_test::cells empty "\[library\]\ncells = \[\]\n"
} -returnCodes error -match glob -result {*no cells read from \[library\] cells of *}

test flow-1.3 {a missing configuration stops make} -body {
    flow_test::cells missing ""
} -returnCodes error -match glob -result {*no cells read from \[library\] cells of *}

test flow-1.4 {a garbled configuration stops make} -body {
    flow_test::cells garbled "\[library\]\ncells = \[\"sw_cstage\",\n"
} -returnCodes error -match glob -result {*no cells read from \[library\] cells of *}

test flow-1.5 {a configuration with no [library] stops make} -body {
    flow_test::cells unlisted "\[routed\]\nodb = \"x\"\n"
} -returnCodes error -match glob -result {*no cells read from \[library\] cells of *}

# the library's OpenROAD file

test flow-2.1 {its ring stages and the tap are the cells of [library]} -body {
    set toml [flow_test::text [file join $flow_test::root signoff swdraft.toml]]
    set listed [flow_test::cells stages $toml]
    regexp -line {^tap = "(\S+)"} $toml -> tap
    set interp [interp create]
    try {
        $interp eval {proc set_placement_padding {args} {}}
        $interp eval [list source [file join $flow_test::root lib swdraft_openroad.tcl]]
        set stages [$interp eval {set swdraft::stages}]
    } finally {
        interp delete $interp
    }
    expr {[lsort [list {*}$stages $tap]] eq [lsort $listed]}
} -result 1

test flow-2.2 {sourcing it pads the ring stages one site each side} -body {
    set interp [interp create]
    try {
        $interp eval {proc set_placement_padding {args} {lappend ::padded $args}}
        $interp eval [list source [file join $flow_test::root lib swdraft_openroad.tcl]]
        $interp eval {set ::padded}
    } finally {
        interp delete $interp
    }
} -result {{-masters {sw_cstage sw_norl sw_norr sw_rstage} -left 1 -right 1}}

test flow-2.3 {in OpenROAD, the block's 20 stages are marked by master and nothing else} -body {
    flow_test::openroad [file join $flow_test::root block sw_block.v] sw_block "
        source [file join $flow_test::root lib swdraft_openroad.tcl]
        list \[swdraft::keep_stages\] \[eval {$flow_test::marked}\]
    "
} -result {20 {c_stage0 c_stage1 c_stage2 c_stage3 c_stage4 l_stage0 l_stage1 l_stage2 l_stage3 l_stage4 r_stage0 r_stage1 r_stage2 r_stage3 r_stage4 s_stage0 s_stage1 s_stage2 s_stage3 s_stage4}}

test flow-2.4 {the block's hook marks the stages and the observation buffers} -body {
    flow_test::openroad [file join $flow_test::root block sw_block.v] sw_block "
        source [file join $flow_test::root block dont_touch_cells.tcl]
        llength \[eval {$flow_test::marked}\]
    "
} -result 24

test flow-2.5 {in a design with no ring stage the library marks nothing and the block's hook fails} -body {
    set verilog [flow_test::write [file join $flow_test::folder kit_only.v] \
        "module kit_only (input a, output y);\n  sg13g2_buf_1 observe (.A(a), .X(y));\nendmodule\n"]
    list \
        [flow_test::openroad $verilog kit_only "
            source [file join $flow_test::root lib swdraft_openroad.tcl]
            list \[swdraft::keep_stages\] \[eval {$flow_test::marked}\]
        "] \
        [flow_test::openroad $verilog kit_only "
            catch {source [file join $flow_test::root block dont_touch_cells.tcl]} message
            set message
        "]
} -result {{0 {}} {no ring stage found to mark do-not-touch}}

cleanupTests
