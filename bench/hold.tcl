source [file join [file dirname [file normalize [info script]]] hold_parse.tcl]

proc hold::deck {header netlist} {
    variable states
    set lines [list "* sw_cstage hold states" \
        ".include \"$header\"" ".include \"$netlist\"" "" \
        "vss vss 0 0"]

    # one instance a state
    dict for {state setting} $states {
        lassign $setting f r held
        lappend lines "" \
            "vdd_$state vdd_$state 0 {vdd}" \
            "vf_$state f_$state 0 [expr {$f ? "{vdd}" : 0}]" \
            "vr_$state r_$state 0 [expr {$r ? "{vdd}" : 0}]" \
            "x_$state f_$state r_$state y_$state vdd_$state vss sw_cstage" \
            ".nodeset v(y_$state)=[expr {$held ? "{vdd}" : 0}]"
    }

    lappend lines "" ".op" "" ".control" "run"
    foreach state [dict keys $states] {
        lappend lines "print v(y_$state) i(vdd_$state)"
    }
    # Quit here, or batch mode runs the .op a second time and prints every node.
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

if {[catch {
    set folder $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)

    set deck [file join $folder hold.spice]
    set channel [open $deck w]
    puts -nonewline $channel [hold::deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    close $channel

    set values [hold::parse [hold::simulate $folder hold.spice] $vdd]
    set errors [hold::errors $values $vdd]
    set worst [hold::worst $errors]
    set leakage [hold::leakage $values $vdd]
    set leakiest [hold::worst $leakage]
} message]} {
    puts stderr "hold: $message"
    exit 1
}

# hold report
dict for {state value} $values {
    puts [format "state %s: Y at %.7f V, %.3g %% of VDD from its rail, leakage %.4g nW" \
        $state [dict get $value y] [dict get $errors $state] [dict get $leakage $state]]
}
puts "worst state: $worst"
puts "leakiest state: $leakiest"
puts [format "error_pct = %.4g" [dict get $errors $worst]]
puts [format "leak_max_nw = %.4g" [dict get $leakage $leakiest]]
puts [format "leak_mean_nw = %.4g" [hold::mean $leakage]]
