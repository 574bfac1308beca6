namespace eval hold {
    # hold states: F, R, rail
    variable states {
        f1r1_y0 {1 1 0}
        f1r1_y1 {1 1 1}
        f0r0_y0 {0 0 0}
        f0r0_y1 {0 0 1}
    }

    # Void a run on these lines, because ngspice exits 0 after a failed
    # operating point.
    variable failures {(?i)\merror|simulation\(s\) aborted|doAnalyses:|solution failed}

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ngspice run
proc hold::simulate {folder deck {program ngspice}} {
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec {*}$program -b $deck 2>@1} output options]
    } finally {
        cd $here
    }
    set log [file join $folder [file rootname [file tail $deck]].log]
    set channel [open $log w]
    puts $channel $output
    close $channel

    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "$program exited with status [lindex $code 2], see $log"
        }
        error "cannot run $program: $output"
    }
    return $output
}

# held Y and supply current
proc hold::parse {output vdd} {
    variable states
    variable failures
    variable number

    if {![regexp $number $vdd] || [scan $vdd %g supply] != 1 || $supply <= 0} {
        error "supply '$vdd' is not a positive number"
    }
    set low [expr {-0.1 * $supply}]
    set high [expr {1.1 * $supply}]
    set labels {y Y current "supply current"}

    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp $failures $line]} {
            error "ngspice reported: [string trim $line]"
        }
        if {[regexp {^\s*v\(y_(\w+)\)\s*=(.*)$} $line -> state text]} {
            set key y
        } elseif {[regexp {^\s*i\(vdd_(\w+)\)\s*=(.*)$} $line -> state text]} {
            set key current
        } else {
            continue
        }
        set label [dict get $labels $key]
        set text [string trim $text]
        if {![dict exists $states $state]} {
            error "unexpected state $state"
        }
        if {[dict exists $values $state $key]} {
            error "state $state: $label printed twice"
        }
        if {![regexp $number $text]} {
            error "state $state: $label is '$text', not a number"
        }
        # Scan, not expr, which reads a leading zero as octal.
        scan $text %g value
        if {$key eq "y" && ($value < $low || $value > $high)} {
            error "state $state: Y at $text V is outside $low to $high V"
        }
        # Negate the current: ngspice's branch current flows into the source,
        # so a supply that feeds the cell prints a negative one.
        if {$key eq "current"} {
            if {$value >= 0} {
                error "state $state: supply current $text A does not flow out of the supply"
            }
            set value [expr {-$value}]
        }
        dict set values $state $key $value
    }

    foreach state [dict keys $states] {
        foreach {key label} $labels {
            if {![dict exists $values $state $key]} {
                error "state $state: no $label printed"
            }
        }
    }
    return $values
}

# distance from the rail, %
proc hold::errors {values vdd} {
    variable states
    scan $vdd %g supply
    set result [dict create]
    dict for {state value} $values {
        set rail [expr {[lindex [dict get $states $state] 2] * $supply}]
        dict set result $state [expr {abs([dict get $value y] - $rail) * 100.0 / $supply}]
    }
    return $result
}

# supply power, nW
proc hold::leakage {values vdd} {
    scan $vdd %g supply
    set result [dict create]
    dict for {state value} $values {
        dict set result $state [expr {[dict get $value current] * $supply * 1e9}]
    }
    return $result
}

proc hold::mean {figures} {
    set total 0.0
    dict for {state value} $figures {
        set total [expr {$total + $value}]
    }
    return [expr {$total / [dict size $figures]}]
}

proc hold::worst {errors} {
    set worst ""
    dict for {state value} $errors {
        if {$worst eq "" || $value > [dict get $errors $worst]} {
            set worst $state
        }
    }
    return $worst
}
