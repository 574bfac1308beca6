# Helpers that several test files share; tests/all.tcl sources only *.test

namespace eval support {}

# interpreter for the numpy readings
proc support::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    set found [auto_execok python3]
    if {$found eq ""} {
        error "no PYTHON_EXE and no python3 on PATH for the numpy reading"
    }
    return $found
}
