# ngspice runs outside signoff: the kit's models at the specification's
# corners, a .spiceinit of our own, and one run folder a run.

namespace eval ngspice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc ngspice::kit {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2]
}

# The corners come from the locked specification, so that they are given once:
# {name {process P supply V temperature T}} for each [[corner]] in it.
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

# model lines, temperature and vdd of one corner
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

# .spiceinit with the kit's OSDI models and one thread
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

# Run a command in a run folder with our .spiceinit and the given environment,
# writing its output to the log there too. ngspice reads .spiceinit from
# SPICE_USERINIT_DIR and from its working folder, so both name the run folder,
# and both are put back afterwards.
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
