namespace eval measure {}

# values by name
proc measure::read {text names} {
    set wanted [dict create]
    foreach name $names {
        dict set wanted [string tolower $name] $name
    }

    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*Error:} $line] || [regexp {failed!\s*$} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S*)} $line -> name value]} continue
        set key [string tolower $name]
        if {![dict exists $wanted $key]} continue

        set name [dict get $wanted $key]
        if {[dict exists $values $name]} {
            error "ngspice printed $name twice"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "ngspice printed $name as '$value', which is no number"
        }
        dict set values $name [expr {double($value)}]
    }

    foreach name $names {
        if {![dict exists $values $name]} {
            error "ngspice printed no $name"
        }
    }
    return $values
}
