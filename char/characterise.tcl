source [file join [file dirname [file normalize [info script]]] char.tcl]
source [file join $char::here liberty.tcl]

proc cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# COMMAND LINE
set options [runs::options [dict create \
    -corner "" -cells "" -jobs [expr {min([cores], $runs::max_workers)}] \
    -netlists [file join $char::top build extracted] -lef [file join $char::top build lef] \
    -build [file join $char::top build] -out [file join $char::top build lib]] $argv]
dict with options {}
if {![dict exists $char::corners ${-corner}]} {
    puts stderr "-corner must be one of [dict keys $char::corners]"
    exit 2
}
if {${-cells} eq ""} {
    set -cells [dict keys $char::cells]
}
set corner [dict get $char::corners ${-corner}]

# DECKS
set tasks {}
set arc_tasks [dict create]
set leakage_tasks [dict create]
foreach cell ${-cells} {
    if {![dict exists $char::cells $cell]} {
        puts stderr "no description of cell $cell in char/cells.tcl"
        exit 2
    }
    set netlist [file normalize [file join ${-netlists} $cell.spice]]
    if {![file readable $netlist]} {
        puts stderr "no extracted netlist $netlist"
        exit 1
    }
    set description [dict get $char::cells $cell]
    if {[catch {char::rails $description} rails]} {
        puts stderr "cell $cell in char/cells.tcl: $rails"
        exit 2
    }
    foreach arc [dict get $description arcs] {
        foreach transition $char::transitions {
            foreach load $char::loads {
                set name [format %s_%s_t%s_c%s $cell [char::arc_label $arc] $transition $load]
                set task [runs::Single new [dict create \
                    deck $name.cir \
                    text [char::arc_deck $cell $arc ${-corner} $transition $load $netlist] \
                    names [char::arc_names $rails]]]
                dict set arc_tasks [list $cell $arc $transition $load] $task
                lappend tasks $task
            }
        }
    }
    foreach {state value} [dict get $description states] {
        set name [format %s_leakage_%s $cell [string map {! not_ & _} $state]]
        set task [runs::Single new [dict create \
            deck $name.cir \
            text [char::leakage_deck $cell $state ${-corner} $netlist] \
            names [char::leakage_names $description]]]
        dict set leakage_tasks [list $cell $state] $task
        lappend tasks $task
    }
}

# RUNS
set root [file join [file normalize ${-build}] char ${-corner}-[pid]]
file delete -force $root
file mkdir $root
puts "run folder $root"
if {[catch {runs::run_pool $tasks [runs::prepare_workers $root ${-jobs}] [llength $tasks]} counts]} {
    puts stderr "characterisation at ${-corner} stopped: $counts"
    exit 1
}
set summary [runs::run_summary $counts ${-jobs}]
puts "characterisation at ${-corner}: $summary"
runs::write_file [file join $root summary.txt] "$summary\n"

# TABLES
set data [dict create]
if {[catch {
    foreach cell ${-cells} {
        set description [dict get $char::cells $cell]
        set rails [char::rails $description]
        dict set data $cell area [runs::lef_area [file join ${-lef} $cell.lef] $cell]
        foreach {state value} [dict get $description states] {
            set task [dict get $leakage_tasks [list $cell $state]]
            dict set data $cell leakage $state [char::leakage_point [$task results] $description]
        }
        foreach arc [dict get $description arcs] {
            lassign $arc input output
            set points [dict create]
            foreach transition $char::transitions {
                foreach load $char::loads {
                    set task [dict get $arc_tasks [list $cell $arc $transition $load]]
                    if {[catch {char::table_point $cell $arc ${-corner} $transition $load [$task results]} point]} {
                        error "$cell $arc at transition $transition ns and load $load pF: $point"
                    }
                    dict set points [list $transition $load] $point
                }
            }
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                dict set data $cell tables $arc $kind [char::table $points $kind]
            }
            foreach rail $rails {
                foreach kind {rise_power fall_power} {
                    dict set data $cell power $arc $rail $kind [char::table $points power $rail $kind]
                }
            }
            set rises [lmap point [dict values $points] {dict get $point rise_capacitance}]
            set falls [lmap point [dict values $points] {dict get $point fall_capacitance}]
            dict set data $cell capacitance $input [list [char::mean $rises] [char::mean $falls]]
        }
    }
} message]} {
    puts stderr "characterisation at ${-corner} stopped: $message"
    exit 1
}

# LIBERTY
file mkdir ${-out}
set path [file join ${-out} [dict get $corner library].lib]
runs::write_file $path [char::liberty_text ${-corner} $data]
puts "wrote $path"
