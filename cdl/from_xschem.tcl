# Cell CDL for block LVS: tclsh cdl/from_xschem.tcl NETLIST OUTPUT turns the
# netlist that xschem writes for one cell into the form of the kit's
# sg13g2_stdcell.cdl. The committed copies in cdl/ come from this script, and
# signoff's rebuilt check compares them with a fresh run.

namespace eval cdl {
    # the kit's MOS models, and the parameters its CDL gives each, in its order
    variable models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable parameters {m w l ng}
}

proc cdl::device {card} {
    variable models
    variable parameters

    set fields [regexp -all -inline {\S+} $card]
    if {[llength $fields] < 6} {
        error "too few fields for a transistor"
    }
    set pins [lassign $fields name]
    set model [lindex $pins 4]
    set values [lrange $pins 5 end]
    set pins [lrange $pins 0 3]
    if {$model ni $models} {
        error "'$model' is not one of the kit's MOS models ([join $models {, }])"
    }

    set given [dict create]
    foreach value $values {
        if {![regexp {^([A-Za-z]+)=(\S+)$} $value -> key number]} {
            error "'$value' is not a parameter"
        }
        set key [string tolower $key]
        if {[dict exists $given $key]} {
            error "parameter $key given twice"
        }
        if {$key ni $parameters} {
            error "parameter $key is not one the kit's CDL gives a transistor"
        }
        dict set given $key $number
    }
    set written {}
    foreach key $parameters {
        if {![dict exists $given $key]} {
            error "no parameter $key"
        }
        lappend written $key=[dict get $given $key]
    }

    # xschem names a kit transistor X plus the schematic's name, Mrp for XMrp
    set name [string range $name 1 end]
    if {![string match {[Mm]*} $name]} {
        set name M$name
    }
    return [join [list $name {*}$pins $model {*}$written]]
}

proc cdl::convert {text} {
    set cell ""
    set ended 0
    set body {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        try {
            if {$line eq ""} {
                continue
            }
            if {$ended} {
                error "text after .ends"
            }
            switch -regexp -matchvar match -- $line {
                {^\*\* sch_path: } {
                    # The schematic's absolute path differs between clones.
                }
                {^\.subckt\s+(\S+)((?:\s+\S+)*)$} {
                    if {$cell ne ""} {
                        error "a second .subckt; one cell a file"
                    }
                    lassign $match -> cell pins
                    lappend body ".SUBCKT $cell [join [regexp -all -inline {\S+} $pins]]"
                }
                {^\*\.PININFO\s} {
                    lappend body $line
                }
                {^[Xx]} {
                    if {$cell eq ""} {
                        error "a device before .subckt"
                    }
                    lappend body [device $line]
                }
                {^\.ends\s*$} {
                    if {$cell eq ""} {
                        error ".ends before .subckt"
                    }
                    set ended 1
                    lappend body .ENDS
                }
                default {
                    error "not a line of a cell netlist"
                }
            }
        } on error message {
            error "line $number: $message: $line"
        }
    }
    if {$cell eq ""} {
        error "no .subckt"
    }
    if {!$ended} {
        error "no .ends for $cell"
    }

    set header [list \
        "* Library Name: swdraft" \
        "* Cell Name:    $cell" \
        "* View Name:    schematic" \
        "* Source:       xschem/$cell.sch" \
        "* Written by cdl/from_xschem.tcl from the netlist xschem writes; do not edit" \
        ""]
    return [join [concat $header $body] \n]\n
}

proc cdl::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh cdl/from_xschem.tcl NETLIST OUTPUT"
    }
    lassign $arguments path output
    set channel [open $path]
    set text [read $channel]
    close $channel
    set written [convert $text]
    regexp -line {^\.SUBCKT (\S+)} $written -> cell
    set wanted [file rootname [file tail $output]]
    if {$cell ne $wanted} {
        error "$path holds $cell, not $wanted"
    }

    set channel [open $output w]
    puts -nonewline $channel $written
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cdl::main $argv} message]} {
        puts stderr "from_xschem: $message"
        exit 1
    }
}
