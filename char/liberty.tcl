# Liberty text of the characterised cells. Units, thresholds and table
# templates are those of the kit's Liberty at the same corner, so that both
# libraries can be read in one STA run.

namespace eval liberty {
    variable copied {
        delay_model capacitive_load_unit current_unit leakage_power_unit
        pulling_resistance_unit time_unit voltage_unit
        input_threshold_pct_fall input_threshold_pct_rise
        output_threshold_pct_fall output_threshold_pct_rise
        slew_derate_from_library
        slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise
        nom_process
    }
    variable templates {TIMING_DELAY_7x7ds1 POWER_7x7ds1 passive_POWER_7x1ds1}
}
source [file join [file dirname [file normalize [info script]]] libread.tcl]

# The kit's Liberty of a corner, found by supply and temperature
proc liberty::kit_file {kit supply temperature} {
    set volts [string map {. p} [format %.2f $supply]]
    set degrees [string map {- m} [format %d $temperature]]
    set found [glob -nocomplain [file join $kit libs.ref sg13g2_stdcell lib sg13g2_stdcell_*_${volts}V_${degrees}C.lib]]
    if {[llength $found] != 1} {
        error "expected one kit Liberty at ${supply} V and $temperature C, found [llength $found]"
    }
    return [lindex $found 0]
}

# {library {parsed} attributes {name line ...} templates {name {kind lines}}}
# of a kit Liberty, its lines to be copied as they stand
proc liberty::kit_header {path} {
    variable copied
    variable templates

    # The tables are written in the units that libread reads, so the kit must
    # use them too.
    set library [libread::load $path {}]
    libread::check_units $library

    set channel [open $path]
    set text [read $channel]
    close $channel

    set attributes [dict create]
    foreach name $copied {
        if {![regexp -line "^\\s*($name\\s*(?::|\\()\[^;\]*;)" $text -> line]} {
            error "[file tail $path] has no $name"
        }
        dict set attributes $name [string trim $line]
    }

    set found [dict create]
    foreach name $templates {
        if {![regexp "(lu_table_template|power_lut_template)\\s*\\($name\\)\\s*\\{(\[^\}\]*)\\}" $text -> kind body]} {
            error "[file tail $path] has no template $name"
        }
        set lines {}
        foreach line [split $body \n] {
            if {[string trim $line] ne ""} {
                lappend lines [string trim $line]
            }
        }
        dict set found $name [list $kind $lines]
    }
    return [dict create library $library attributes $attributes templates $found]
}

# index_N of a template, as numbers
proc liberty::index {header template number} {
    set library [dict get $header library]
    set found [concat [libread::groups $library lu_table_template $template] [libread::groups $library power_lut_template $template]]
    libread::index $library [libread::only $found "templates named $template"] $number "template $template"
}

proc liberty::number {value {scale 1}} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "'$value' is no number for a table"
    }
    return [format %.6g [expr {$value / $scale}]]
}

# A table group. values is a list of rows over index_1, each over index_2, or
# a plain list for a template of one index; scale turns them into the
# library's units. A table off the template's grid fails.
proc liberty::table {group header template values scale indent} {
    set slews [index $header $template 1]
    lassign [dict get $header templates $template] kind lines
    set two [expr {[lsearch -glob $lines index_2*] >= 0}]

    if {$two} {
        set loads [index $header $template 2]
        if {[llength $values] != [llength $slews]} {
            error "$group has [llength $values] rows for [llength $slews] slews of $template"
        }
        set rows {}
        foreach row $values {
            if {[llength $row] != [llength $loads]} {
                error "$group has a row of [llength $row] values for [llength $loads] loads of $template"
            }
            lappend rows "\"[join [lmap value $row {number $value $scale}] {, }]\""
        }
    } else {
        if {[llength $values] != [llength $slews]} {
            error "$group has [llength $values] values for [llength $slews] slews of $template"
        }
        set rows [list "\"[join [lmap value $values {number $value $scale}] {, }]\""]
    }

    set pad [string repeat " " $indent]
    set text "$pad$group ($template) \{\n"
    append text "$pad  values ( \\\n$pad    [join $rows ", \\\n$pad    "] \\\n$pad  );\n"
    append text "$pad\}\n"
    return $text
}

# One cell. A stage is a dict of area, leakage {when watts}, pins
# {F {rise farads fall farads energy {rise joules fall joules}} R ...}, arcs
# (list of {related edge when sense delay transition ?type?}, seconds), power
# (list of {related when {edge joules ...}}, when empty for a group of every
# arc of its input), statetable {inputs {pins} table {{levels next} ...}} and
# analog (ports with no logic). A cell with no logic has only area.
proc liberty::cell {name cell header} {
    set text "  cell ($name) \{\n"
    append text "    area : [number [dict get $cell area]];\n"
    append text "    cell_footprint : \"[footprint $name]\";\n"

    if {![dict exists $cell arcs]} {
        append text "    cell_leakage_power : 0;\n    dont_touch : true;\n    dont_use : true;\n  \}\n"
        return $text
    }

    # Ring stages are placed by hand, so synthesis and the resizer must not pick them.
    append text "    dont_use : true;\n"

    # leakage
    set total 0.0
    dict for {when watts} [dict get $cell leakage] {
        set total [expr {$total + $watts}]
    }
    append text "    cell_leakage_power : [number [expr {$total / [dict size [dict get $cell leakage]] / 1e-12}]];\n"
    dict for {when watts} [dict get $cell leakage] {
        append text "    leakage_power () \{\n      value : [number [expr {$watts / 1e-12}]];\n      when : \"$when\";\n    \}\n"
    }

    # state
    set rows [lmap row [dict get $cell statetable table] {
        lassign $row levels next
        string cat [join $levels] " : - : " $next
    }]
    append text "    statetable (\"[join [dict get $cell statetable inputs]]\", \"IQ\") \{\n"
    append text "      table : \"[join $rows ", \\\n               "]\";\n    \}\n"
    append text "    pin (IQ) \{\n      direction : internal;\n      internal_node : \"IQ\";\n    \}\n"

    # output
    append text "    pin (Y) \{\n      direction : output;\n      state_function : \"IQ\";\n"
    append text "      max_capacitance : [number [max_capacitance [dict get $cell arcs] $header]];\n"
    # Arcs of one input under one when, sense and type share a timing group.
    set groups [dict create]
    foreach arc [dict get $cell arcs] {
        lassign $arc related edge when sense delay transition type
        if {$type eq ""} {
            set type combinational
        }
        set key [list $related $when $sense $type]
        if {[dict exists $groups $key $edge]} {
            error "two $edge arcs from $related when $when"
        }
        dict set groups $key $edge [list $delay $transition]
    }
    dict for {key edges} $groups {
        lassign $key related when sense type
        append text "      timing () \{\n        related_pin : \"$related\";\n        timing_sense : $sense;\n"
        append text "        timing_type : $type;\n        when : \"$when\";\n        sdf_cond : \"[sdf $when]\";\n"
        foreach edge {rise fall} {
            if {![dict exists $edges $edge]} continue
            lassign [dict get $edges $edge] delay transition
            append text [table cell_$edge $header TIMING_DELAY_7x7ds1 $delay 1e-9 8]
            append text [table ${edge}_transition $header TIMING_DELAY_7x7ds1 $transition 1e-9 8]
        }
        append text "      \}\n"
    }
    foreach group [dict get $cell power] {
        lassign $group related when energy
        append text "      internal_power () \{\n        related_pin : \"$related\";\n"
        if {$when ne ""} {
            append text "        when : \"$when\";\n"
        }
        foreach edge {rise fall} {
            if {[dict exists $energy $edge]} {
                append text [table ${edge}_power $header POWER_7x7ds1 [dict get $energy $edge] 1e-12 8]
            }
        }
        append text "      \}\n"
    }
    append text "    \}\n"

    # inputs
    dict for {pin setting} [dict get $cell pins] {
        set rise [dict get $setting rise]
        set fall [dict get $setting fall]
        append text "    pin ($pin) \{\n      direction : input;\n"
        append text "      max_transition : [number [lindex [index $header TIMING_DELAY_7x7ds1 1] end]];\n"
        append text "      capacitance : [number [expr {($rise + $fall) / 2 / 1e-12}]];\n"
        append text "      rise_capacitance : [number [expr {$rise / 1e-12}]];\n"
        append text "      fall_capacitance : [number [expr {$fall / 1e-12}]];\n"
        append text "      internal_power () \{\n"
        foreach edge {rise fall} {
            append text [table ${edge}_power $header passive_POWER_7x1ds1 [dict get $setting energy $edge] 1e-12 8]
        }
        append text "      \}\n    \}\n"
    }

    # analog ports with no logic
    foreach pin [dict get $cell analog] {
        append text "    pin ($pin) \{\n      direction : inout;\n    \}\n"
    }
    append text "  \}\n"
    return $text
}

# The load at which the slowest output transition of any arc, at any input
# slew, reaches the last slew of the grid, so that the next cell's tables are
# never read past their end; at most the grid's last load.
proc liberty::max_capacitance {arcs header} {
    set slews [index $header TIMING_DELAY_7x7ds1 1]
    set loads [index $header TIMING_DELAY_7x7ds1 2]
    set limit [expr {[lindex $slews end] * 1e-9}]
    set most [lindex $loads end]
    foreach arc $arcs {
        foreach row [lindex $arc 5] {
            if {[lindex $row 0] > $limit} {
                error "an output transition exceeds [lindex $slews end] ns at the lightest load"
            }
            foreach low [lrange $loads 0 end-1] high [lrange $loads 1 end] \
                    slow [lrange $row 0 end-1] fast [lrange $row 1 end] {
                if {$fast > $limit} {
                    set most [expr {min($most, $low + ($high - $low) * ($limit - $slow) / ($fast - $slow))}]
                    break
                }
            }
        }
    }
    return $most
}

# The kit's footprint convention: the cell name without the library prefix and
# the drive strength, so sg13g2_a21o_2 is a21o. Each of our cells has a single
# drive, and so a footprint of its own.
proc liberty::footprint {name} {
    if {![regexp {^sw_([A-Za-z0-9]+?)(?:_[0-9]+)?$} $name -> footprint]} {
        error "$name is no swdraft cell name, so it has no footprint"
    }
    return $footprint
}

# when condition in SDF's form: !R becomes R == 1'b0
proc liberty::sdf {when} {
    set terms {}
    foreach term [split $when &] {
        if {[string index $term 0] eq "!"} {
            lappend terms "[string range $term 1 end] == 1'b0"
        } else {
            lappend terms "$term == 1'b1"
        }
    }
    return [join $terms " && "]
}

# The whole library: cells is {name cell ...}
proc liberty::library {name cells header corner comment} {
    set text "/* Generated by char/char.tcl; regenerate with make lib rather than edit. */\n\n"
    append text "library ($name) \{\n  comment : \"$comment\";\n"
    foreach line [dict values [dict get $header attributes]] {
        append text "  $line\n"
    }
    append text "  nom_temperature : [dict get $corner temperature];\n  nom_voltage : [dict get $corner supply];\n"
    append text "  operating_conditions ($name) \{\n    process : 1;\n"
    append text "    temperature : [dict get $corner temperature];\n    voltage : [dict get $corner supply];\n  \}\n"
    append text "  default_operating_conditions : $name;\n"
    dict for {template setting} [dict get $header templates] {
        lassign $setting kind lines
        append text "  $kind ($template) \{\n    [join $lines "\n    "]\n  \}\n"
    }
    # A shared footprint lets the resizer swap two cells.
    set owners [dict create]
    dict for {cell setting} $cells {
        set footprint [footprint $cell]
        if {[dict exists $owners $footprint]} {
            error "$cell and [dict get $owners $footprint] would share the footprint $footprint"
        }
        dict set owners $footprint $cell
        append text [cell $cell $setting $header]
    }
    append text "\}\n"
    return $text
}
