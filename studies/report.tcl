namespace eval report {}

# An reStructuredText simple table, so the printed text drops into the study.
proc report::table {header rows} {
    set widths {}
    foreach title $header {
        lappend widths [string length $title]
    }
    foreach cells $rows {
        if {[llength $cells] != [llength $header]} {
            error "table row '$cells' does not match its header"
        }
        set index 0
        foreach cell $cells {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set lines {}
    foreach cells [list $rule $header $rule {*}$rows $rule] {
        set parts {}
        foreach cell $cells width $widths {
            lappend parts [format %-${width}s $cell]
        }
        lappend lines [string trimright [join $parts "  "]]
    }
    return [join $lines \n]
}
