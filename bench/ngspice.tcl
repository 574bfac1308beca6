namespace eval ngspice {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Void a run on any of these, because ngspice exits 0 after them. An .ic on
    # a missing node is only a warning, and the bench would start from another
    # state.
    variable failures {(?i)\merror\M|\maborted\M|\mfailed\M|timestep too small|too many iterations|singular matrix|IC on non-existent node}
}

proc ngspice::check {text} {
    variable failures
    foreach line [split $text \n] {
        if {[regexp $failures $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
}

# figures in the order of names, each of them read
proc ngspice::ordered {values names} {
    set figures [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$name missing"
        }
        dict set figures $name [dict get $values $name]
    }
    return $figures
}

# key of the largest value; the first of equals
proc ngspice::largest {values} {
    set largest ""
    dict for {key value} $values {
        if {$largest eq "" || $value > [dict get $values $largest]} {
            set largest $key
        }
    }
    if {$largest eq ""} {
        error "nothing to pick from"
    }
    return $largest
}

# The stand-in for an extraction is xschem's netlist, copied.
proc ngspice::netlist_source {path} {
    if {[catch {open $path} channel]} {
        error "cannot read $path: $channel"
    }
    set first [gets $channel]
    close $channel
    expr {[string match {\*\* sch_path:*} $first] ? "schematic" : "extracted"}
}

# signoff's settings for a command bench, each of them set
proc ngspice::signoff_settings {hint} {
    set settings [dict create]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            error "$name is not set: run under signoff, or give $hint"
        }
        dict set settings $name $::env($name)
    }
    return $settings
}

proc ngspice::kit {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2]
}

# Read the corners from the locked specification, so that they are given once.
proc ngspice::corners {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root signoff swdraft.limits.toml]
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set corners [dict create]
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        set block [lindex [split $block "\["] 0]
        set setting [dict create]
        foreach {key field} {name name process process supply vdd temperature temp} {
            if {![regexp -line "^$field\\s*=\\s*\"?(\[^\"\\s\]+)\"?\\s*$" $block -> value]} {
                error "a corner in $path has no $field"
            }
            dict set setting $key $value
        }
        dict set corners [dict get $setting name] [dict remove $setting name]
    }
    if {[dict size $corners] == 0} {
        error "$path has no corner"
    }
    return $corners
}

# options of a bench run outside signoff
proc ngspice::report_arguments {script arguments} {
    set usage "usage: tclsh $script \[-report\] \[-corners LIST\]"
    set settings [dict create report 0 corners [dict keys [corners]]]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -report {
                dict set settings report 1
            }
            -corners {
                if {![llength $arguments]} {
                    error $usage
                }
                set arguments [lassign $arguments value]
                foreach corner $value {
                    if {![dict exists [corners] $corner]} {
                        error "no corner $corner in the specification"
                    }
                }
                dict set settings corners $value
            }
            default {
                error $usage
            }
        }
    }
    return $settings
}

# deck header of one corner
proc ngspice::header {corner} {
    set corners [corners]
    if {![dict exists $corners $corner]} {
        error "no corner $corner in the specification"
    }
    set setting [dict get $corners $corner]
    set models [file join [kit] libs.tech ngspice models cornerMOSlv.lib]
    return [join [list \
        ".lib $models mos_[dict get $setting process]" \
        ".temp [dict get $setting temperature]" \
        ".param vdd=[dict get $setting supply]"] \n]
}

# .spiceinit, one thread
proc ngspice::spiceinit {folder} {
    set channel [open [file join [kit] libs.tech ngspice .spiceinit]]
    set lines [split [read $channel] \n]
    close $channel

    set models {}
    foreach line $lines {
        if {[regexp {^\s*osdi\s} $line]} {
            lappend models [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} ihp-sg13g2] $line]
        }
    }
    if {[llength $models] == 0} {
        error "the kit's .spiceinit loads no OSDI model"
    }

    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel [join $models \n]
    close $channel
}

# Point both SPICE_USERINIT_DIR and the working folder at the run folder,
# because ngspice reads .spiceinit from each; both are put back afterwards.
proc ngspice::run {folder log command {environment {}}} {
    set folder [file normalize $folder]
    spiceinit $folder
    set settings [dict merge $environment [dict create SPICE_USERINIT_DIR $folder]]
    set saved [dict create]
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set here [pwd]
    cd $folder
    try {
        set failed [catch {exec {*}$command 2>@1} output]
    } finally {
        cd $here
        dict for {name value} $settings {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset ::env($name)
            }
        }
    }

    set log [file join $folder $log]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$failed} {
        error "[lindex $command 0] failed, see $log: [lindex [split $output \n] end]"
    }
    return $output
}

# one worker a core
proc ngspice::workers {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "cannot count the cores: $count"
    }
    return $count
}

# CPU of waited-for children
proc ngspice::children_cpu {} {
    variable ticks
    if {![info exists ticks]} {
        set ticks [exec getconf CLK_TCK]
    }
    set channel [open /proc/[pid]/stat]
    set text [read $channel]
    close $channel
    # Count cutime and cstime from the last ")", because the command name may
    # hold spaces.
    set fields [regexp -all -inline {\S+} [string range $text [string last ) $text]+1 end]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

# decks side by side
proc ngspice::pool {runs {workers ""}} {
    variable pool
    if {$workers eq ""} {
        set workers [workers]
    }
    array unset pool
    set pool(running) 0
    set pool(results) [dict create]
    set pool(failures) {}
    set queue $runs

    while {[llength $queue] || $pool(running)} {
        while {$pool(running) < $workers && [llength $queue]} {
            set queue [lassign $queue run]
            launch {*}$run
        }
        vwait ::ngspice::pool(running)
    }
    if {[llength $pool(failures)]} {
        error [join $pool(failures) \n]
    }
    return $pool(results)
}

proc ngspice::launch {folder deck} {
    variable pool
    set path [file normalize $folder]
    spiceinit $path
    set command [list sh -c {cd "$1" && SPICE_USERINIT_DIR="$1" exec ngspice -b "$2" 2>&1} sh $path $deck]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    set pool(output,$channel) ""
    fileevent $channel readable [list ngspice::collect $channel $folder $deck]
    incr pool(running)
}

proc ngspice::collect {channel folder deck} {
    variable pool
    append pool(output,$channel) [read $channel]
    if {![eof $channel]} return

    # Close in blocking mode: a non-blocking close neither waits for the child
    # nor reports its status.
    fconfigure $channel -blocking 1
    set before [children_cpu]
    set failed [catch {close $channel} message]
    set cpu [expr {[children_cpu] - $before}]
    set output $pool(output,$channel)
    unset pool(output,$channel)

    set log [file join $folder [file rootname $deck].log]
    set stream [open $log w]
    puts -nonewline $stream $output
    close $stream
    if {$failed} {
        lappend pool(failures) "ngspice failed on $folder/$deck, see $log: $message"
    }
    dict set pool(results) $folder [list $output $cpu]
    incr pool(running) -1
}
