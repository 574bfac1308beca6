# Draw one slice: magic -dnull -noconsole -rcfile <kit magicrc> magic/build.tcl
# with CELL and BUILD in the environment.

set cell $env(CELL)
set build $env(BUILD)
foreach {var folder} {magdir mag gdsdir gds lefdir lef} {
    set ::$var [file join $build $folder]
    file mkdir [set ::$var]
}

if {[catch {source [file join [file dirname [info script]] $cell.tcl]} message]} {
    puts stderr "$cell: $message"
    exit 1
}

# Magic's own rules are a quick first look; the kit's deck in signoff decides
if {$errors > 0} {
    exit 1
}
exit 0
