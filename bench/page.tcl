# report page helpers
namespace eval page {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# commit of the page
proc page::revision {} {
    variable root
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# paragraph broken before column 79
proc page::wrap {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 78} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line
    return [join $lines \n]
}

# reStructuredText simple table
proc page::table {header rows} {
    set widths [lmap column $header {string length $column}]
    foreach row $rows {
        set widths [lmap cell $row width $widths {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [linsert $rows 0 $header] {
        lappend lines [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]]
        if {$row eq $header} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return [join $lines \n]
}
