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
    if {[lsort $inputs] ne {F R} || $outputs ne {Y}} {
        error "$cell is no ring stage: it has inputs [join $inputs {, }] and outputs [join $outputs {, }]"
    }
    lassign [statetable $library $cell] order internal rows
    if {[lsort $order] ne {F R}} {
        error "the statetable of $cell is over [join $order {, }], not F and R"
    }
    set function [libread::attribute [libread::pin $library $cell Y] state_function]
    if {$function ne $internal} {
        error "Y of $cell has state_function $function, and the model drives it from $internal"
    }

    # delays at the ring-neighbour point
    lassign [libread::ring_point $library $cell] slew load
    set delays [dict create]
    foreach related {F R} {
        foreach edge {rise fall} {
            set table [libread::timing $library $cell Y $related cell_$edge]
            dict set delays $related $edge [format %.3f [libread::interpolate $table $slew $load]]
        }
    }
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
    append text "    // cell_rise and cell_fall of each arc at the ring-neighbour point, slew\n"
    append text [format "    // %.4f ns and load %.5f pF, in %s (%s V, %s C) from\n" $slew $load $name $supply $temperature]
    append text "    // $source\n"
    append text "    specify\n"
    foreach related {F R} {
        append text "        ($related => Y) = ([dict get $delays $related rise], [dict get $delays $related fall]);\n"
    }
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
