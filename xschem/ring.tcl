namespace eval ring {
    variable stages 17
    variable kinds {sw_ring17c sw_cstage sw_ring17l sw_norl sw_ring17r sw_norr}

    # pin places of each symbol
    variable pins {
        sw_cstage {F {-100 -20} R {-100 20} Y {100 0} VDD {0 -80} VSS {0 80}}
        sw_norl {F {-100 -20} R {-100 20} Y {100 -30} KS {100 10} KZ {100 30} VDD {0 -80} VSS {0 80}}
        sw_norr {F {-100 -20} R {-100 20} Y {100 -30} KS {100 10} KZ {100 30} VDD {0 -80} VSS {0 80}}
    }

    # folded rows, as laid out
    variable row_length 9
    variable pitch 320
    variable row_pitch 320

    variable header "v {xschem version=3.4.7 file_version=1.2\n}\nG {}"
}

# nets of one stage
proc ring::nets {stage i} {
    variable stages
    set previous [expr {($i + $stages - 1) % $stages}]
    set next [expr {($i + 1) % $stages}]
    set nets [dict create F Y$previous R Y$next Y Y$i VDD VDD VSS VSS]
    if {$stage ne "sw_cstage"} {
        dict set nets KS KS$i
        dict set nets KZ KZ$i
    }
    return $nets
}

proc ring::schematic {cell stage} {
    variable stages
    variable pins
    variable row_length
    variable pitch
    variable row_pitch
    variable header

    set lines [list $header "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {Written by xschem/ring.tcl: $stages $stage stages in a ring, stage i\ntaking F from Y(i-1) and R from Y(i+1). Edit the script, not this file.} 0 -260 0 0 0.3 0.3 {}"

    # ports, in the symbol's order
    lappend lines "C {opin.sym} -200 -160 0 0 {name=p1 lab=Y0}"
    lappend lines "C {iopin.sym} -220 -120 0 0 {name=p2 lab=VDD}"
    lappend lines "C {iopin.sym} -220 -90 0 0 {name=p3 lab=VSS}"

    # stages, pins labelled
    set label 0
    for {set i 0} {$i < $stages} {incr i} {
        set x [expr {($i % $row_length) * $pitch}]
        set y [expr {($i / $row_length) * $row_pitch}]
        lappend lines "C {$stage.sym} $x $y 0 0 {name=x$i}"
        set nets [nets $stage $i]
        dict for {pin place} [dict get $pins $stage] {
            lassign $place x_offset y_offset
            set rotation [dict get {F 0 R 0 Y 2 KS 2 KZ 2 VDD 1 VSS 3} $pin]
            lappend lines "C {lab_pin.sym} [expr {$x + $x_offset}] [expr {$y + $y_offset}] $rotation 0 {name=l[incr label] lab=[dict get $nets $pin]}"
        }
    }
    return [join $lines \n]\n
}

proc ring::symbol {cell} {
    variable header
    return [join [list $header \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
        "V {}" "S {}" "E {}" \
        "L 4 -80 -60 80 -60 {}" \
        "L 4 80 -60 80 60 {}" \
        "L 4 80 60 -80 60 {}" \
        "L 4 -80 60 -80 -60 {}" \
        "L 4 80 0 100 0 {}" \
        "L 4 0 -80 0 -60 {}" \
        "L 4 0 60 0 80 {}" \
        "B 5 97.5 -2.5 102.5 2.5 {name=Y0 dir=out}" \
        "B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}" \
        "B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}" \
        "T {@symname} 0 -8 0 0 0.25 0.25 {hcenter=true}" \
        "T {@name} 82 -78 0 0 0.2 0.2 {}" \
        "T {Y0} 75 -7 0 1 0.2 0.2 {}" \
        "T {VDD} 0 -57 0 0 0.2 0.2 {hcenter=true}" \
        "T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}"] \n]\n
}

proc ring::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh xschem/ring.tcl FOLDER"
        exit 2
    }
    set folder [lindex $argv 0]
    file mkdir $folder
    foreach {cell stage} $ring::kinds {
        ring::write [file join $folder $cell.sch] [ring::schematic $cell $stage]
        ring::write [file join $folder $cell.sym] [ring::symbol $cell]
    }
}
