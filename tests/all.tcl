package require tcltest 2.5

# Test files are sourced at global level, so the runner keeps its state here.
namespace eval runner {
    variable here [file dirname [file normalize [info script]]]
    variable misses [dict create]
    variable outcomes [dict create]
    variable passed 0
    variable failed 0
    variable skipped 0
}

# listed misses
set runner::channel [open [file join $runner::here misses]]
foreach runner::line [split [read $runner::channel] \n] {
    if {[regexp {^\s*(#|$)} $runner::line]} continue
    regexp {^\s*(\S+)(.*)$} $runner::line -> runner::name runner::reason
    dict set runner::misses $runner::name [string trim $runner::reason]
}
close $runner::channel

# Files are sourced into this process, so keep tcltest from printing and
# resetting its counts at the end of each one.
set ::tcltest::testSingleFile false
set runner::scratch [file join [file dirname $runner::here] build tests]
file mkdir $runner::scratch
::tcltest::configure -tmpdir $runner::scratch

proc runner::discard {command channel args} {
    switch -- $command {
        initialize {return {initialize finalize write}}
        write {return ""}
    }
}

# Each test is wrapped so that its outcome can be read off tcltest's counts.
rename ::tcltest::test ::tcltest::RunOneTest
proc ::tcltest::test {name args} {
    variable numTests
    lassign [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)] \
        passedBefore failedBefore skippedBefore

    # A listed miss reports under the misses heading, not in the log.
    set listed [dict exists $::runner::misses $name]
    if {$listed} {
        flush stdout
        chan push stdout ::runner::discard
    }
    try {
        uplevel 1 [list ::tcltest::RunOneTest $name {*}$args]
    } finally {
        if {$listed} {
            chan pop stdout
        }
    }

    if {$numTests(Failed) > $failedBefore} {
        if {$listed} {
            dict set ::runner::outcomes $name "still fails"
        } else {
            incr ::runner::failed
        }
    } elseif {$numTests(Passed) > $passedBefore} {
        incr ::runner::passed
        if {$listed} {
            dict set ::runner::outcomes $name "now passes, take it off tests/misses"
        }
    } elseif {$numTests(Skipped) > $skippedBefore} {
        incr ::runner::skipped
    }
}

# test files
foreach runner::file [lsort [glob -directory $runner::here *.test]] {
    if {[catch {source $runner::file} runner::message]} {
        puts "[file tail $runner::file]: $runner::message"
        incr runner::failed
    }
}

namespace eval runner {
    # misses
    if {[dict size $misses]} {
        puts "\nMisses"
        dict for {name reason} $misses {
            if {[dict exists $outcomes $name]} {
                puts "  $name: [dict get $outcomes $name] ($reason)"
            } else {
                puts "  $name: not run ($reason)"
            }
        }
    }

    set summary "$passed passed, $failed failed"
    if {$skipped} {
        append summary ", $skipped skipped"
    }
    puts $summary
    exit [expr {$failed > 0}]
}
