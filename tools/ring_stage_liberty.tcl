source [file join [file dirname [file dirname [file normalize [info script]]]] char libread.tcl]

namespace eval ringlib {
    variable stages 17
}

proc ringlib::slew {text name} {
    set value [libread::number $text $name]
    if {!($value > 0)} {
        error "$name '$text' is not a positive number of ps"
    }
    expr {$value / 1000.0}
}

# Liberty delays of a ring stage at the ring's slews, ps
proc ringlib::figures {path cell rise_slew_ps fall_slew_ps} {
    variable stages
    set rise_slew [slew $rise_slew_ps "rise slew"]
    set fall_slew [slew $fall_slew_ps "fall slew"]
    set library [libread::load $path [list $cell]]
    libread::check_units $library

    # Y drives the F pin of the next stage and the R pin of the one before.
    set load [expr {[libread::capacitance $library $cell F] + [libread::capacitance $library $cell R]}]

    # F is the previous stage's Y, so it has the ring's slews
    set fall [libread::interpolate [libread::timing $library $cell Y F cell_fall !R] $rise_slew $load]
    set rise [libread::interpolate [libread::timing $library $cell Y F cell_rise R] $fall_slew $load]

    dict create load_ff [expr {$load * 1e3}] fall_delay_ps [expr {$fall * 1e3}] \
        rise_delay_ps [expr {$rise * 1e3}] lap_ps [expr {$stages * ($fall + $rise) / 2.0 * 1e3}]
}

proc ringlib::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh tools/ring_stage_liberty.tcl LIBERTY CELL RISE_SLEW_PS FALL_SLEW_PS"
    }
    dict for {name value} [figures {*}$arguments] {
        puts "$name = [format %.6g $value]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ringlib::main $::argv} message]} {
        puts stderr "ring_stage_liberty: $message"
        exit 1
    }
}
