package require Tcl 8.6

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] char runs.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] report.tcl]
set runs::max_workers 3

namespace eval contention {
    variable here [file dirname [file normalize [info script]]]
    variable top [file dirname [file dirname $here]]
    variable rail_fraction 0.1

    variable study_netlist lsup_study.spice
    variable study_cell lsup_study

    # The drawn sizes, which are also the defaults of the study's netlist
    variable cell_defaults {
        kind lsup wn 6.0 ngn 3 ln 0.45 wp 0.3 ngp 1 lp 0.6 keeper 1 wk 0.3 lk 1.0
        wyp 2.0 ngyp 2 lyp 0.5 wyn 1.76 ngyn 4 lyn 0.6
        enable 0 wf 6.0 ngf 3 lf 0.6 wc 1.0 lc 0.5
    }
}

# CANDIDATES

proc contention::candidate {name args} {
    variable cell_defaults
    set candidate [dict merge $cell_defaults $args [dict create name $name]]
    if {[dict get $candidate kind] eq "lsup"} {
        check_candidate $candidate
    }
    return $candidate
}

proc contention::check_candidate {candidate} {
    dict with candidate {
        set finger [expr {$wn / double($ngn)}]
        # Each half of the double-height cell holds a vertical finger of up to 2.2 um with its gate contact
        if {$finger < 0.5 - 1e-9 || $finger > 2.2 + 1e-9} {
            error "candidate $name: pull-down finger of $finger um is outside 0.5 to 2.2 um"
        }
        # lsup_en_x1 holds four fingers per pull-down where lsup_x1 holds three
        set most [expr {$enable ? 8.0 : 6.0}]
        if {$wn > $most + 1e-9} {
            error "candidate $name: pull-down width $wn um is over [format %g $most] um"
        }
        if {$ln < 0.45 - 1e-9} {
            error "candidate $name: pull-down L $ln um is under 0.45 um"
        }
        if {$lp < 0.5 - 1e-9} {
            error "candidate $name: load L $lp um is under 0.5 um"
        }
        if {$wp / double($ngp) < 0.3 - 1e-9} {
            error "candidate $name: load finger under the model's 0.3 um"
        }
        if {$keeper && ($lk < 0.6 - 1e-9 || $wk < 0.3 - 1e-9)} {
            error "candidate $name: keeper $wk/$lk um is under 0.3/0.6 um"
        }
        if {$lyn < 0.6 - 1e-9 || $lyp < 0.5 - 1e-9} {
            error "candidate $name: output inverter L $lyn/$lyp um is under 0.6/0.5 um"
        }
        if {$enable && ($lf < 0.6 - 1e-9 || $wf / double($ngf) < 0.3 - 1e-9)} {
            error "candidate $name: footer of $wf um in $ngf at L $lf um has a finger under 0.3 um or L under 0.6 um"
        }
        if {$enable && ($lc < 0.5 - 1e-9 || $wc < 0.3 - 1e-9)} {
            error "candidate $name: clamp $wc/$lc um is under 0.3/0.5 um"
        }
    }
    return
}

proc contention::instance {candidate copy} {
    variable study_cell
    switch -- [dict get $candidate kind] {
        kit { return "X$copy vdd vddh 0 a y$copy sg13g2_LevelUp" }
        extracted { return "X$copy a y$copy vdd vddh 0 lsup_x1" }
    }
    dict with candidate {
        set line "X$copy a y$copy vdd vddh 0 $study_cell"
        append line " w_down=${wn}u ng_down=$ngn l_down=${ln}u"
        append line " w_load=${wp}u ng_load=$ngp l_load=${lp}u"
        append line " keeper=$keeper w_keep=${wk}u l_keep=${lk}u"
        append line " w_outp=${wyp}u ng_outp=$ngyp l_outp=${lyp}u w_outn=${wyn}u ng_outn=$ngyn l_outn=${lyn}u"
        if {$enable} {
            append line " enable=1 w_foot=${wf}u ng_foot=$ngf l_foot=${lf}u w_clamp=${wc}u l_clamp=${lc}u"
        }
    }
    return $line
}

# STUDY NETLIST

# Key=value words after an instance's or a header's positional words
proc contention::assignments {words where} {
    set values [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            error "$where: '$word' is not key=value"
        }
        if {[dict exists $values [string tolower $key]]} {
            error "$where: $key is given twice"
        }
        dict set values [string tolower $key] $value
    }
    return $values
}

proc contention::instance_overrides {line} {
    set words [regexp -all -inline {\S+} $line]
    set first [lsearch -glob $words *=*]
    if {$first < 0} {
        return {}
    }
    return [assignments [lrange $words $first end] "instance line"]
}

# One subcircuit as plain SPICE, with its {name} values and .if (name == value)
# blocks resolved against the header's defaults and the overrides on top, so
# that the schematic's netlist check can read it
proc contention::resolved_netlist {text cell {overrides {}}} {
    set state outside
    set skipping 0
    set open_if 0
    set lines {}
    foreach line [runs::logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set keyword [string tolower [lindex $words 0]]
        set is_header [expr {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]}]
        if {$state ne "inside"} {
            if {$is_header && $state eq "done"} {
                error "netlist holds .subckt $cell twice"
            }
            if {$is_header} {
                set first [lsearch -glob $words *=*]
                if {$first < 0} {
                    set first [llength $words]
                }
                set parameters [assignments [lrange $words $first end] ".subckt $cell"]
                dict for {key value} $overrides {
                    if {![dict exists $parameters [string tolower $key]]} {
                        error "instance sets $key, which .subckt $cell does not take"
                    }
                    dict set parameters [string tolower $key] $value
                }
                lappend lines [join [lrange $words 0 [expr {$first - 1}]]]
                set state inside
            }
            continue
        }

        switch -- $keyword {
            .ends {
                if {$open_if} {
                    error ".subckt $cell ends inside an .if block"
                }
                lappend lines .ends
                set state done
            }
            .if {
                if {$open_if} {
                    error ".subckt $cell nests .if blocks: $line"
                }
                if {![regexp {^\s*\.if\s*\(\s*([A-Za-z_][A-Za-z0-9_]*)\s*==\s*([0-9]+)\s*\)\s*$} $line -> key value]} {
                    error ".subckt $cell: unread condition '$line'"
                }
                set key [string tolower $key]
                if {![dict exists $parameters $key]} {
                    error ".subckt $cell: condition on unknown parameter $key"
                }
                set open_if 1
                set skipping [expr {[dict get $parameters $key] != $value}]
            }
            .endif {
                if {!$open_if} {
                    error ".subckt $cell: .endif without .if"
                }
                set open_if 0
                set skipping 0
            }
            default {
                if {$skipping} {
                    continue
                }
                set resolved {}
                foreach word $words {
                    if {[regexp {^([A-Za-z_]+)=\{([A-Za-z_][A-Za-z0-9_]*)\}$} $word -> key parameter]} {
                        set parameter [string tolower $parameter]
                        if {![dict exists $parameters $parameter]} {
                            error ".subckt $cell: $key takes unknown parameter $parameter"
                        }
                        set word $key=[dict get $parameters $parameter]
                    }
                    lappend resolved $word
                }
                lappend lines [join $resolved]
            }
        }
    }
    switch -- $state {
        outside { error "netlist holds no .subckt $cell" }
        inside { error ".subckt $cell has no .ends" }
    }
    return "[join $lines \n]\n"
}

# A candidate's cell as the study runs it
proc contention::study_subcircuit {candidate {path ""}} {
    variable here
    variable study_netlist
    variable study_cell
    if {$path eq ""} {
        set path [file join $here $study_netlist]
    }
    if {![file isfile $path]} {
        error "netlist $path not found"
    }
    return [resolved_netlist [runs::read_file $path] $study_cell [instance_overrides [instance $candidate 0]]]
}

# Latch nodes seen from Y: the first one is the output inverter's input.
proc contention::latch_nodes {candidate} {
    if {[dict get $candidate kind] eq "kit"} {
        return {lvld_n lvld}
    }
    return {n1 n2}
}

proc contention::seed {candidate copy high vddh} {
    lassign [latch_nodes $candidate] near far
    if {$high} {
        return "v(x$copy.$near)=0 v(x$copy.$far)=$vddh v(y$copy)=$vddh"
    }
    return "v(x$copy.$near)=$vddh v(x$copy.$far)=0 v(y$copy)=0"
}

# A candidate may name its own netlists (io_netlist, cell_netlist), which then
# replace the kit's IO netlist and the study's netlist in the deck.
proc contention::common_mapping {candidate corner temp vdd vddh} {
    set paths [runs::kit_paths]
    variable here
    variable study_netlist
    set io [dict get $paths io]
    set cell [file join $here $study_netlist]
    if {[dict exists $candidate io_netlist]} {
        set io [dict get $candidate io_netlist]
    }
    if {[dict exists $candidate cell_netlist]} {
        set cell [dict get $candidate cell_netlist]
    }
    return [list \
        @TITLE@ "[dict get $candidate name]" \
        @MODELS@ [dict get $paths models] \
        @IO_NETLIST@ $io \
        @CELL_NETLIST@ $cell \
        @CORNER@ $corner @TEMP@ $temp \
        @VDD@ [format %.3f $vdd] @VDDH@ [format %.3f $vddh] \
        @LOAD@ 45f]
}

# Edges of A at 5 ns, then every window + 5 ns. Y is read window ns after each.
proc contention::conversion_deck {candidate corner temp vdd vddh {window 20} {step 0.1}} {
    variable here
    set period [expr {$window + 5.0}]
    set mapping [common_mapping $candidate $corner $temp $vdd $vddh]
    foreach edge {1 2 3} {
        set start [expr {5.0 + ($edge - 1) * $period}]
        lappend mapping @EDGE${edge}@ ${start}n \
            @EDGE${edge}_END@ [expr {$start + 0.02}]n \
            @CHECK${edge}@ [expr {$start + $window}]n
    }
    lappend mapping \
        @STEP@ ${step}n \
        @STOP@ [expr {5.0 + 2 * $period + $window + 1.0}]n \
        @INSTANCE0@ [instance $candidate 0] \
        @INSTANCE1@ [instance $candidate 1] \
        @SEED0@ [seed $candidate 0 0 $vddh] \
        @SEED1@ [seed $candidate 1 1 $vddh]
    return [runs::fill [runs::read_file [file join $here convert.cir]] $mapping]
}

proc contention::delay_deck {candidate {corner tt} {temp 25} {vdd 1.2} {vddh 3.3}} {
    variable here
    set mapping [common_mapping $candidate $corner $temp $vdd $vddh]
    lappend mapping \
        @RISE_END@ 1.02n @FALL_END@ 6.02n \
        @VDD_HALF@ [expr {$vdd / 2.0}] @VDDH_HALF@ [expr {$vddh / 2.0}] \
        @INSTANCE0@ [instance $candidate 0] \
        @SEED0@ [seed $candidate 0 0 $vddh]
    return [runs::fill [runs::read_file [file join $here delay.cir]] $mapping]
}

# A follows VDD down, so the held state is set by state (high or low) alone.
proc contention::standby_deck {candidate state corner temp {last 10e-3} {vdd 1.2} {vddh 3.3}} {
    variable here
    switch -- $state {
        high { set gain 1 ; set seeded 1 }
        low { set gain 0 ; set seeded 0 }
        default { error "standby state must be high or low, not '$state'" }
    }
    set mapping [common_mapping $candidate $corner $temp $vdd $vddh]
    lappend mapping \
        @STATE@ $state @A_GAIN@ $gain \
        @LAST@ $last @STOP@ [expr {$last * 1.001}] @MAXSTEP@ [expr {$last / 500.0}] \
        @INSTANCE0@ [instance $candidate 0] \
        @SEED0@ [seed $candidate 0 $seeded $vddh]
    return [runs::fill [runs::read_file [file join $here standby.cir]] $mapping]
}

proc contention::standby_names {} {
    return {n1_settled i_settled n1_1u n1_100u n1_1m n1_last y_last i_1u i_100u i_1m i_last}
}

proc contention::within_limit {current limit} {
    if {![runs::number $current] || ![runs::number $limit]} {
        error "standby current '$current' or limit '$limit' is not a number"
    }
    return [expr {$current <= $limit}]
}

# A held high while VDD rises from bottom, starting from the state with Y low
proc contention::hold_deck {candidate corner temp bottom top vddh} {
    variable here
    set mapping [common_mapping $candidate $corner $temp $bottom $vddh]
    lappend mapping \
        @TOP@ [format %.3f $top] @VDDH_HALF@ [expr {$vddh / 2.0}] \
        @INSTANCE0@ [instance $candidate 0] \
        @SEED0@ [seed $candidate 0 0 $vddh]
    return [runs::fill [runs::read_file [file join $here hold.cir]] $mapping]
}

proc contention::conversion_names {} {
    return {y0_1 y0_2 y0_3 y1_1 y1_2 y1_3}
}

proc contention::delay_names {} {
    return {rise fall charge high low}
}

# CONVERSION

# Edges 1 and 3 rise, edge 2 falls, for both copies.
proc contention::judge {results vddh} {
    variable rail_fraction
    set failing {}
    foreach copy {0 1} {
        foreach edge {1 2 3} {
            set y [dict get $results y${copy}_$edge]
            if {$edge == 2} {
                set ok [expr {$y <= $rail_fraction * $vddh}]
            } else {
                set ok [expr {$y >= (1.0 - $rail_fraction) * $vddh}]
            }
            if {!$ok} {
                lappend failing y${copy}_$edge
            }
        }
    }
    return $failing
}

proc contention::converts {results vddh} {
    return [expr {[llength [judge $results $vddh]] == 0}]
}

# BISECTION

# Voltages are whole millivolts on a grid of step from lo. The top is tried
# first, and the bottom only when every point above it converted.
proc contention::bisect_start {lo hi step} {
    if {$lo >= $hi || $step <= 0 || ($hi - $lo) % $step != 0} {
        error "bisection bracket $lo to $hi mV does not hold a $step mV grid"
    }
    return [dict create lo $lo hi $hi step $step \
        hi_tried 0 lo_tried 0 outcome "" value "" tried {}]
}

proc contention::bisect_next {state} {
    dict with state {
        if {$outcome ne ""} {
            return ""
        }
        if {!$hi_tried} {
            return $hi
        }
        if {$hi - $lo > $step} {
            return [expr {$lo + $step * (($hi - $lo) / (2 * $step))}]
        }
        return $lo
    }
}

proc contention::bisect_record {state millivolts converts} {
    set expected [bisect_next $state]
    if {$expected eq "" || $millivolts != $expected} {
        error "bisection expected a run at '$expected' mV, got $millivolts mV"
    }
    dict lappend state tried [list $millivolts $converts]
    dict with state {
        if {!$hi_tried} {
            set hi_tried 1
            if {!$converts} {
                set outcome above
                set value $hi
            }
        } elseif {$hi - $lo > $step} {
            if {$converts} {
                set hi $millivolts
            } else {
                set lo $millivolts
                set lo_tried 1
            }
        } else {
            set lo_tried 1
            if {$converts} {
                set outcome below
                set value $lo
            } else {
                set outcome exact
                set value $hi
            }
        }
        if {$outcome eq "" && $hi_tried && $lo_tried && $hi - $lo <= $step} {
            set outcome exact
            set value $hi
        }
    }
    return $state
}

proc contention::bisect_result {state} {
    if {[dict get $state outcome] eq ""} {
        error "bisection has not finished"
    }
    return [list [dict get $state outcome] [dict get $state value]]
}

proc contention::bisect_bound {lo hi step} {
    set cells [expr {($hi - $lo) / $step}]
    set halvings 0
    while {(1 << $halvings) < $cells} {
        incr halvings
    }
    return [expr {$halvings + 2}]
}

# WORST OVER CORNERS

proc contention::rank {outcome millivolts} {
    switch -- $outcome {
        above { return [expr {1000000 + $millivolts}] }
        exact - below { return $millivolts }
        default { error "unknown outcome '$outcome'" }
    }
}

# entries are {key outcome millivolts}, the first of equal ranks wins
proc contention::worst {entries} {
    if {[llength $entries] == 0} {
        error "no results to pick a worst from"
    }
    set chosen [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        lassign $entry key outcome millivolts
        if {[rank $outcome $millivolts] > [rank {*}[lrange $chosen 1 2]]} {
            set chosen $entry
        }
    }
    return $chosen
}

# One candidate's readings over its searches, then its worst and where
proc contention::search_row {name searches} {
    set entries {}
    set cells {}
    foreach search $searches {
        lassign [$search key] owner corner temp
        if {$owner eq $name} {
            lassign [$search result] outcome millivolts
            lappend entries [list "$corner/$temp" $outcome $millivolts]
            lappend cells [show $outcome $millivolts]
        }
    }
    lassign [worst $entries] worst_key worst_outcome worst_mv
    return [list {*}$cells [show $worst_outcome $worst_mv] $worst_key]
}

proc contention::show {outcome millivolts} {
    set volts [format %.2f [expr {$millivolts / 1000.0}]]
    switch -- $outcome {
        above { return ">$volts" }
        below { return "<=$volts" }
        exact { return $volts }
        default { error "unknown outcome '$outcome'" }
    }
}

# REPORT

# RUN FOLDERS

# Each run of a driver has a folder of its own, named by its process id, so
# that two drivers started at once never share a worker folder.
proc contention::run_folder {build driver} {
    set folder [file join [file normalize $build] contention $driver-[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc contention::run_in_folder {driver build jobs tasks bound} {
    set root [run_folder $build $driver]
    puts "run folder $root"
    return [runs::run_pool $tasks [runs::prepare_workers $root $jobs] $bound]
}

# TASKS

oo::class create contention::Search {
    variable candidate corner temp vddh window tstep state name

    constructor {candidate_ corner_ temp_ vddh_ lo hi step window_ tstep_} {
        set candidate $candidate_
        set corner $corner_
        set temp $temp_
        set vddh $vddh_
        set window $window_
        set tstep $tstep_
        set state [contention::bisect_start $lo $hi $step]
        set name [dict get $candidate name]_${corner}_[string map {- m} $temp]
    }

    method next {} {
        set millivolts [contention::bisect_next $state]
        if {$millivolts eq ""} {
            return {}
        }
        set vdd [expr {$millivolts / 1000.0}]
        return [dict create \
            deck [format %s_vdd%04d.cir $name $millivolts] \
            text [contention::conversion_deck $candidate $corner $temp $vdd $vddh $window $tstep] \
            names [contention::conversion_names]]
    }

    method record {results} {
        set millivolts [contention::bisect_next $state]
        set state [contention::bisect_record $state $millivolts \
            [contention::converts $results $vddh]]
    }

    method result {} {
        return [contention::bisect_result $state]
    }

    method key {} {
        return [list [dict get $candidate name] $corner $temp]
    }
}

# EXTRACTED CELLS

namespace eval contention {
    variable swing_high 0.99
    variable swing_low 0.01
    variable extracted_cells {
        lsup_x1 {kind extracted ports {A Y VDD VDDH VSS}}
        sg13g2_LevelUp {kind kit ports {vdd iovdd vss i o}}
    }
}

proc contention::extracted_candidates {netlist kit} {
    variable extracted_cells
    set candidates {}
    foreach cell {lsup_x1 sg13g2_LevelUp} {
        lappend candidates [candidate $cell kind [dict get $extracted_cells $cell kind] \
            cell_netlist $netlist io_netlist $kit]
    }
    return $candidates
}

# The latch nodes are checked too, because the decks seed them
proc contention::check_netlist {path cell} {
    variable extracted_cells
    set description [dict get $extracted_cells $cell]
    runs::check_subcircuit $path $cell [dict get $description ports] [latch_nodes $description]
}

# Both cells on one input, each on its own load, each starting in the state of A low
proc contention::swing_deck {cells corner temp vdd vddh load} {
    variable here
    lassign $cells first second
    set mapping [common_mapping $first $corner $temp $vdd $vddh]
    dict set mapping @TITLE@ "[dict get $first name] and [dict get $second name]"
    dict set mapping @LOAD@ ${load}f
    lappend mapping \
        @VDD_HALF@ [format %.4f [expr {$vdd / 2.0}]] \
        @VDDH_HALF@ [format %.4f [expr {$vddh / 2.0}]] \
        @VDDH_10@ [format %.4f [expr {0.1 * $vddh}]] \
        @VDDH_90@ [format %.4f [expr {0.9 * $vddh}]] \
        @INSTANCE0@ [instance $first 0] \
        @INSTANCE1@ [instance $second 1] \
        @SEED0@ [seed $first 0 0 $vddh] \
        @SEED1@ [seed $second 1 0 $vddh]
    return [runs::fill [runs::read_file [file join $here swing.cir]] $mapping]
}

proc contention::swing_names {} {
    set names {}
    foreach copy {0 1} {
        foreach reading {high low rise fall rise_time} {
            lappend names y${copy}_$reading
        }
    }
    return $names
}

proc contention::swing_met {high low} {
    variable swing_high
    variable swing_low
    if {![runs::number $high] || ![runs::number $low]} {
        error "swing share '$high' or '$low' is not a number"
    }
    return [expr {$high >= $swing_high && $low <= $swing_low}]
}

# entries are {key value}, the first of equal values wins
proc contention::pick {entries compare} {
    if {[llength $entries] == 0} {
        error "no readings to pick from"
    }
    set chosen [lindex $entries 0]
    foreach entry $entries {
        if {![runs::number [lindex $entry 1]]} {
            error "reading '[lindex $entry 1]' at [lindex $entry 0] is not a number"
        }
        if {[::tcl::mathop::$compare [lindex $entry 1] [lindex $chosen 1]]} {
            set chosen $entry
        }
    }
    return $chosen
}

proc contention::least {entries} {
    return [pick $entries <]
}

proc contention::greatest {entries} {
    return [pick $entries >]
}
