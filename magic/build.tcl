set cell $env(CELL)
set build $env(BUILD)
foreach {name folder} {magdir mag gdsdir gds lefdir lef} {
    set ::$name [file join $build $folder]
    file mkdir [set ::$name]
}

if {[catch {source [file join [file dirname [info script]] $cell.tcl]} message]} {
    puts stderr "$cell: $message"
    exit 1
}

# Magic's DRC, a first look
if {$errors > 0} {
    exit 1
}
exit 0
