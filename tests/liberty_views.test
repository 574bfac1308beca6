package require tcltest 2.5
namespace import ::tcltest::*

namespace eval liberty_views_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build liberty_views_test]
    variable cases [file join $root tests cases]
    variable program openroad
}
source [file join $liberty_views_test::root char liberty.tcl]
source [file join $liberty_views_test::root bench ngspice.tcl]
source [file join $liberty_views_test::root char deck.tcl]

proc liberty_views_test::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a case Liberty by its short name
proc liberty_views_test::case {name} {
    variable cases
    file join $cases liberty_views_$name.lib
}

# OpenROAD script for one Liberty, loaded beside the kit's Liberty of its
# corner as the flow loads them. What the check reads goes out on lines that
# start with views. OpenSTA gives no footprint property, so the footprints are
# taken from the libraries as it writes them out again.
proc liberty_views_test::script {liberty library kit lefs top folder} {
    set text ""
    foreach lef $lefs {
        append text [list read_lef $lef] \n
    }
    append text [list read_liberty $kit] \n [list read_liberty $liberty] \n
    append text [list read_verilog $top] \n "link_design top\n"
    append text [list set folder $folder] \n [list set name $library] \n
    append text {
foreach library [get_libs *] {
    sta::write_liberty [get_name $library] [file join $folder [get_name $library].lib]
    puts "views written [get_name $library]"
}
foreach cell [get_lib_cells $name/*] {
    set cell_name [get_name $cell]
    puts "views cell $cell_name [get_property $cell dont_use]"
    foreach pin [get_lib_pins -quiet $name/$cell_name/*] {
        puts "views pin $cell_name [get_name $pin] [get_property $pin direction]"
    }
    tee -quiet -variable report [list report_equiv_cells -match_cell_footprint $cell]
    foreach line [split $report \n] {
        puts "views equiv $cell_name $line"
    }
}
puts "views done"
}
    return $text
}

# Cells that report_equiv_cells lists, from its lines; a line it does not
# know, or a count that differs from the rows, fails.
proc liberty_views_test::equivalents {cell lines} {
    set count ""
    set found {}
    foreach line $lines {
        if {[regexp {^The following (\d+) cells are equivalent to (\S+) with matching cell_footprint:$} $line -> count base]} {
            if {$base ne $cell} {
                error "the equivalence report of $cell is about $base"
            }
        } elseif {[regexp {^\s*$|^=+$|^-+$|^\s+Cell\s+Area\M|^\s+\(um\^2\)} $line]} {
            continue
        } elseif {$count ne "" && [regexp {^\*?(\S+)\s+[0-9.]+\s+[0-9.]+(\s|$)} $line -> name]} {
            lappend found $name
        } else {
            error "unparsed line in the equivalence report of $cell: '$line'"
        }
    }
    if {$count eq ""} {
        error "the equivalence report of $cell has no count"
    }
    if {$count != [llength $found]} {
        error "the equivalence report of $cell counts $count cells and lists [llength $found]"
    }
    return $found
}

# {cells {name {dont_use D pins {{pin direction} ...} equivalents {...}}}
# written {library ...} warnings {line ...}} from OpenROAD's output. Warnings
# are the lines that name the Liberty file, whose tail is given.
proc liberty_views_test::parse {text tail} {
    set cells [dict create]
    set written {}
    set warnings {}
    set reports [dict create]
    set done 0
    foreach line [split $text \n] {
        if {![string match "views *" $line]} {
            if {[string first $tail $line] >= 0 && [regexp -nocase {warning|error} $line]} {
                lappend warnings [string trim $line]
            }
            continue
        }
        if {$done} {
            error "a line after views done: '$line'"
        }
        if {[regexp {^views written (\S+)$} $line -> library]} {
            lappend written $library
        } elseif {[regexp {^views cell (\S+) ([01])$} $line -> cell flag]} {
            if {[dict exists $cells $cell]} {
                error "OpenROAD gave cell $cell twice"
            }
            dict set cells $cell [dict create dont_use $flag pins {}]
            dict set reports $cell {}
        } elseif {[regexp {^views pin (\S+) (\S+) (\S+)$} $line -> cell pin direction]} {
            if {![dict exists $cells $cell]} {
                error "a pin of $cell before the cell: '$line'"
            }
            dict set cells $cell pins [linsert [dict get $cells $cell pins] end [list $pin $direction]]
        } elseif {[regexp {^views equiv (\S+) (.*)$} $line -> cell rest] || [regexp {^views equiv (\S+)$} $line -> cell rest]} {
            if {![dict exists $cells $cell]} {
                error "an equivalence line of $cell before the cell: '$line'"
            }
            dict lappend reports $cell $rest
        } elseif {$line eq "views done"} {
            set done 1
        } else {
            error "unparsed line: '$line'"
        }
    }
    if {!$done} {
        error "OpenROAD stopped before views done"
    }
    if {![dict size $cells]} {
        error "OpenROAD gave no cell"
    }
    dict for {cell lines} $reports {
        dict set cells $cell equivalents [equivalents $cell $lines]
    }
    return [dict create cells $cells written $written warnings $warnings]
}

# {cell footprint} of each cell of a Liberty that OpenSTA wrote, the footprint
# empty where it has none
proc liberty_views_test::footprints {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [dict create]
    set starts [regexp -all -indices -inline -line {^\s*cell\s*\(\s*"?[^")]+"?\s*\)\s*\{} $text]
    if {![llength $starts]} {
        error "[file tail $path] as OpenSTA wrote it has no cell"
    }
    lappend starts [list [string length $text] [string length $text]]
    foreach start [lrange $starts 0 end-1] next [lrange $starts 1 end] {
        set body [string range $text [lindex $start 0] [expr {[lindex $next 0] - 1}]]
        regexp {cell\s*\(\s*"?([^")]+)"?\s*\)} $body -> cell
        set footprint ""
        regexp -line {^\s*cell_footprint\s*:\s*"([^"]*)"\s*;} $body -> footprint
        dict set found $cell $footprint
    }
    return $found
}

# OpenROAD's view of one Liberty: parse's dict with footprints {cell
# footprint} of ours and kit {cell footprint} of the kit's cells
proc liberty_views_test::view {liberty} {
    variable root
    variable folder
    variable program
    if {![file exists $liberty]} {
        error "no Liberty $liberty"
    }
    if {[auto_execok [lindex $program 0]] eq ""} {
        error "no [lindex $program 0] to load $liberty into"
    }
    set library [libread::load $liberty]
    set name [lindex $library 2 0]
    set cells [lmap group [libread::groups $library cell] {lindex $group 2 0}]
    set corner {}
    foreach attribute {nom_voltage nom_temperature} {
        set value [string trim [libread::attribute $library $attribute]]
        libread::number $value $attribute
        lappend corner $value
    }
    set kit [liberty::kit_file [ngspice::kit] {*}$corner]

    set lefs {}
    foreach lef {sg13g2_tech.lef sg13g2_stdcell.lef} {
        lappend lefs [file join [ngspice::kit] libs.ref sg13g2_stdcell lef $lef]
    }
    foreach cell $cells {
        lappend lefs [file join $root lef $cell.lef]
    }
    foreach lef $lefs {
        if {![file exists $lef]} {
            error "no LEF $lef for $liberty"
        }
    }

    set run [file join $folder [file rootname [file tail $liberty]]]
    file delete -force $run
    set top [file join $run top.v]
    write $top "module top (a, y);\n  input a;\n  output y;\n  sg13g2_inv_1 inverter (.A(a), .Y(y));\nendmodule\n"
    set script [file join $run views.tcl]
    write $script [script [file normalize $liberty] $name $kit $lefs $top $run]
    if {[catch {exec {*}$program -no_init -no_splash -exit $script 2>@1} output]} {
        error "OpenROAD failed on [file tail $liberty]: [join [lrange [split $output \n] end-5 end] \n]"
    }
    set view [parse $output [file tail $liberty]]

    set loaded [lsort [dict keys [dict get $view cells]]]
    if {$loaded ne [lsort $cells]} {
        error "OpenROAD read cells [join $loaded {, }] from [file tail $liberty], which has [join [lsort $cells] {, }]"
    }
    if {$name ni [dict get $view written]} {
        error "OpenROAD wrote no library $name"
    }
    dict set view kit [dict create]
    foreach written [dict get $view written] {
        set found [footprints [file join $run $written.lib]]
        if {$written eq $name} {
            dict set view footprints $found
        } else {
            dict set view kit [dict merge [dict get $view kit] $found]
        }
    }
    set written [lsort [dict keys [dict get $view footprints]]]
    if {$written ne [lsort $cells]} {
        error "OpenSTA wrote cells [join $written {, }] of [file tail $liberty], which has [join [lsort $cells] {, }]"
    }
    return $view
}

# {stages findings} of a view: the cells with the ports of a ring stage, and
# what a flow could not trust. The kit's platform in the OpenROAD flow sets
# MATCH_CELL_FOOTPRINT, so the resizer may swap any two cells of one function
# and one footprint. report_equiv_cells leaves dont_use cells out, so a
# footprint shared by two dont_use stages is caught only by comparing the
# footprints themselves.
proc liberty_views_test::findings {view} {
    set stages {}
    set findings {}
    set footprints [dict get $view footprints]
    set all [dict merge [dict get $view kit] $footprints]
    foreach cell [lsort [dict keys [dict get $view cells]]] {
        set setting [dict get $view cells $cell]
        set ports {}
        foreach pin [dict get $setting pins] {
            lassign $pin name direction
            if {$direction eq "unknown"} {
                lappend findings "$cell: pin $name has no direction OpenROAD knows"
            }
            if {$direction ne "internal"} {
                lappend ports $name
            }
        }

        # ring stages
        if {"F" in $ports && "R" in $ports && "Y" in $ports} {
            lappend stages $cell
            if {![dict get $setting dont_use]} {
                lappend findings "$cell: a ring stage that synthesis may use"
            }
        }

        # footprints
        set footprint [dict get $footprints $cell]
        if {$footprint eq ""} {
            lappend findings "$cell: no cell_footprint"
        } else {
            set sharing {}
            dict for {other other_footprint} $all {
                if {$other ne $cell && $other_footprint eq $footprint} {
                    lappend sharing $other
                }
            }
            if {[llength $sharing]} {
                lappend findings "$cell: footprint $footprint shared with [join [lsort $sharing] {, }]"
            }
        }

        # what the resizer would swap in
        set swapped [lsearch -all -inline -not -exact [dict get $setting equivalents] $cell]
        if {[llength $swapped]} {
            lappend findings "$cell: report_equiv_cells offers [join [lsort $swapped] {, }]"
        }
    }
    foreach warning [dict get $view warnings] {
        lappend findings "OpenROAD: $warning"
    }
    return [list $stages $findings]
}

proc liberty_views_test::check {liberty} {
    findings [view $liberty]
}

# the committed views

test liberty_views-1.1 {the committed typical Liberty: four ring stages, and nothing a flow could not trust} -body {
    liberty_views_test::check [file join $liberty_views_test::root lib tt swdraft_tt.lib]
} -result {{sw_cstage sw_norl sw_norr sw_rstage} {}}

test liberty_views-1.2 {the committed slow Liberty: four ring stages, and nothing a flow could not trust} -body {
    liberty_views_test::check [file join $liberty_views_test::root lib ss swdraft_ss.lib]
} -result {{sw_cstage sw_norl sw_norr sw_rstage} {}}

# short cases

test liberty_views-2.1 {the good case has no finding} -body {
    liberty_views_test::check [liberty_views_test::case good]
} -result {{sw_cstage sw_norl sw_norr} {}}

test liberty_views-2.2 {two cells on one footprint are flagged though both are dont_use} -body {
    lindex [liberty_views_test::check [liberty_views_test::case shared]] 1
} -result {{sw_norl: footprint nor shared with sw_norr} {sw_norr: footprint nor shared with sw_norl}}

test liberty_views-2.3 {a ring stage without dont_use is flagged} -body {
    lindex [liberty_views_test::check [liberty_views_test::case usable]] 1
} -result {{sw_norr: a ring stage that synthesis may use}}

test liberty_views-2.4 {Left and Right on one footprint and usable: report_equiv_cells offers each for the other} -body {
    lindex [liberty_views_test::check [liberty_views_test::case swappable]] 1
} -result {{sw_norl: a ring stage that synthesis may use} {sw_norl: footprint nor shared with sw_norr} {sw_norl: report_equiv_cells offers sw_norr} {sw_norr: a ring stage that synthesis may use} {sw_norr: footprint nor shared with sw_norl} {sw_norr: report_equiv_cells offers sw_norl}}

test liberty_views-2.5 {an undeclared statetable node is a pin of unknown direction} -body {
    lindex [liberty_views_test::check [liberty_views_test::case undeclared]] 1
} -result {{sw_cstage: pin IQ has no direction OpenROAD knows}}

test liberty_views-2.6 {a cell without cell_footprint is flagged} -body {
    lindex [liberty_views_test::check [liberty_views_test::case unnamed]] 1
} -result {{sw_tapcap: no cell_footprint}}

test liberty_views-2.7 {a footprint of the kit's is flagged} -body {
    lindex [liberty_views_test::check [liberty_views_test::case kit]] 1
} -result {{sw_tapcap: footprint decap shared with sg13g2_decap_4, sg13g2_decap_8}}

test liberty_views-2.8 {a warning of OpenROAD's on the Liberty is a finding} -body {
    set findings [lindex [liberty_views_test::check [liberty_views_test::case statetable]] 1]
    list [llength $findings] [string match "OpenROAD: *liberty_views_statetable.lib line 22, *'Q'*" [lindex $findings 0]]
} -result {1 1}

# what cannot run

test liberty_views-3.1 {a missing Liberty fails} -body {
    liberty_views_test::check [liberty_views_test::case missing]
} -returnCodes error -match glob -result {no Liberty *liberty_views_missing.lib}

test liberty_views-3.2 {a missing OpenROAD fails} -body {
    set liberty_views_test::program [file join $liberty_views_test::folder absent openroad]
    liberty_views_test::check [liberty_views_test::case good]
} -cleanup {
    set liberty_views_test::program openroad
} -returnCodes error -match glob -result {no */absent/openroad to load *}

test liberty_views-3.3 {a cell with no LEF fails} -body {
    liberty_views_test::check [liberty_views_test::case nolef]
} -returnCodes error -match glob -result {no LEF */lef/sw_spare.lef for *}

test liberty_views-3.4 {OpenROAD ending in an error fails} -body {
    set failing [file join $liberty_views_test::folder failing.tcl]
    liberty_views_test::write $failing "puts {views cell sw_norl 1}\nexit 1\n"
    set liberty_views_test::program [list [info nameofexecutable] $failing]
    liberty_views_test::check [liberty_views_test::case good]
} -cleanup {
    set liberty_views_test::program openroad
} -returnCodes error -match glob -result {OpenROAD failed on liberty_views_good.lib:*}

test liberty_views-3.5 {output that stops before views done fails} -body {
    liberty_views_test::parse "views written swcase_tt\nviews cell sw_norl 1\n" x.lib
} -returnCodes error -result {OpenROAD stopped before views done}

test liberty_views-3.6 {an unknown views line fails} -body {
    liberty_views_test::parse "views cell sw_norl 1\nviews footprint sw_norl norl\nviews done\n" x.lib
} -returnCodes error -result {unparsed line: 'views footprint sw_norl norl'}

test liberty_views-3.7 {a dont_use that is neither 0 nor 1 fails} -body {
    liberty_views_test::parse "views cell sw_norl true\nviews done\n" x.lib
} -returnCodes error -result {unparsed line: 'views cell sw_norl true'}

test liberty_views-3.8 {an equivalence report whose count differs from its rows fails} -body {
    liberty_views_test::parse [join {
        "views cell sw_norl 1"
        "views equiv sw_norl The following 2 cells are equivalent to sw_norl with matching cell_footprint:"
        "views equiv sw_norl sw_norl                                    50.803  1.00 2.43e-10  1.00   -"
        "views done"
    } \n] x.lib
} -returnCodes error -result {the equivalence report of sw_norl counts 2 cells and lists 1}

test liberty_views-3.9 {an equivalence report with a line it does not know fails} -body {
    liberty_views_test::parse [join {
        "views cell sw_norl 1"
        "views equiv sw_norl The following 1 cells are equivalent to sw_norl with matching cell_footprint:"
        "views equiv sw_norl sw_norl  wide"
        "views done"
    } \n] x.lib
} -returnCodes error -result {unparsed line in the equivalence report of sw_norl: 'sw_norl  wide'}

test liberty_views-3.10 {a cell with no equivalence report fails} -body {
    liberty_views_test::parse "views cell sw_norl 1\nviews done\n" x.lib
} -returnCodes error -result {the equivalence report of sw_norl has no count}

test liberty_views-3.11 {a library OpenSTA wrote with no cell fails} -body {
    set path [file join $liberty_views_test::folder empty.lib]
    liberty_views_test::write $path "library (swcase_tt) \{\n\}\n"
    liberty_views_test::footprints $path
} -returnCodes error -result {empty.lib as OpenSTA wrote it has no cell}

test liberty_views-3.12 {footprints are read cell by cell, an absent one as empty} -body {
    set path [file join $liberty_views_test::folder written.lib]
    liberty_views_test::write $path "library (\"swcase_tt\") \{\n  cell (\"sw_norl\") \{\n    cell_footprint : \"norl\";\n  \}\n  cell (\"sw_tapcap\") \{\n    area : 3.6288;\n  \}\n\}\n"
    liberty_views_test::footprints $path
} -result {sw_norl norl sw_tapcap {}}

# the writer

test liberty_views-4.1 {footprints follow the kit: no library prefix, no drive strength} -body {
    lmap name {sw_cstage sw_norl sw_norr sw_tapcap sw_nor_2} {liberty::footprint $name}
} -result {cstage norl norr tapcap nor}

test liberty_views-4.2 {a name outside the library's convention has no footprint} -body {
    liberty::footprint sg13g2_inv_1
} -returnCodes error -result {sg13g2_inv_1 is no swdraft cell name, so it has no footprint}

test liberty_views-4.3 {the writer refuses two cells on one footprint, in either order} -body {
    set corner {temperature 25 supply 1.2}
    set header {attributes {} templates {}}
    lmap cells {{sw_nor_1 {area 1} sw_nor_2 {area 2}} {sw_nor_2 {area 2} sw_nor_1 {area 1}}} {
        catch {liberty::library swcase_tt $cells $header $corner case} message
        set message
    }
} -result {{sw_nor_2 and sw_nor_1 would share the footprint nor} {sw_nor_1 and sw_nor_2 would share the footprint nor}}

test liberty_views-4.4 {a cell with no logic gets its footprint, dont_touch and dont_use} -body {
    liberty::cell sw_tapcap {area 3.6288} {}
} -result "  cell (sw_tapcap) \{\n    area : 3.6288;\n    cell_footprint : \"tapcap\";\n    cell_leakage_power : 0;\n    dont_touch : true;\n    dont_use : true;\n  \}\n"

test liberty_views-4.5 {the reader leaves a statetable node out of the ports} -body {
    libread::pins [libread::load [liberty_views_test::case good]] sw_norl
} -result {{Y output} {F input} {R input} {KS inout} {KZ inout}}

# the writer on a reset-loadable stage: tables of one value, on the kit's grid

proc liberty_views_test::filled {value} {
    lrepeat 7 [lrepeat 7 $value]
}

proc liberty_views_test::reset_entry {} {
    set delay [filled 2e-10]
    set slew [filled 5e-11]
    set arcs [list \
        [list F fall !R&!RST negative_unate $delay $slew] \
        [list F rise R&!RST negative_unate $delay $slew] \
        [list R fall F&!RST positive_unate $delay $slew] \
        [list R rise !F&!RST positive_unate $delay $slew] \
        [list RST rise LD positive_unate $delay $slew preset] \
        [list RST fall !LD negative_unate $delay $slew clear] \
        [list RST rise !F&R negative_unate $delay $slew combinational] \
        [list RST fall F&!R positive_unate $delay $slew] \
        [list LD rise RST positive_unate $delay $slew] \
        [list LD fall RST positive_unate $delay $slew]]
    set energy [filled 1e-15]
    set power [list [list F "" [dict create rise $energy fall $energy]] [list R "" [dict create rise $energy fall $energy]] \
        [list RST LD [dict create rise $energy]] [list RST !LD [dict create fall $energy]] \
        [list RST !F&R [dict create rise $energy]] [list RST F&!R [dict create fall $energy]] \
        [list LD "" [dict create rise $energy fall $energy]]]
    set pins [dict create]
    foreach pin {F R RST LD} {
        dict set pins $pin [dict create rise 2e-15 fall 2e-15 energy [dict create rise [lrepeat 7 1e-16] fall [lrepeat 7 1e-16]]]
    }
    dict create area 50.8032 leakage {!F&!R&!RST&Y 3e-10 F&!R&RST&LD 2e-10} pins $pins arcs $arcs power $power \
        statetable [dict filter [deck::reset_stage] key inputs table] analog {KS KZ}
}

# the entry written into a library under build/, and read back
proc liberty_views_test::reset_library {{entry ""}} {
    variable folder
    if {$entry eq ""} {
        set entry [reset_entry]
    }
    set header [liberty::kit_header [liberty::kit_file [ngspice::kit] 1.2 25]]
    set path [file join $folder reset.lib]
    write $path [liberty::library swreset_tt [dict create sw_rstage $entry] $header {temperature 25 supply 1.2} case]
    return $path
}

test liberty_views-5.1 {the reset stage's statetable is over F, R, RST and LD, its node an internal pin} -body {
    set library [libread::load [liberty_views_test::reset_library]]
    set cell [libread::cell $library sw_rstage]
    set table [libread::only [libread::groups $cell statetable] statetables]
    list [lindex $table 2] [lmap row [split [libread::attribute $table table] ,] {string trim $row}] \
        [libread::attribute [libread::pin $library sw_rstage IQ] direction]
} -result {{{F R RST LD} IQ} {{H L L - : - : L} {L H L - : - : H} {H H L - : - : N} {L L L - : - : N} {- - H L : - : L} {- - H H : - : H}} internal}

test liberty_views-5.2 {each arc has its when, sdf_cond, sense and timing type, and LD's two edges share a group} -body {
    set library [libread::load [liberty_views_test::reset_library]]
    lmap group [libread::groups [libread::pin $library sw_rstage Y] timing] {
        set tables [lmap table [lindex $group 3] {
            if {[lindex $table 0] ne "group"} continue
            lindex $table 1
        }]
        list [libread::attribute $group related_pin] [libread::attribute $group when] [libread::attribute $group sdf_cond] \
            [libread::attribute $group timing_sense] [libread::attribute $group timing_type] $tables
    }
} -result {{F !R&!RST {R == 1'b0 && RST == 1'b0} negative_unate combinational {cell_fall fall_transition}} {F R&!RST {R == 1'b1 && RST == 1'b0} negative_unate combinational {cell_rise rise_transition}} {R F&!RST {F == 1'b1 && RST == 1'b0} positive_unate combinational {cell_fall fall_transition}} {R !F&!RST {F == 1'b0 && RST == 1'b0} positive_unate combinational {cell_rise rise_transition}} {RST LD {LD == 1'b1} positive_unate preset {cell_rise rise_transition}} {RST !LD {LD == 1'b0} negative_unate clear {cell_fall fall_transition}} {RST !F&R {F == 1'b0 && R == 1'b1} negative_unate combinational {cell_rise rise_transition}} {RST F&!R {F == 1'b1 && R == 1'b0} positive_unate combinational {cell_fall fall_transition}} {LD RST {RST == 1'b1} positive_unate combinational {cell_rise rise_transition cell_fall fall_transition}}}

test liberty_views-5.3 {internal power of RST under each arc's when, of F and LD with none} -body {
    set library [libread::load [liberty_views_test::reset_library]]
    lmap group [libread::groups [libread::pin $library sw_rstage Y] internal_power] {
        set when ""
        if {[libread::has $group when]} {
            set when [libread::attribute $group when]
        }
        list [libread::attribute $group related_pin] $when [lmap table [lindex $group 3] {
            if {[lindex $table 0] ne "group"} continue
            lindex $table 1
        }]
    }
} -result {{F {} {rise_power fall_power}} {R {} {rise_power fall_power}} {RST LD rise_power} {RST !LD fall_power} {RST !F&R rise_power} {RST F&!R fall_power} {LD {} {rise_power fall_power}}}

test liberty_views-5.4 {two arcs of one edge from one input under one when fail} -body {
    set entry [liberty_views_test::reset_entry]
    dict lappend entry arcs [lindex [dict get $entry arcs] end]
    liberty::cell sw_rstage $entry [liberty::kit_header [liberty::kit_file [ngspice::kit] 1.2 25]]
} -returnCodes error -result {two fall arcs from LD when RST}

test liberty_views-5.5 {the reset stage's inputs and analog pins, in the plan's order} -body {
    libread::pins [libread::load [liberty_views_test::reset_library]] sw_rstage
} -result {{Y output} {F input} {R input} {RST input} {LD input} {KS inout} {KZ inout}}

# OpenSTA alone, as signoff's liberty check reads a library
proc liberty_views_test::read_alone {liberty} {
    variable folder
    variable program
    set script [file join $folder read_alone.tcl]
    write $script "[list read_liberty $liberty]\nputs \"views cells \[llength \[get_lib_cells */*\]\]\"\n"
    if {[catch {exec {*}$program -no_init -no_splash -exit $script 2>@1} output]} {
        error "OpenROAD failed on [file tail $liberty]: [join [lrange [split $output \n] end-5 end] \n]"
    }
    if {![regexp -line {^views cells (\d+)$} $output -> count]} {
        error "OpenROAD gave no count of cells for [file tail $liberty]"
    }
    list $count [lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}]
}

test liberty_views-5.6 {OpenSTA reads the reset stage, preset and clear arcs under when, with no warning} -body {
    liberty_views_test::read_alone [liberty_views_test::reset_library]
} -result {1 {}}

cleanupTests
