source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval delaybench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# delay deck with our includes
proc delaybench::deck {title includes} {
    variable root
    set channel [open [file join $root bench delay.sp]]
    set bench [read $channel]
    close $channel
    set lines [list "* $title"]
    foreach path $includes {
        lappend lines ".include \"$path\""
    }
    return [join $lines \n]\n[join [lrange [split $bench \n] 1 end] \n]
}

# run in folder/delay
proc delaybench::run {folder title includes} {
    set run [file join $folder delay]
    file delete -force $run
    file mkdir $run
    set channel [open [file join $run delay.cir] w]
    puts -nonewline $channel [deck $title $includes]
    close $channel
    return [lindex [dict get [ngspice::pool [list [list $run delay.cir]] 1] $run] 0]
}

# one positive printed figure
proc delaybench::figure {name output} {
    variable number
    ngspice::check $output
    set found {}
    foreach line [split $output \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(.*)\$" $line -> text]} {
            lappend found [string trim $text]
        }
    }
    if {[llength $found] == 0} {
        error "the delay bench printed no $name"
    }
    if {[llength $found] > 1} {
        error "the delay bench printed $name [llength $found] times"
    }
    set text [lindex $found 0]
    if {![regexp $number $text] || [scan $text %g value] != 1 || $value <= 0} {
        error "the delay bench printed $name as '$text'"
    }
    return $value
}
