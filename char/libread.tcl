# Liberty reading for the Verilog models and the datasheets

namespace eval libread {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Every character falls in one alternative; the last one catches what no
    # Liberty token can start with, so that it is reported rather than skipped.
    variable token {\s+|\\[ \t]*\r?\n|/\*(?:[^*]|\*+[^*/])*\*+/|"[^"]*"|[{}();:,]|[^\s{}();:,"\\/]+|.}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # units that the tables are read in
    variable units {
        time_unit {"1ns"}
        capacitive_load_unit (1,pf)
        voltage_unit {"1V"}
        leakage_power_unit {"1pW"}
    }

    # ring-neighbour fixed point
    variable tolerance 1e-4
    variable iterations 50
}

# a path as seen from the repository, where it lies inside it
proc libread::shown {path} {
    variable root
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $full
}

# tokens

# {type text line offset} of each token in text from offset start, its first
# line numbered line; type is word, string, a punctuation mark, or stray
proc libread::tokens {text start line} {
    variable token
    set tokens {}
    foreach pair [regexp -all -indices -inline -start $start $token $text] {
        lassign $pair first last
        set piece [string range $text $first $last]
        set head [string index $piece 0]
        if {[string is space $head] || $head eq "\\" && [string length $piece] > 1} {
            incr line [regexp -all \n $piece]
            continue
        }
        if {[string range $piece 0 1] eq "/*"} {
            incr line [regexp -all \n $piece]
            continue
        }
        if {$head eq "\"" && [string length $piece] > 1} {
            lappend tokens [list string [regsub -all {\\[ \t]*\r?\n} [string range $piece 1 end-1] ""] $line $first]
            incr line [regexp -all \n $piece]
        } elseif {[string first $head "{}();:,"] >= 0} {
            lappend tokens [list $head $head $line $first]
        } elseif {[string length $piece] == 1 && [string first $head "\"\\/"] >= 0} {
            lappend tokens [list stray $head $line $first]
        } else {
            lappend tokens [list word $piece $line $first]
        }
    }
    return $tokens
}

# parsing

proc libread::fail {line message} {
    variable source
    error "$source line $line: $message"
}

proc libread::describe {token} {
    lassign $token type text
    switch -- $type {
        word {return "'$text'"}
        string {return "\"$text\""}
        end {return "the end of the file"}
        stray {
            if {$text eq "\""} {
                return "a string with no closing quote"
            }
            if {$text eq "/"} {
                return "a '/' that starts no closed comment"
            }
            return "a stray '$text'"
        }
        default {return "'$text'"}
    }
}

proc libread::next {} {
    variable at
    set token [peek]
    incr at
    return $token
}

proc libread::peek {} {
    variable stream
    variable at
    variable last
    if {$at >= [llength $stream]} {
        return [list end "" $last -1]
    }
    return [lindex $stream $at]
}

proc libread::value {after} {
    set token [next]
    lassign $token type text line
    if {$type ni {word string}} {
        fail $line "expected a value after $after, found [describe $token]"
    }
    return $text
}

# statements up to a closing brace, or up to the end at the top
proc libread::body {top} {
    set statements {}
    while 1 {
        set token [next]
        lassign $token type text line
        if {$type eq "end"} {
            if {!$top} {
                fail $line "the file ends inside a group: a '\}' is missing"
            }
            return $statements
        }
        if {$type eq "\}"} {
            if {$top} {
                fail $line "'\}' closes no group"
            }
            return $statements
        }
        if {$type ne "word"} {
            fail $line "expected an attribute or group name, found [describe $token]"
        }
        lappend statements [statement $text $line]
    }
}

# one statement, after its name: simple attribute, complex attribute or group
proc libread::statement {name line} {
    set token [next]
    lassign $token type text where
    switch -- $type {
        : {
            set value [value "$name :"]
            lassign [next] type text where
            if {$type ne ";"} {
                fail $where "expected ';' after $name : $value, found [describe [list $type $text]]"
            }
            return [list simple $name $value $line]
        }
        ( {
            set arguments {}
            if {[lindex [peek] 0] eq ")"} {
                next
            } else {
                while 1 {
                    lappend arguments [value "$name ("]
                    set token [next]
                    lassign $token type text where
                    if {$type eq ")"} break
                    if {$type ne ","} {
                        fail $where "expected ',' or ')' in $name (...), found [describe $token]"
                    }
                }
            }
            set token [next]
            lassign $token type text where
            if {$type eq ";"} {
                return [list complex $name $arguments $line]
            }
            if {$type eq "\{"} {
                return [list group $name $arguments [body 0] $line]
            }
            fail $where "expected ';' or '\{' after $name ([join $arguments {, }]), found [describe $token]"
        }
        default {
            fail $where "expected ':' or '(' after $name, found [describe $token]"
        }
    }
}

# the library group of a token stream
proc libread::parse {tokens name} {
    variable source $name
    variable stream $tokens
    variable at 0
    variable last [expr {[llength $tokens] ? [lindex $tokens end 2] : 1}]

    set statements [body 1]
    set libraries [lsearch -all -inline -index 1 -exact $statements library]
    if {[llength $statements] != 1 || [llength $libraries] != 1 || [lindex $libraries 0 0] ne "group"} {
        error "$source holds [llength $statements] top-level statements, not one library group"
    }
    return [lindex $libraries 0]
}

# Tokens of the group that starts at offset start, by brace matching. The text
# is tokenised in growing pieces, as a string or comment cut at the end of a
# piece would read as stray characters.
proc libread::group_tokens {text start line} {
    set size 65536
    while 1 {
        set end [expr {$start + $size}]
        set tokens [tokens [string range $text 0 $end] $start $line]
        set depth 0
        set count 0
        foreach token $tokens {
            incr count
            switch -- [lindex $token 0] {
                \{ {incr depth}
                \} {
                    if {[incr depth -1] == 0} {
                        return [lrange $tokens 0 $count-1]
                    }
                }
                stray {
                    if {$end < [string length $text]} break
                    return $tokens
                }
            }
        }
        if {$end >= [string length $text]} {
            return $tokens
        }
        set size [expr {$size * 2}]
    }
}

# The library in the file at path. With a list of cell names, only the text
# before the first cell and the groups of the cells named are parsed, so that
# reading one cell of the kit's 1.7 MB libraries leaves the other cells alone;
# an empty list reads the library's own attributes and templates.
proc libread::load {path {cells *}} {
    set name [file tail $path]
    if {[catch {open $path} channel]} {
        error "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel

    if {$cells eq "*"} {
        return [parse [tokens $text 0 1] $name]
    }

    set heads [dict create]
    set first -1
    foreach {whole cell} [regexp -all -indices -inline {\mcell\s*\(\s*"?([^\s"()]+)"?\s*\)\s*\{} $text] {
        set found [string range $text {*}$cell]
        if {$first < 0} {
            set first [lindex $whole 0]
        }
        dict lappend heads $found [lindex $whole 0]
    }
    if {$first < 0} {
        return [parse [tokens $text 0 1] $name]
    }
    set stream [tokens [string range $text 0 $first-1] 0 1]
    foreach cell $cells {
        if {![dict exists $heads $cell]} {
            error "$name has no cell $cell"
        }
        if {[llength [dict get $heads $cell]] > 1} {
            error "$name has [llength [dict get $heads $cell]] cells named $cell"
        }
        set start [dict get $heads $cell]
        lappend stream {*}[group_tokens $text $start [line $text $start]]
    }

    # Whatever follows the last cell must close the library, or a library cut
    # short after a cell read well would pass.
    set start [tcl::mathfunc::max {*}[concat {*}[dict values $heads]]]
    set last [lindex [group_tokens $text $start [line $text $start]] end]
    lappend stream {*}[tokens $text [expr {[lindex $last 3] + 1}] [lindex $last 2]]
    return [parse $stream $name]
}

proc libread::line {text offset} {
    expr {[regexp -all \n [string range $text 0 $offset-1]] + 1}
}

# statements

# child groups of a kind, and with a first name if one is given
proc libread::groups {group kind {name ""}} {
    set found {}
    foreach statement [lindex $group 3] {
        lassign $statement type statement_kind names
        if {$type eq "group" && $statement_kind eq $kind && ($name eq "" || [lindex $names 0] eq $name)} {
            lappend found $statement
        }
    }
    return $found
}

proc libread::title {group} {
    lassign $group type kind names body line
    return "$kind ([join $names {, }]) at line $line"
}

proc libread::only {found what} {
    if {[llength $found] != 1} {
        error "[expr {[llength $found] ? [llength $found] : "no"}] $what"
    }
    return [lindex $found 0]
}

proc libread::has {group name} {
    foreach statement [lindex $group 3] {
        if {[lindex $statement 0] eq "simple" && [lindex $statement 1] eq $name} {
            return 1
        }
    }
    return 0
}

# the value of a simple attribute, or the arguments of a complex one, which
# must be given once
proc libread::given {group type name} {
    set found {}
    foreach statement [lindex $group 3] {
        if {[lindex $statement 0] eq $type && [lindex $statement 1] eq $name} {
            lappend found [lindex $statement 2]
        }
    }
    if {[llength $found] != 1} {
        error "[title $group] gives [expr {[llength $found] ? [llength $found] : "no"}] $name"
    }
    return [lindex $found 0]
}

proc libread::attribute {group name} {
    given $group simple $name
}

proc libread::arguments {group name} {
    given $group complex $name
}

proc libread::number {text what} {
    variable number
    set text [string trim $text]
    if {![regexp $number $text]} {
        error "$what: '$text' is no number"
    }
    return [expr {double($text)}]
}

# library

proc libread::cell {library name} {
    only [groups $library cell $name] "cells named $name in library [lindex $library 2 0]"
}

proc libread::pin {library cell name} {
    only [groups [cell $library $cell] pin $name] "pins named $name in cell $cell"
}

# {name direction} of each port of a cell, in the Liberty's order. A pin of
# direction internal names a statetable node, which is no port, and is left out.
proc libread::pins {library cell} {
    set found {}
    foreach group [groups [cell $library $cell] pin] {
        set direction [attribute $group direction]
        if {$direction ne "internal"} {
            lappend found [list [lindex $group 2 0] $direction]
        }
    }
    return $found
}

proc libread::comment {library} {
    attribute $library comment
}

proc libread::area {library cell} {
    set group [cell $library $cell]
    number [attribute $group area] "area of $cell"
}

proc libread::leakage {library cell} {
    set group [cell $library $cell]
    number [attribute $group cell_leakage_power] "cell_leakage_power of $cell"
}

# {when watts} of each leakage_power group of a cell, in the Liberty's order
proc libread::leakage_states {library cell} {
    set found {}
    foreach group [groups [cell $library $cell] leakage_power] {
        if {![has $group when]} {
            error "[title $group] of $cell has no when"
        }
        set when [attribute $group when]
        lappend found [list $when [number [attribute $group value] "leakage_power of $cell when $when"]]
    }
    return $found
}

proc libread::capacitance {library cell pin} {
    set group [pin $library $cell $pin]
    number [attribute $group capacitance] "capacitance of $cell $pin"
}

# A library whose units differ from the ones the tables are read in fails.
proc libread::check_units {library} {
    variable units
    dict for {name stated} $units {
        if {[has $library $name]} {
            set value "\"[attribute $library $name]\""
        } else {
            set value "([join [arguments $library $name] ,])"
        }
        if {[string tolower $value] ne [string tolower $stated]} {
            error "library [lindex $library 2 0] gives $name $value, and it is read as $stated"
        }
    }
}

# tables

# index_N of a table, from the table or else from its template
proc libread::index {library table number what} {
    set name index_$number
    foreach statement [lindex $table 3] {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq $name} {
            return [values [join [lindex $statement 2] ,] "$name of $what"]
        }
    }
    set template [lindex $table 2 0]
    set found [concat [groups $library lu_table_template $template] [groups $library power_lut_template $template]]
    set template_group [only $found "templates named $template for $what"]
    foreach statement [lindex $template_group 3] {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq $name} {
            return [values [join [lindex $statement 2] ,] "$name of template $template"]
        }
    }
    error "$what has no $name, nor has its template $template"
}

proc libread::values {text what} {
    set list {}
    foreach field [split $text ,] {
        lappend list [number $field $what]
    }
    return $list
}

proc libread::check_index {index name what} {
    if {[llength $index] < 2} {
        error "$what has [llength $index] $name, and interpolation needs two"
    }
    foreach before [lrange $index 0 end-1] after [lrange $index 1 end] {
        if {$after <= $before} {
            error "$what has $name that do not increase: $before then $after"
        }
    }
}

# {slews loads rows} of a table group of two indices
proc libread::table_of {library table what} {
    set what "$what at line [lindex $table 4]"
    set slews [index $library $table 1 $what]
    set loads [index $library $table 2 $what]
    check_index $slews slews $what
    check_index $loads loads $what

    set found {}
    foreach statement [lindex $table 3] {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq "values"} {
            lappend found [lindex $statement 2]
        }
    }
    if {[llength $found] != 1} {
        error "$what has [expr {[llength $found] ? [llength $found] : "no"}] values"
    }
    set strings [lindex $found 0]
    if {[llength $strings] != [llength $slews]} {
        error "$what has [llength $strings] rows of values for [llength $slews] slews"
    }
    set rows {}
    set number 0
    foreach text $strings {
        incr number
        set row [values $text "values of $what"]
        if {[llength $row] != [llength $loads]} {
            error "$what has [llength $row] values in row $number for [llength $loads] loads"
        }
        lappend rows $row
    }
    return [list $slews $loads $rows]
}

# The one table of a kind among the groups of a pin that relate to a pin (and
# hold a when condition, if one is given). groups is timing or internal_power.
proc libread::related_table {library cell output related kind when groups} {
    set what "$kind of $cell $output from $related"
    if {$when ne ""} {
        append what " when $when"
    }
    set tables {}
    foreach group [groups [pin $library $cell $output] $groups] {
        if {![has $group related_pin] || [attribute $group related_pin] ne $related} continue
        if {$when ne "" && (![has $group when] || [attribute $group when] ne $when)} continue
        lappend tables {*}[groups $group $kind]
    }
    if {[llength $tables] != 1} {
        error "$cell has [expr {[llength $tables] ? [llength $tables] : "no"}] $what"
    }
    table_of $library [lindex $tables 0] $what
}

proc libread::timing {library cell output related kind {when ""}} {
    if {$kind ni {cell_rise cell_fall rise_transition fall_transition}} {
        error "no timing table kind $kind"
    }
    related_table $library $cell $output $related $kind $when timing
}

proc libread::power {library cell output related kind {when ""}} {
    if {$kind ni {rise_power fall_power}} {
        error "no internal_power table kind $kind"
    }
    related_table $library $cell $output $related $kind $when internal_power
}

# interpolation

# {i weight}: the interval of an index that holds x, and x's place in it
proc libread::bracket {index x name unit} {
    set first [lindex $index 0]
    set last [lindex $index end]
    if {!($x >= $first && $x <= $last)} {
        error [format "%s %.10g %s is outside the table's %.10g to %.10g %s" $name $x $unit $first $last $unit]
    }
    for {set i 0} {$i < [llength $index] - 2} {incr i} {
        if {$x <= [lindex $index $i+1]} break
    }
    set low [lindex $index $i]
    set high [lindex $index $i+1]
    return [list $i [expr {($x - $low) / ($high - $low)}]]
}

# bilinear within the grid; a point off it fails rather than extrapolates
proc libread::interpolate {table slew load} {
    lassign $table slews loads rows
    lassign [bracket $slews $slew slew ns] i u
    lassign [bracket $loads $load load pF] j v
    set j1 [expr {$j + 1}]
    set i1 [expr {$i + 1}]
    expr {(1 - $u) * (1 - $v) * [lindex $rows $i $j] + (1 - $u) * $v * [lindex $rows $i $j1] \
        + $u * (1 - $v) * [lindex $rows $i1 $j] + $u * $v * [lindex $rows $i1 $j1]}
}

# ring-neighbour point

# The slew a stage gives itself: the fixed point of the mean of the two
# transition tables at a load, from the first slew of the rise table.
proc libread::fixed_slew {rise fall load} {
    variable tolerance
    variable iterations
    set slew [lindex $rise 0 0]
    set step 0.0
    for {set count 1} {$count <= $iterations} {incr count} {
        set next [expr {([interpolate $rise $slew $load] + [interpolate $fall $slew $load]) / 2.0}]
        set step [expr {abs($next - $slew)}]
        set slew $next
        if {$step < $tolerance} {
            return $slew
        }
    }
    error [format "no fixed slew within %d iterations: the last moved it by %.3g ns" $iterations $step]
}

# {slew load} in ns and pF. Y of a ring stage carries the F input of the next
# stage and the R input of the previous one, both the same cell, and its F has
# the slew that the previous stage's Y gives.
proc libread::ring_point {library cell} {
    set load [expr {[capacitance $library $cell F] + [capacitance $library $cell R]}]
    set rise [timing $library $cell Y F rise_transition]
    set fall [timing $library $cell Y F fall_transition]
    if {[catch {fixed_slew $rise $fall $load} slew]} {
        error "ring-neighbour point of $cell: $slew"
    }
    return [list $slew $load]
}
