source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval steps {
    variable reference_title "# Written by char/steps.tcl from fine-step decks. Rerun it after any change of the cell."
}

# REFERENCE FILE
# One line per netlist with its MD5 sum, and one per point with the fine
# deck's readings, each line a Tcl list.

proc steps::netlist_sum {path} {
    package require md5
    if {![file isfile $path]} {
        error "no netlist at $path"
    }
    return [string tolower [md5::md5 -hex -file $path]]
}

proc steps::reference_text {sums points} {
    variable reference_title
    set lines [list $reference_title]
    dict for {cell sum} $sums {
        lappend lines [list netlist $cell $sum]
    }
    foreach {key results} $points {
        lappend lines [list point {*}$key $results]
    }
    return [join $lines \n]\n
}

proc steps::read_reference {path} {
    variable reference_title
    if {![file isfile $path]} {
        error "no fine reference at $path"
    }
    set sums [dict create]
    set points [dict create]
    set number 0
    foreach line [split [runs::read_file $path] \n] {
        incr number
        if {$number == 1} {
            if {$line ne $reference_title} {
                error "$path line 1 is not the reference's title"
            }
            continue
        }
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count]} {
            error "$path line $number is no list"
        }
        switch -- [lindex $line 0] {
            netlist {
                if {$count != 3 || ![regexp {^[0-9a-f]{32}$} [lindex $line 2]]} {
                    error "$path line $number: garbled netlist line"
                }
                dict set sums [lindex $line 1] [lindex $line 2]
            }
            point {
                if {$count != 7 || [catch {dict size [lindex $line 6]}]} {
                    error "$path line $number: garbled point line"
                }
                lassign $line - cell arc corner transition load results
                dict for {name value} $results {
                    if {![runs::number $value]} {
                        error "$path line $number: $name is \"$value\", not a number"
                    }
                }
                dict set points [list $cell $arc $corner $transition $load] $results
            }
            default {
                error "$path line $number: unknown line \"[lindex $line 0]\""
            }
        }
    }
    if {[dict size $points] == 0} {
        error "$path holds no point"
    }
    foreach key [dict keys $points] {
        if {![dict exists $sums [lindex $key 0]]} {
            error "$path has no netlist line for [lindex $key 0]"
        }
    }
    return [dict create sums $sums points $points]
}

# POINTS

proc steps::arc_by_label {cell label} {
    foreach arc [dict get $char::cells $cell arcs] {
        if {[char::arc_label $arc] eq $label} {
            return $arc
        }
    }
    error "cell $cell has no arc $label"
}

# COMMAND LINE

proc steps::main {argv} {
    set options [runs::options [dict create \
        -corner tt -cells "" -points "" -jobs 2 \
        -netlists [file join $char::top build extracted] \
        -build [file join $char::top build] -reference "" -fine ""] $argv]
    dict with options {}
    if {![dict exists $char::corners ${-corner}]} {
        puts stderr "-corner must be one of [dict keys $char::corners]"
        exit 2
    }
    if {${-cells} eq ""} {
        set -cells [dict keys $char::cells]
    }
    set points ${-points}
    if {$points eq ""} {
        foreach transition $char::transitions {
            foreach load $char::loads {
                lappend points $transition $load
            }
        }
    }
    if {[llength $points] % 2} {
        puts stderr "-points takes transitions and loads in pairs"
        exit 2
    }

    # A fine reference from an earlier run stands for the fine decks
    set kinds {edge fine}
    if {${-fine} ne ""} {
        if {[catch {read_reference ${-fine}} earlier]} {
            puts stderr $earlier
            exit 1
        }
        set kinds edge
    }

    # DECKS
    set tasks [dict create edge {} fine {}]
    set keys {}
    set sums [dict create]
    foreach cell ${-cells} {
        if {![dict exists $char::cells $cell]} {
            puts stderr "no description of cell $cell in char/cells.tcl"
            exit 2
        }
        set netlist [file normalize [file join ${-netlists} $cell.spice]]
        if {[catch {netlist_sum $netlist} sum]} {
            puts stderr $sum
            exit 1
        }
        dict set sums $cell $sum
        if {${-fine} ne "" && (![dict exists $earlier sums $cell] || [dict get $earlier sums $cell] ne $sum)} {
            puts stderr "${-fine} was not made from $netlist"
            exit 1
        }
        set names [char::arc_names [char::rails [dict get $char::cells $cell]]]
        foreach arc [dict get $char::cells $cell arcs] {
            foreach {transition load} $points {
                set key [list $cell [char::arc_label $arc] ${-corner} $transition $load]
                lappend keys $key
                foreach steps $kinds {
                    set task [runs::Single new [dict create \
                        deck [format %s_%s_t%s_c%s_%s.cir $cell [char::arc_label $arc] $transition $load $steps] \
                        text [char::arc_deck $cell $arc ${-corner} $transition $load $netlist $steps] \
                        names $names]]
                    dict set task_of $key $steps $task
                    dict lappend tasks $steps $task
                }
            }
        }
    }

    # RUNS
    set root [file join [file normalize ${-build}] steps ${-corner}-[pid]]
    file delete -force $root
    puts "run folder $root"
    foreach steps $kinds {
        set list [dict get $tasks $steps]
        if {[catch {runs::run_pool $list [runs::prepare_workers [file join $root $steps] ${-jobs}] [llength $list]} counts]} {
            puts stderr "$steps decks stopped: $counts"
            exit 1
        }
        puts "$steps decks: [runs::run_summary $counts ${-jobs}]"
    }

    # SCORES
    set worst [dict create]
    set over 0
    set count 0
    set readings {}
    set means [dict create]
    if {[catch {
        foreach key $keys {
            lassign $key cell label corner transition load
            set arc [arc_by_label $cell $label]
            if {${-fine} eq ""} {
                set fine [[dict get $task_of $key fine] results]
            } elseif {[dict exists $earlier points $key]} {
                set fine [dict get $earlier points $key]
            } else {
                error "${-fine} has no point $key"
            }
            set edge [[dict get $task_of $key edge] results]
            lappend readings $key $fine
            set fine_point [char::table_point $cell $arc $corner $transition $load $fine]
            set edge_point [char::table_point $cell $arc $corner $transition $load $edge]
            set scores [char::step_scores $fine_point $edge_point]
            foreach kind {rise_capacitance fall_capacitance} {
                dict lappend means [list $cell [lindex $arc 0] $kind] \
                    [list [dict get $fine_point $kind] [dict get $edge_point $kind]]
            }
            dict for {figure score} $scores {
                incr count
                if {$score > 1} {
                    incr over
                }
                if {![dict exists $worst $figure] || $score > [lindex [dict get $worst $figure] 0]} {
                    dict set worst $figure [list $score $key]
                }
            }
        }
    } message]} {
        puts stderr "comparison at ${-corner} stopped: $message"
        exit 1
    }

    # REPORT
    dict for {figure entry} $worst {
        lassign $entry score key
        puts [format "%-20s worst %.2f at %s" $figure $score $key]
    }
    dict for {key pairs} $means {
        set fine [char::mean [lmap pair $pairs {lindex $pair 0}]]
        set edge [char::mean [lmap pair $pairs {lindex $pair 1}]]
        puts [format "%-20s mean of %d points %.5f pF fine, %.5f pF edge, %+.3f%%" \
            $key [llength $pairs] $fine $edge [expr {100.0 * ($edge - $fine) / $fine}]]
    }
    puts "scores above 1: $over of $count"
    if {${-reference} ne ""} {
        runs::write_file ${-reference} [reference_text $sums $readings]
        puts "wrote ${-reference}"
    }
    exit [expr {$over > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    steps::main $argv
}
