package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
set cases [file join $top tests cases char]
source [file join $top char steps.tcl]

set root [file join $top build tests char-steps-[pid]]
file delete -force $root
file mkdir $root

# The input source's corners as times in ns and levels
proc corners {deck source} {
    set line [lindex [lsearch -all -inline -regexp [runs::logical_lines $deck] "^$source "] 0]
    if {![regexp {pwl\((.*)\)} $line -> text]} {
        error "no pwl on $source"
    }
    lmap word $text {string trimright $word n}
}

proc deck {transition load {steps edge}} {
    char::arc_deck lsup_x1 {A Y} tt $transition $load cell.spice $steps
}

proc count_between {pairs low high} {
    set count 0
    foreach {time level} $pairs {
        if {$time > $low + 1e-9 && $time < $high - 1e-9} {
            incr count
        }
    }
    return $count
}

# DECK SHAPE
# At 10 ps the ramp is 16.7 ns / 1000 long and comes in the least number of
# pieces, 20. At 1.5 ns it is 2.5 ns long and comes in 10 ps pieces, 250.
test edge-ramp-pieces {a fast ramp comes in 20 pieces and a slow one in 10 ps pieces} -body {
    lmap transition {0.01 1.5} {
        set ramp [char::ramp $transition]
        expr {[count_between [corners [deck $transition 0.001] VA] 5.0 [expr {5.0 + $ramp}]] + 1}
    }
} -result {20 250}

# With 0.18 pF the level is held with a corner every 10 ps for 2 ns after the
# ramp, 200 corners, then every 40 ps for 3.6 ns, 90 corners.
test edge-held-corners {held corners come every 10 ps, then every 40 ps} -body {
    set pairs [corners [deck 0.01 0.18] VA]
    set end [expr {5.0 + [char::ramp 0.01]}]
    set held {}
    foreach {time level} $pairs {
        if {$time > $end + 1e-5 && $time < $end + 10.0} {
            lappend held $time
        }
    }
    set steps [list [format %.3f [expr {[lindex $held 0] - $end}]]]
    for {set index 1} {$index < [llength $held]} {incr index} {
        lappend steps [format %.3f [expr {[lindex $held $index] - [lindex $held $index-1]}]]
    }
    list [llength [lsearch -all -exact $steps 0.010]] [llength [lsearch -all -exact $steps 0.040]] \
        [llength $steps] [format %.3f [expr {[lindex $held end] - $end}]]
} -result {200 90 290 5.600}

test edge-corners-increase {every deck's corners rise in time and reach each rail} -body {
    set bad {}
    foreach transition $char::transitions {
        foreach load $char::loads {
            set pairs [corners [deck $transition $load] VA]
            set last -1.0
            foreach {time level} $pairs {
                if {$time <= $last} {
                    lappend bad "$transition $load at $time"
                    break
                }
                set last $time
            }
            set levels [lmap {time level} $pairs {set level}]
            if {[tcl::mathfunc::max {*}$levels] != 1.2 || [lindex $levels end] != 0} {
                lappend bad "$transition $load levels"
            }
        }
    }
    set bad
} -result {}

test edge-largest-step {an edge deck's step may grow to 0.2 ns} -body {
    lsearch -all -inline -regexp [split [deck 0.01 0.18] \n] {^tran }
} -result {{tran 1p 51.06666666666667n 0 0.2n}}

test fine-step {a fine deck keeps 1 ps, or a twentieth of a faster ramp} -body {
    lmap transition {0.01 1.5} {
        lsearch -all -inline -regexp [split [deck $transition 0.001 fine] \n] {^tran }
    }
} -result {{{tran 1p 15.266666666666666n 0 0.0008333n}} {{tran 1p 25.199999999999996n 0 0.001n}}}

test fine-ramp {a fine deck draws each ramp straight} -body {
    corners [deck 0.25 0.01 fine] VA
} -result {0.000000 0 5.000000 0 5.416667 1.2 11.833333 1.2 12.250000 0}

test steps-unknown {steps other than edge and fine stop the deck} -body {
    deck 0.01 0.001 coarse
} -returnCodes error -result {steps must be edge or fine, not coarse}

test held-past-edge {held corners that would reach the next edge stop the deck} -body {
    set saved $char::settle_time_per_load
    set char::settle_time_per_load 1000.0
    catch {deck 0.01 0.18} message
    set char::settle_time_per_load $saved
    set message
} -result {held corners reach the next edge at 28.033333333333335 ns}

# SCORES
set fine_point {
    cell_rise 1.0 cell_fall 0.1 rise_transition 0.2 fall_transition 0.05
    rise_capacitance 0.0025 fall_capacitance 0.0025
    power {VDD {rise_power 0.03 fall_power 0.01} VDDH {rise_power 0.2 fall_power -0.0004}}
}

proc score {path value} {
    set edge $::fine_point
    dict set edge {*}$path $value
    set figure [expr {[lindex $path 0] eq "power" ? [join [lrange $path 1 end]] : $path}]
    format %.3f [dict get [char::step_scores $::fine_point $edge] $figure]
}

# 0.5% of 1 ns is 5 ps
test time-share {a delay 5 ps off 1 ns is at the limit, just inside and just past} -body {
    list [score cell_rise 1.00499] [score cell_rise 1.00501] [score cell_rise 0.99499]
} -result {0.998 1.002 1.002}

# 0.5% of 0.1 ns is below the 1 ps floor
test time-floor {a delay 1 ps off 0.1 ns is at the limit} -body {
    list [score cell_fall 0.1009] [score cell_fall 0.1011] [score fall_transition 0.0489]
} -result {0.900 1.100 1.100}

test capacitance-share {a capacitance 1% off is at the limit} -body {
    list [score rise_capacitance 0.0025249] [score fall_capacitance 0.0024749]
} -result {0.996 1.004}

# VDDH's rising figure is held to 0.5% of itself, 1 fJ. VDDH's falling figure
# is held to 0.5% of a tenth of the point's 10.4 fJ over both rails, 5.2 aJ.
test energy-share {a rail's energy is held to its own share or a tenth of the point's} -body {
    list [score {power VDDH rise_power} 0.20099] [score {power VDDH rise_power} 0.20101] \
        [score {power VDDH fall_power} -0.0004051] [score {power VDDH fall_power} -0.0004053]
} -result {0.990 1.010 0.981 1.019}

test scores-equal {equal points score 0 on every figure} -body {
    lsort -unique [dict values [char::step_scores $fine_point $fine_point]]
} -result {0.0}

test worst-order {the worst score is found in either order} -body {
    list [char::worst_score {cell_rise 0.5 cell_fall 0.7}] [char::worst_score {cell_fall 0.7 cell_rise 0.5}] \
        [char::worst_score {cell_rise 0.7 cell_fall 0.7}]
} -result {{cell_fall 0.7} {cell_fall 0.7} {cell_rise 0.7}}

test worst-none {no scores stop the comparison} -body {
    char::worst_score {}
} -returnCodes error -result {no scores}

test score-missing {a figure missing from the edge point stops the comparison} -body {
    char::step_scores $fine_point [dict remove $fine_point fall_transition]
} -returnCodes error -result {edge point has no fall_transition}

test score-missing-rail {a rail missing from the edge point stops the comparison} -body {
    set edge $fine_point
    dict unset edge power VDDH
    char::step_scores $fine_point $edge
} -returnCodes error -result {edge point has no power VDDH rise_power}

test score-garbled {a figure that is no number stops the comparison} -body {
    char::step_scores [dict replace $fine_point cell_rise 1.0ns] $fine_point
} -returnCodes error -result {fine cell_rise is "1.0ns", not a number}

test score-no-power {a fine point without power stops the comparison} -body {
    char::step_scores [dict remove $fine_point power] $fine_point
} -returnCodes error -result {fine point has no power}

test score-zero-energy {a fine point with no energy on any rail stops the comparison} -body {
    set fine $fine_point
    dict set fine power {VDD {rise_power 0.03 fall_power 0} VDDH {rise_power 0.2 fall_power 0}}
    char::step_scores $fine $fine
} -returnCodes error -result {fine fall_power is zero on every rail}

test score-zero-capacitance {a fine capacitance of zero stops the comparison} -body {
    char::step_scores [dict replace $fine_point rise_capacitance 0] $fine_point
} -returnCodes error -result {fine rise_capacitance is 0 pF, not positive}

# REFERENCE FILE
set good_reference "$steps::reference_title
netlist lsup_x1 0123456789abcdef0123456789abcdef
point lsup_x1 AY tt 0.01 0.18 {delay_rise 1e-9}
"

proc reference {name text} {
    set path [file join $::root $name]
    runs::write_file $path $text
    steps::read_reference $path
}

test reference-read {a reference file gives its sums and points} -body {
    reference good.txt $good_reference
} -result {sums {lsup_x1 0123456789abcdef0123456789abcdef} points {{lsup_x1 AY tt 0.01 0.18} {delay_rise 1e-9}}}

test reference-round-trip {the written reference reads back} -body {
    set text [steps::reference_text {lsup_x1 0123456789abcdef0123456789abcdef} \
        {{lsup_x1 AY tt 0.01 0.18} {delay_rise 1e-9}}]
    string equal $text $good_reference
} -result 1

test reference-missing {a missing reference file stops the test} -body {
    steps::read_reference [file join $root none.txt]
} -returnCodes error -match glob -result {no fine reference at *none.txt}

test reference-title {a file without the title is not a reference} -body {
    reference untitled.txt [join [lrange [split $good_reference \n] 1 end] \n]
} -returnCodes error -match glob -result {*line 1 is not the reference's title}

test reference-garbled-point {a point line cut short stops the test} -body {
    reference short.txt [string map {" {delay_rise 1e-9}" ""} $good_reference]
} -returnCodes error -match glob -result {*line 3: garbled point line}

test reference-garbled-value {a reading that is no number stops the test} -body {
    reference nan.txt [string map {1e-9 nan} $good_reference]
} -returnCodes error -match glob -result {*line 3: delay_rise is "nan", not a number}

test reference-garbled-sum {a netlist line without a sum stops the test} -body {
    reference sum.txt [string map {0123456789abcdef0123456789abcdef 0123} $good_reference]
} -returnCodes error -match glob -result {*line 2: garbled netlist line}

test reference-no-netlist {a point of a cell without its netlist line stops the test} -body {
    reference orphan.txt [string map {"netlist lsup_x1" "netlist lsdn_x1"} $good_reference]
} -returnCodes error -match glob -result {*has no netlist line for lsup_x1}

test reference-unknown-line {an unknown line stops the test} -body {
    reference unknown.txt "$good_reference\nsample 1 2\n"
} -returnCodes error -match glob -result {*line 5: unknown line "sample"}

test reference-empty {a reference with no point stops the test} -body {
    reference empty.txt "$steps::reference_title\n"
} -returnCodes error -match glob -result {*holds no point}

# COMMAND LINE
proc study {args} {
    set status [catch {exec [info nameofexecutable] [file join $::top char steps.tcl] {*}$args \
        -build [file join $::root study] 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

test study-corner {an unknown corner stops the study} -body {
    study -corner nokit
} -result {2 {-corner must be one of tt ss}}

test study-points {points that do not pair stops the study} -body {
    study -points 0.01
} -result {2 {-points takes transitions and loads in pairs}}

test study-netlist {a missing netlist stops the study} -body {
    study -cells lsup_x1 -netlists [file join $root none]
} -match glob -result {1 {no netlist at *none/lsup_x1.spice}}

test study-fine-other-netlist {a fine reference of another netlist stops the study} -body {
    set path [file join $root other.txt]
    runs::write_file $path $good_reference
    study -cells lsup_x1 -fine $path
} -match glob -result {1 {*other.txt was not made from *lsup_x1.spice}}

test study-fine-garbled {a garbled fine reference stops the study} -body {
    set path [file join $root garbled.txt]
    runs::write_file $path "not a reference\n"
    study -cells lsup_x1 -fine $path
} -match glob -result {1 {*line 1 is not the reference's title}}

# THREE POINTS
# The edge decks of lsup_x1 at tt against the fine decks' readings written by
# char/steps.tcl, among them 10 ps into the largest load.
set reference_path [file join $cases fine_steps_tt.txt]
set netlist [file join $top build extracted lsup_x1.spice]

test three-points-netlist {the fine reference was made from the extracted lsup_x1 of this build} -body {
    set reference [steps::read_reference $reference_path]
    expr {[dict get $reference sums lsup_x1] eq [steps::netlist_sum $netlist]
        ? "same" : "the reference is of another netlist: rerun char/steps.tcl with -reference"}
} -result same

test three-points {the edge decks stay within every limit of the fine decks at three points} -body {
    set reference [steps::read_reference $reference_path]
    set tasks {}
    dict for {key results} [dict get $reference points] {
        lassign $key cell label corner transition load
        set arc [steps::arc_by_label $cell $label]
        set task [runs::Single new [dict create \
            deck [format %s_t%s_c%s.cir $cell $transition $load] \
            text [char::arc_deck $cell $arc $corner $transition $load $netlist] \
            names [char::arc_names {VDD VDDH}]]]
        lappend tasks $key $task
    }
    runs::run_pool [dict values $tasks] [runs::prepare_workers [file join $root points] 2] 3
    set verdicts {}
    dict for {key task} $tasks {
        lassign $key cell label corner transition load
        set arc [steps::arc_by_label $cell $label]
        set fine [char::table_point $cell $arc $corner $transition $load [dict get $reference points $key]]
        set edge [char::table_point $cell $arc $corner $transition $load [$task results]]
        lassign [char::worst_score [char::step_scores $fine $edge]] figure score
        lappend verdicts [list $transition $load [expr {$score <= 1 ? "within" : "$figure at $score"}]]
    }
    set verdicts
} -result {{0.01 0.18 within} {0.25 0.045 within} {1.5 0.001 within}}

# The first point's fine figures with the rising delay moved just past its
# limit of 0.5% must fail.
test three-points-past {a point just past the limit fails} -body {
    set reference [steps::read_reference $reference_path]
    set key [lindex [dict keys [dict get $reference points]] 0]
    lassign $key cell label corner transition load
    set fine [char::table_point $cell [steps::arc_by_label $cell $label] $corner $transition $load \
        [dict get $reference points $key]]
    set delay [dict get $fine cell_rise]
    set limit [expr {max(0.005 * $delay, 0.001)}]
    lmap factor {0.999 1.001} {
        set edge [dict replace $fine cell_rise [expr {$delay + $factor * $limit}]]
        expr {[lindex [char::worst_score [char::step_scores $fine $edge]] 1] > 1 ? "fails" : "passes"}
    }
} -result {passes fails}

file delete -force $root
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
