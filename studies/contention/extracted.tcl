source [file join [file dirname [file normalize [info script]]] lib.tcl]

set top $contention::top
set options [dict create \
    -netlist [file join $top build extracted lsup_x1.spice] \
    -kit [file join $top build extracted sg13g2_LevelUp.spice] \
    -parts both -jobs 3 -build [file join $top build] -out ""]
set options [runs::options $options $argv]
dict with options {}

if {${-parts} ni {swing contention both}} {
    puts stderr "-parts must be swing, contention or both, not '${-parts}'"
    exit 2
}
if {${-out} ne "" && ${-parts} eq "contention"} {
    puts stderr "-out writes swing readings, so it needs -parts swing or both"
    exit 2
}
set swing_part [expr {${-parts} ne "contention"}]
set contention_part [expr {${-parts} ne "swing"}]

# NETLISTS
foreach {path cell} [list ${-netlist} lsup_x1 ${-kit} sg13g2_LevelUp] {
    if {[catch {contention::check_netlist $path $cell} message]} {
        puts stderr "extracted run stopped: $message"
        exit 2
    }
}

# The decks run inside the worker folders, so they take absolute paths.
set cells [contention::extracted_candidates [file normalize ${-netlist}] [file normalize ${-kit}]]

# SWING POINTS
set points {}
foreach corner {tt ss sf fs} {
    set vdd [expr {$corner eq "tt" ? 1.2 : 1.08}]
    foreach temp {-40 25 125} {
        foreach vddh {3.0 3.6} {
            lappend points [list $corner $temp $vdd $vddh]
        }
    }
}
foreach point {{tt 25 1.2 3.3} {ss 125 1.08 3.0}} {
    if {$point ni $points} {
        lappend points $point
    }
}
set loads {10 45 90}
set named {ss 125 1.08 3.0 90}
set delay_points {{tt 25 1.2 3.3 45} {ss 125 1.08 3.0 45}}

# CONTENTION POINTS
set corners {tt ss sf fs ff}
set temps {-40 125}
set contention_vddh 3.6
set lo 300
set hi 1320
set step 10

# TASKS
set swings [dict create]
if {$swing_part} {
    foreach point $points {
        lassign $point corner temp vdd vddh
        foreach load $loads {
            set deck [format swing_%s_%s_%s_%sf.cir $corner [string map {- m} $temp] [string map {. v} $vddh] $load]
            dict set swings [list {*}$point $load] [runs::Single new [dict create \
                deck $deck \
                text [contention::swing_deck $cells $corner $temp $vdd $vddh $load] \
                names [contention::swing_names]]]
        }
    }
}
set searches {}
if {$contention_part} {
    foreach cell $cells {
        foreach corner $corners {
            foreach temp $temps {
                lappend searches [contention::Search new $cell $corner $temp $contention_vddh \
                    $lo $hi $step 20 0.1]
            }
        }
    }
}
set bound [expr {[dict size $swings] + [llength $searches] * [contention::bisect_bound $lo $hi $step]}]

# RUN
if {[catch {
    set root [contention::run_folder ${-build} extracted]
    puts "run folder $root"
    runs::prepare_workers $root ${-jobs}
} folders]} {
    puts stderr "extracted run stopped: $folders"
    exit 2
}
if {[catch {runs::run_pool [concat [dict values $swings] $searches] $folders $bound} counts]} {
    puts stderr "extracted run stopped: $counts"
    exit 1
}

# SWING REPORT
proc reading {swings key copy name} {
    return [dict get [[dict get $swings $key] results] y${copy}_$name]
}

proc share {swings key copy name} {
    return [expr {[reading $swings $key $copy $name] / double([lindex $key 3])}]
}

proc nanoseconds {swings key copy name} {
    return [format %.3f [expr {[reading $swings $key $copy $name] * 1e9}]]
}

proc verdict {high low} {
    return [expr {[contention::swing_met $high $low] ? "met" : "missed"}]
}

if {$swing_part} {
    set names [lmap cell $cells {dict get $cell name}]

    set rows {}
    foreach name $names copy {0 1} {
        foreach corner {tt ss sf fs} {
            set highs {}
            set lows {}
            dict for {key task} $swings {
                lassign $key point_corner temp vdd vddh load
                if {$point_corner eq $corner} {
                    set at "$temp/$vddh/$load"
                    lappend highs [list $at [share $swings $key $copy high]]
                    lappend lows [list $at [share $swings $key $copy low]]
                }
            }
            lassign [contention::least $highs] high_at high
            lassign [contention::greatest $lows] low_at low
            lappend rows [list $name $corner [format %.4f $high] $high_at [format %.4f $low] $low_at \
                [verdict $high $low]]
        }
    }
    puts "Swing of the extracted cells, Y read 5 ns after each edge of A as a share of VDDH."
    puts "Points are temperature (C)/VDDH (V)/load (fF)."
    puts ""
    puts [report::table {cell corner "least V_OH" at "greatest V_OL" at limit} $rows]
    puts ""

    set rows {}
    foreach name $names copy {0 1} {
        set high [share $swings $named $copy high]
        set low [share $swings $named $copy low]
        lappend rows [list $name [format %.4f $high] [format %.4f $low] \
            [nanoseconds $swings $named $copy rise] [nanoseconds $swings $named $copy rise_time] \
            [verdict $high $low]]
    }
    puts "ss, 125 C, VDD 1.08 V, VDDH 3.0 V, 90 fF"
    puts ""
    puts [report::table {cell V_OH V_OL "rise ns" "rise time ns" limit} $rows]
    puts ""

    set rows {}
    foreach name $names copy {0 1} {
        foreach key $delay_points {
            lassign $key corner temp vdd vddh
            lappend rows [list $name [format %s/%s/%.2f/%.2f $corner $temp $vdd $vddh] \
                [nanoseconds $swings $key $copy rise] [nanoseconds $swings $key $copy fall] \
                [nanoseconds $swings $key $copy rise_time]]
        }
    }
    puts "Delay from 50% of VDD on A to 50% of VDDH on Y, and 10% to 90% rise time of Y, into 45 fF."
    puts "Points are corner/temperature (C)/VDD (V)/VDDH (V)."
    puts ""
    puts [report::table {cell point "rise ns" "fall ns" "rise time ns"} $rows]
    puts ""

    if {${-out} ne ""} {
        set lines [list [join {cell corner temp vdd vddh load_ff y_high_v y_low_v high_share low_share rise_ns fall_ns rise_time_ns} ,]]
        dict for {key task} $swings {
            foreach name $names copy {0 1} {
                set line [list $name {*}$key]
                foreach reading {high low} {
                    lappend line [reading $swings $key $copy $reading]
                }
                foreach reading {high low} {
                    lappend line [format %.6g [share $swings $key $copy $reading]]
                }
                foreach reading {rise fall rise_time} {
                    lappend line [nanoseconds $swings $key $copy $reading]
                }
                lappend lines [join $line ,]
            }
        }
        runs::write_file ${-out} "[join $lines \n]\n"
    }
}

# CONTENTION REPORT
if {$contention_part} {
    set columns {}
    foreach corner $corners {
        foreach temp $temps {
            lappend columns "$corner/$temp"
        }
    }
    set rows {}
    foreach cell $cells {
        set name [dict get $cell name]
        lappend rows [list $name {*}[contention::search_row $name $searches]]
    }
    puts "Lowest VDD that converts (V) for the extracted cells at VDDH $contention_vddh V, Y read 20 ns after each edge"
    puts ""
    puts [report::table [list cell {*}$columns worst "worst at"] $rows]
    puts ""
}

puts [runs::run_summary $counts ${-jobs}]
