# Verilog models of the swdraft cells from a Liberty:
#   tclsh char/verilog.tcl LIBERTY OUTPUT CELL...
# writes OUTPUT/CELL.v for each cell.

namespace eval verilog {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $verilog::root char libread.tcl]

# {inputs internal rows} of a cell's statetable, each row {inputs now next} in
# UDP symbols
proc verilog::statetable {library cell} {
    set group [libread::only [libread::groups [libread::cell $library $cell] statetable] "statetables in $cell"]
    lassign [lindex $group 2] inputs internal
    set inputs [regexp -all -inline {\S+} $inputs]
    if {[llength [regexp -all -inline {\S+} $internal]] != 1} {
        error "the statetable of $cell has internal nodes '$internal', and the model takes one"
    }
    set symbols {
        input {H 1 L 0 - ?}
        now {H 1 L 0 - ?}
        next {H 1 L 0 N -}
    }

    set rows {}
    foreach text [split [libread::attribute $group table] ,] {
        set fields [split $text :]
        if {[llength $fields] != 3} {
            error "the statetable of $cell has a row '[string trim $text]' that is not inputs : state : next"
        }
        lassign $fields levels now next
        set levels [regexp -all -inline {\S+} $levels]
        if {[llength $levels] != [llength $inputs]} {
            error "the statetable of $cell has a row '[string trim $text]' for [llength $inputs] inputs"
        }
        set row {}
        foreach column {input now next} field [list $levels [string trim $now] [string trim $next]] {
            set converted {}
            foreach symbol $field {
                if {![dict exists $symbols $column $symbol]} {
                    error "the statetable of $cell has '$symbol' in a row, and the model has no UDP symbol for it"
                }
                lappend converted [dict get $symbols $column $symbol]
            }
            lappend row $converted
        }
        lappend rows $row
    }
    return [list $inputs $internal $rows]
}

# Rows for one unknown input. Where a row sets Y and a hold row differs from it
# only in one input, that input may be unknown while Y is already at the level
# set, since either level leaves Y there.
proc verilog::unknown_rows {rows} {
    set found {}
    foreach row $rows {
        lassign $row levels now next
        if {$next eq "-" || $now ne "?"} continue
        for {set position 0} {$position < [llength $levels]} {incr position} {
            foreach other $rows {
                lassign $other other_levels other_now other_next
                if {$other_next ne "-" || $other_now ne "?"} continue
                set changed [lreplace $levels $position $position [lindex $other_levels $position]]
                if {$changed eq $other_levels && [lindex $other_levels $position] ne [lindex $levels $position]} {
                    lappend found [list [lreplace $levels $position $position x] $next -]
                }
            }
        }
    }
    return $found
}

# The Verilog condition of a Liberty when: pins and negated pins joined by &,
# * or spaces, perhaps in parentheses, in the form the kit's sdf_cond takes.
# Any other when fails, as dropping the arc would leave a path unmodelled.
proc verilog::condition {when inputs related} {
    set text [string trim $when]
    if {[regexp {^\(([^()]*)\)$} $text -> inner]} {
        set text [string trim $inner]
    }
    set literal {(?:![A-Za-z_]\w*|[A-Za-z_]\w*'?)}
    set pattern [string map [list LITERAL $literal] {^LITERAL(?:\s*[&*]\s*LITERAL|\s+LITERAL)*$}]
    if {![regexp $pattern $text]} {
        error "when '$when' is no conjunction of pins and negated pins, and the model takes no other"
    }

    set terms {}
    set named {}
    foreach term [regexp -all -inline {[^\s&*]+} $text] {
        regexp {^(!?)(\w+)('?)$} $term -> negation pin postfix
        if {$pin ni $inputs} {
            error "when '$when' names $pin, which is no input"
        }
        if {$pin eq $related} {
            error "when '$when' names $pin, the arc's own input"
        }
        if {$pin in $named} {
            error "when '$when' names $pin twice"
        }
        lappend named $pin
        lappend terms "$pin == 1'b[expr {$negation eq "" && $postfix eq ""}]"
    }
    return [join $terms " && "]
}

# A condition with no spaces and no enclosing parentheses, which the kit's
# sdf_cond has on some arcs and not on others
proc verilog::bare {condition} {
    set text [regsub -all {\s} $condition ""]
    regexp {^\(([^()]*)\)$} $text -> text
    return $text
}

# {related condition rise fall edge level type} of each timing arc to Y, in
# the Liberty's order; condition is empty for an arc with no when, and an arc
# given for one Y edge only has that edge's delay for both. edge is the edge of
# the related pin that makes the arc and level the one Y takes: for a preset or
# clear arc, the edge that asserts it; for a unate arc of one Y edge, the edge
# that its sense gives; for others both are empty.
proc verilog::arcs {library cell inputs slew load} {
    set found {}
    set seen {}
    foreach group [libread::groups [libread::pin $library $cell Y] timing] {
        set title [libread::title $group]
        if {![libread::has $group related_pin]} {
            error "$title of Y has no related_pin"
        }
        set related [libread::attribute $group related_pin]
        if {$related ni $inputs} {
            error "$title of Y relates to $related, which is no input"
        }
        set type combinational
        if {[libread::has $group timing_type]} {
            set type [libread::attribute $group timing_type]
        }
        if {$type ni {combinational preset clear}} {
            error "$title of Y has timing_type $type, and the model takes combinational, preset and clear arcs only"
        }
        set sense ""
        if {[libread::has $group timing_sense]} {
            set sense [libread::attribute $group timing_sense]
        }
        if {$type ne "combinational"} {
            if {$sense eq ""} {
                error "the $type arc from $related to Y has no timing_sense"
            }
            if {$sense ni {positive_unate negative_unate}} {
                error "the $type arc from $related to Y is $sense, and it must be positive_unate or negative_unate"
            }
        }

        set condition ""
        if {[libread::has $group when]} {
            if {[catch {condition [libread::attribute $group when] $inputs $related} condition]} {
                error "the arc from $related to Y: $condition"
            }
            if {[libread::has $group sdf_cond]} {
                set sdf [libread::attribute $group sdf_cond]
                if {[bare $sdf] ne [bare $condition]} {
                    error "the arc from $related to Y has sdf_cond '$sdf', and its when gives '$condition'"
                }
                set condition $sdf
            }
        } elseif {[libread::has $group sdf_cond]} {
            error "the arc from $related to Y has an sdf_cond and no when"
        }
        if {[list $related $condition] in $seen} {
            error "two arcs from $related to Y have [expr {$condition eq "" ? "no when" : "the condition $condition"}]"
        }
        lappend seen [list $related $condition]

        set delays {}
        foreach edge {rise fall} {
            set tables [libread::groups $group cell_$edge]
            if {[llength $tables] > 1} {
                error "the arc from $related to Y has [llength $tables] cell_$edge"
            }
            if {[llength $tables]} {
                set table [libread::table_of $library [lindex $tables 0] "cell_$edge of $cell Y from $related"]
                dict set delays $edge [format %.3f [libread::interpolate $table $slew $load]]
            }
        }
        if {![dict size $delays]} {
            error "the arc from $related to Y has neither cell_rise nor cell_fall"
        }
        set made ""
        set level ""
        if {$type ne "combinational"} {
            set level [expr {$type eq "preset"}]
        } elseif {[dict size $delays] == 1 && $sense in {positive_unate negative_unate}} {
            set level [expr {[dict exists $delays rise]}]
        }
        if {$level ne ""} {
            set made [expr {($sense eq "positive_unate") == $level ? "posedge" : "negedge"}]
        }
        foreach {edge other} {rise fall fall rise} {
            if {![dict exists $delays $edge]} {
                dict set delays $edge [dict get $delays $other]
            }
        }
        lappend found [list $related $condition [dict get $delays rise] [dict get $delays fall] $made $level $type]
    }
    return $found
}

# The specify paths of the arcs, grouped by input. As in the kit's models, a
# condition is written as the arc's sdf_cond, so that an SDF entry can name it,
# and an arc with no when becomes ifnone where the same input has conditional
# arcs.
#
# Icarus Verilog 13 honours these conditions, but it does not apply the COND
# entries of an SDF file: $sdf_annotate skips each one, with the warning "COND
# not supported" under vvp -sdf-verbose and silently without it, and the path
# keeps the delay written here. An IOPATH without COND is applied to every
# conditional path of its pins. vvp takes the typical value of each triple, so
# the (min::max) values that OpenSTA writes change nothing unless iverilog is
# given -Tmin or -Tmax. The verilog_gen-4 tests run these cases.
#
# A preset or clear arc becomes a path from the edge that asserts it to the
# level it forces, as in the kit's models of its flip-flops with reset. The
# other arcs of such an input become paths from their own edge too: vvp takes
# the shortest of the paths whose conditions hold, so a plain path whose
# condition holds at the asserting edge would stand for the preset's delay.
proc verilog::paths {arcs inputs} {
    set text ""
    foreach input $inputs {
        set mine [lsearch -all -inline -index 0 -exact $arcs $input]
        set conditional [llength [lsearch -all -inline -index 1 -not -exact $mine ""]]
        set edged [llength [lsearch -all -inline -index 6 -regexp $mine {^(preset|clear)$}]]
        foreach arc $mine {
            lassign $arc related condition rise fall made level
            if {$condition ne ""} {
                set head "if ($condition) "
            } elseif {$conditional} {
                set head "ifnone "
            } else {
                set head ""
            }
            if {$edged && $made ne ""} {
                append text "        ${head}($made $related => (Y : 1'b$level)) = ($rise, $fall);\n"
            } else {
                append text "        ${head}($related => Y) = ($rise, $fall);\n"
            }
        }
    }
    return $text
}

proc verilog::stage {library cell pins source} {
    set inputs {}
    set outputs {}
    set analog {}
    foreach pin $pins {
        lassign $pin name direction
        switch -- $direction {
            input {lappend inputs $name}
            output {lappend outputs $name}
            inout {lappend analog $name}
            default {error "pin $name of $cell has direction $direction"}
        }
    }
    if {"F" ni $inputs || "R" ni $inputs || $outputs ne {Y}} {
        error "$cell is no ring stage: it has inputs [join $inputs {, }] and outputs [join $outputs {, }]"
    }
    lassign [statetable $library $cell] order internal rows
    if {[lsort $order] ne [lsort $inputs]} {
        error "the statetable of $cell is over [join $order {, }], not its inputs [join $inputs {, }]"
    }
    set function [libread::attribute [libread::pin $library $cell Y] state_function]
    if {$function ne $internal} {
        error "Y of $cell has state_function $function, and the model drives it from $internal"
    }

    # delays at the ring-neighbour point
    lassign [libread::ring_point $library $cell] slew load
    set arcs [arcs $library $cell $inputs $slew $load]
    set name [lindex $library 2 0]
    set supply [libread::attribute $library nom_voltage]
    set temperature [libread::attribute $library nom_temperature]

    set ports [concat $inputs $outputs $analog]
    set text "module $cell ([join $ports {, }]);\n"
    append text "    input [join $inputs {, }];\n    output Y;\n\n"
    if {[llength $analog]} {
        append text "    // pins with no logic in the Liberty, left undriven\n"
        append text "    inout [join $analog {, }];\n\n"
    }
    append text "    ${cell}_state state (Y, [join $order {, }]);\n\n"
    append text "    // cell_rise and cell_fall of each arc under its when, at the ring-neighbour\n"
    append text [format "    // point, slew %.4f ns and load %.5f pF, in %s (%s V, %s C) from\n" $slew $load $name $supply $temperature]
    append text "    // $source. An arc given for one edge has its delay for both.\n"
    append text "    specify\n"
    append text [paths $arcs $inputs]
    append text "    endspecify\nendmodule\n`endcelldefine\n\n"

    # state
    append text "primitive ${cell}_state (Y, [join $order {, }]);\n"
    append text "    output Y;\n    reg Y;\n    input [join $order {, }];\n\n"
    append text "    table\n    //  [join $order { }] : Y : Y+\n"
    foreach row [concat $rows [unknown_rows $rows]] {
        lassign $row levels now next
        append text "        [join $levels { }] : $now : $next ;\n"
    }
    append text "    endtable\nendprimitive\n"
    return $text
}

# the model of one cell in a library read from source
proc verilog::model {library cell source} {
    set text "// Generated by char/verilog.tcl from $source; regenerate with make lib.\n"
    append text "`timescale 1ns/1ps\n`celldefine\n"
    set pins [libread::pins $library $cell]
    if {![llength $pins]} {
        append text "module $cell ();\nendmodule\n`endcelldefine\n"
        return $text
    }
    append text [stage $library $cell $pins $source]
    return $text
}

proc verilog::main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: tclsh char/verilog.tcl LIBERTY OUTPUT CELL..."
    }
    set cells [lassign $arguments path output]
    set library [libread::load $path $cells]
    libread::check_units $library
    set source [libread::shown $path]

    set models [dict create]
    foreach cell $cells {
        if {[catch {model $library $cell $source} text]} {
            error "$cell: $text"
        }
        dict set models $cell $text
    }
    file mkdir $output
    dict for {cell text} $models {
        set channel [open [file join $output $cell.v] w]
        puts -nonewline $channel $text
        close $channel
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {verilog::main $argv} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
