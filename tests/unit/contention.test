package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
set cases [file join $top tests cases contention]
source [file join $top studies contention lib.tcl]

# SCRATCH KIT AND NGSPICE
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] contention-test-[pid]]
file delete -force $scratch
set kit [file join $scratch pdk ihp-sg13g2]
file mkdir [file join $kit libs.tech ngspice models] [file join $kit libs.ref sg13g2_io spice] [file join $scratch bin]
runs::write_file [file join $kit libs.tech ngspice .spiceinit] "* scratch\n"
runs::write_file [file join $kit libs.ref sg13g2_io spice sg13g2_io.spi] "* scratch\n"
set env(PDK_ROOT) [file join $scratch pdk]

# Stands in for ngspice: converts when the deck's VDD is at least FAKE_THRESHOLD.
set fake [file join $scratch bin ngspice]
runs::write_file $fake {#!/bin/sh
deck=$2
case "$deck" in
    *crash*) echo "ERROR: fatal error in ngspice, exit(1)"; exit 1 ;;
    *silent*) exit 0 ;;
    *killed*) kill -9 $$ ;;
    *garbled*) echo "RESULT flip 0.8.1"; exit 0 ;;
    *flip*) echo "RESULT flip 0.873"; exit 0 ;;
    *_hold_*) sleep 1; echo "RESULT flip 0.868"; exit 0 ;;
esac
vdd=$(awk '$1 == "VDD" {print $4}' "$deck")
if awk -v vdd="$vdd" -v threshold="$FAKE_THRESHOLD" 'BEGIN {exit !(vdd >= threshold)}'; then
    set -- 3.6 0 3.6
else
    set -- 3.6 3.6 3.6
fi
for copy in 0 1; do
    echo "RESULT y${copy}_1 $1"
    echo "RESULT y${copy}_2 $2"
    echo "RESULT y${copy}_3 $3"
done
}
file attributes $fake -permissions 0755
set env(PATH) [file join $scratch bin]:$env(PATH)

proc canned {name} {
    runs::read_file [file join $::cases $name]
}

proc searched {threshold {lo 300} {hi 1320}} {
    set ::env(FAKE_THRESHOLD) $threshold
    set candidate [contention::candidate n6_p07_k06 wn 6.0 ngn 6 lp 0.7 keeper 1]
    set search [contention::Search new $candidate ss -40 3.6 $lo $hi 10 20 0.1]
    set folders [runs::prepare_workers [file join $::scratch runs] 1]
    set counts [runs::run_pool [list $search] $folders [contention::bisect_bound $lo $hi 10]]
    return [list {*}[$search result] [dict get $counts runs]]
}

proc bisect_with {threshold lo hi step} {
    set state [contention::bisect_start $lo $hi $step]
    set runs 0
    while {[set millivolts [contention::bisect_next $state]] ne ""} {
        set state [contention::bisect_record $state $millivolts [expr {$millivolts >= $threshold}]]
        incr runs
    }
    return [list {*}[contention::bisect_result $state] $runs]
}

set names [contention::conversion_names]

# NGSPICE OUTPUT
test parse-converting {a real converting run gives all six readings} -body {
    set results [runs::parse_log [canned converting.log] $names converting.cir]
    list [dict size $results] [dict get $results y0_2] [contention::converts $results 3.6]
} -result {6 -4.20831E-09 1}

test parse-not-converting {a real run that holds Y high after the falling edge} -body {
    set results [runs::parse_log [canned not_converting.log] $names not_converting.cir]
    list [contention::converts $results 3.6] [contention::judge $results 3.6]
} -result {0 {y0_2 y1_2}}

test parse-failed-meas {a real run whose last readings failed stops with the deck named} -body {
    runs::parse_log [canned failed_meas.log] $names short.cir
} -returnCodes error -match glob -result {deck short.cir: *}

test parse-empty {empty output is missing every result} -body {
    runs::parse_log "" $names empty.cir
} -returnCodes error -result {deck empty.cir: missing result y0_1}

test parse-missing {one reading absent} -body {
    set text [string map {"RESULT y1_3 3.6\n" ""} [canned converting.log]]
    runs::parse_log $text $names missing.cir
} -returnCodes error -result {deck missing.cir: missing result y1_3}

test parse-empty-value {a failed meas echoes an empty value} -body {
    set text [string map {"RESULT y0_3 3.6" "RESULT y0_3 "} [canned converting.log]]
    runs::parse_log $text $names blank.cir
} -returnCodes error -match glob -result {deck blank.cir: unparsed result line *}

test parse-garbled {a value that is not a number} -body {
    set text [string map {"RESULT y0_1 3.6" "RESULT y0_1 3.6V"} [canned converting.log]]
    runs::parse_log $text $names garbled.cir
} -returnCodes error -match glob -result {deck garbled.cir: unparsed result line * "RESULT y0_1 3.6V"}

test parse-nan {a reading of nan} -body {
    set text [string map {"RESULT y0_2 -4.20831E-09" "RESULT y0_2 nan"} [canned converting.log]]
    runs::parse_log $text $names nan.cir
} -returnCodes error -match glob -result {deck nan.cir: unparsed result line * "RESULT y0_2 nan"}

test parse-numbers {forms ngspice prints are taken, others are not} -body {
    lmap text {3.6 -4.20831E-09 1e-12 .5 +2. inf 0x10 1e400 "" 3,6} {runs::number $text}
} -result {1 1 1 1 1 0 0 0 0 0}

test parse-duplicate {a reading given twice} -body {
    runs::parse_log "[canned converting.log]RESULT y0_1 3.6\n" $names twice.cir
} -returnCodes error -result {deck twice.cir: result y0_1 given twice}

test parse-unexpected {a reading nobody asked for} -body {
    runs::parse_log "[canned converting.log]RESULT y2_1 3.6\n" $names extra.cir
} -returnCodes error -result {deck extra.cir: unexpected result y2_1}

test parse-error-line {an ngspice error line stops the run even with every reading present} -body {
    runs::parse_log "Error: no such vector\n[canned converting.log]" $names noisy.cir
} -returnCodes error -match glob -result {deck noisy.cir: ngspice reported "Error: no such vector"*}

# CONVERSION JUDGEMENT
proc readings {high low} {
    dict create y0_1 $high y0_2 $low y0_3 $high y1_1 $high y1_2 $low y1_3 $high
}

test judge-high-inside {Y just above 90% of VDDH after a rising edge} -body {
    contention::converts [readings 3.2401 0.0] 3.6
} -result 1

test judge-high-outside {Y just under 90% of VDDH after a rising edge} -body {
    contention::judge [readings 3.2399 0.0] 3.6
} -result {y0_1 y0_3 y1_1 y1_3}

test judge-low-inside {Y just under 10% of VDDH after the falling edge} -body {
    contention::converts [readings 3.6 0.3599] 3.6
} -result 1

test judge-low-outside {Y just above 10% of VDDH after the falling edge} -body {
    contention::judge [readings 3.6 0.3601] 3.6
} -result {y0_2 y1_2}

test judge-one-copy {one latch state failing is enough to fail} -body {
    set results [readings 3.6 0.0]
    dict set results y1_2 3.6
    contention::judge $results 3.6
} -result {y1_2}

# BISECTION
test bisect-just-past {threshold 1 mV past a grid point reports the next point up} -body {
    bisect_with 811 300 1320 10
} -result {exact 820 7}

test bisect-on-point {threshold on a grid point reports that point} -body {
    bisect_with 810 300 1320 10
} -result {exact 810 8}

test bisect-between {threshold between grid points} -body {
    bisect_with 805 300 1320 10
} -result {exact 810 8}

test bisect-top-fails {nothing converts in range} -body {
    bisect_with 1321 300 1320 10
} -result {above 1320 1}

test bisect-bottom-converts {everything converts in range} -body {
    bisect_with 0 300 1320 10
} -result {below 300 8}

test bisect-bound {no search passes its bound} -body {
    set worst 0
    for {set threshold 290} {$threshold <= 1330} {incr threshold 7} {
        set worst [expr {max($worst, [lindex [bisect_with $threshold 300 1320 10] 2])}]
    }
    expr {$worst > 0 && $worst <= [contention::bisect_bound 300 1320 10]}
} -result 1

test bisect-out-of-order {a reading at the wrong voltage is refused} -body {
    contention::bisect_record [contention::bisect_start 300 1320 10] 800 1
} -returnCodes error -result {bisection expected a run at '1320' mV, got 800 mV}

test bisect-bad-grid {bracket off the grid} -body {
    contention::bisect_start 300 1325 10
} -returnCodes error -match glob -result {bisection bracket *}

# WORST OVER CORNERS
test worst-higher-last {higher lowest VDD second} -body {
    contention::worst {{tt/-40 exact 820} {ss/-40 exact 880}}
} -result {ss/-40 exact 880}

test worst-higher-first {higher lowest VDD first} -body {
    contention::worst {{ss/-40 exact 880} {tt/-40 exact 820}}
} -result {ss/-40 exact 880}

test worst-above-last {a corner that never converts outranks any value} -body {
    contention::worst {{sf/-40 exact 1310} {ss/-40 above 1320}}
} -result {ss/-40 above 1320}

test worst-above-first {the same in the other order} -body {
    contention::worst {{ss/-40 above 1320} {sf/-40 exact 1310}}
} -result {ss/-40 above 1320}

test worst-empty {no corners} -body {
    contention::worst {}
} -returnCodes error -result {no results to pick a worst from}

test worst-unknown {an outcome the sweep never writes} -body {
    contention::worst {{ss/-40 exact 880} {tt/-40 zero 0}}
} -returnCodes error -result {unknown outcome 'zero'}

# STANDBY LIMIT
test limit-at {current exactly at the limit} -body {
    contention::within_limit 1e-9 1e-9
} -result 1

test limit-past {current just past the limit} -body {
    contention::within_limit 1.001e-9 1e-9
} -result 0

test limit-garbled {a current that is not a number} -body {
    contention::within_limit 1nA 1e-9
} -returnCodes error -match glob -result {standby current *}

# DECKS AND CANDIDATES
test fill-leftover {an unfilled placeholder stops the deck} -body {
    runs::fill "VDD vdd 0 @VDD@\nVDDH vddh 0 @VDDH@\n" {@VDD@ 1.2}
} -returnCodes error -result {template placeholder @VDDH@ left unfilled}

test deck-vdd {the conversion deck carries the swept VDD on supply and input} -body {
    set deck [contention::conversion_deck [contention::candidate probe] tt 25 0.81 3.6]
    list [regexp -line {^VDD vdd 0 0.810$} $deck] [regexp -line {^VA a 0 pwl\(0 0 5.0n 0 5.02n 0.810 } $deck]
} -result {1 1}

test candidate-wide-finger {a pull-down finger of 2.3 um, just over 2.2 um} -body {
    contention::candidate wide wn 4.6 ngn 2
} -returnCodes error -match glob -result {candidate wide: pull-down finger *}

test candidate-widest-finger {a pull-down finger of exactly 2.2 um is accepted} -body {
    dict get [contention::candidate widest wn 4.4 ngn 2] ngn
} -result 2

test candidate-too-wide {pull-down over 6 um} -body {
    contention::candidate huge wn 7.0 ngn 7
} -returnCodes error -match glob -result {candidate huge: pull-down width *}

test candidate-short-keeper {a keeper under 0.6 um} -body {
    contention::candidate short keeper 1 lk 0.5
} -returnCodes error -match glob -result {candidate short: keeper *}

# FOOTERS AND CLAMP
test enable-wide {an 8 um pull-down is accepted on footers} -body {
    dict get [contention::candidate wide enable 1 wn 8.0 ngn 4] wn
} -result 8.0

test enable-too-wide {a pull-down just over 8 um on footers} -body {
    contention::candidate huge enable 1 wn 8.4 ngn 4
} -returnCodes error -result {candidate huge: pull-down width 8.4 um is over 8 um}

test enable-short-footer {a footer just under L 0.6 um, whose gate sees VDDH} -body {
    contention::candidate short enable 1 lf 0.59
} -returnCodes error -result {candidate short: footer of 6.0 um in 3 at L 0.59 um has a finger under 0.3 um or L under 0.6 um}

test enable-narrow-footer {a footer finger just under 0.3 um} -body {
    contention::candidate narrow enable 1 wf 0.58 ngf 2
} -returnCodes error -match glob -result {candidate narrow: footer of 0.58 um in 2 *}

test enable-short-clamp {a clamp just under L 0.5 um} -body {
    contention::candidate short enable 1 lc 0.49
} -returnCodes error -result {candidate short: clamp 1.0/0.49 um is under 0.3/0.5 um}

test enable-instance {a candidate with footers passes their sizes and the clamp's to the study cell} -body {
    set line [contention::instance [contention::candidate footed enable 1 wn 8.0 ngn 4 wf 4.0 ngf 2] 0]
    string range $line [string first " enable=" $line] end
} -result { enable=1 w_foot=4.0u ng_foot=2 l_foot=0.6u w_clamp=1.0u l_clamp=0.5u}

test enable-off-instance {a candidate without footers leaves the study cell's enable at its default of 0} -body {
    string match *enable* [contention::instance [contention::candidate drawn] 0]
} -result 0

test enable-resolved {the study cell with footers puts each pull-down on its footer and adds the clamp, with EN at VDDH} -body {
    set text [contention::study_subcircuit [contention::candidate footed enable 1 wn 8.0 ngn 4 wf 4.0 ngf 2]]
    lsearch -all -inline -regexp [split $text \n] {^XM(N1|N2|F1|F2|C) }
} -result {{XMN1 N1 A_BUF F1 VSS sg13_hv_nmos w=8.0u l=0.45u ng=4} {XMN2 N2 A_B F2 VSS sg13_hv_nmos w=8.0u l=0.45u ng=4} {XMF1 F1 VDDH VSS VSS sg13_hv_nmos w=4.0u l=0.6u ng=2} {XMF2 F2 VDDH VSS VSS sg13_hv_nmos w=4.0u l=0.6u ng=2} {XMC N1 VDDH VDDH VDDH sg13_hv_pmos w=1.0u l=0.5u ng=1}}

test enable-candidates {every candidate of the footer list is accepted, with lsup_x1 as drawn first} -body {
    lmap candidate [source [file join $top studies contention enable_candidates.tcl]] {
        format "%s %s" [dict get $candidate name] [dict get $candidate enable]
    }
} -result {{drawn 0} {n6_f2 1} {n6_f4 1} {n6_f6 1} {n8_f2 1} {n8_f4 1} {n8_f6 1}}

# RUN POOL WITH THE STAND-IN
test pool-search-just-past {a whole search through the pool} -body {
    searched 0.811
} -result {exact 820 7}

test pool-crash {a run that exits non-zero stops with the deck named} -body {
    set task [runs::Single new {deck crash.cir text "crash\n" names {flip}}]
    set folders [runs::prepare_workers [file join $scratch runs] 1]
    runs::run_pool [list $task] $folders 1
} -returnCodes error -match glob -result {deck */worker1/crash.cir: ngspice exited with status 1}

test pool-killed {a run killed by a signal stops with the deck named} -body {
    set task [runs::Single new {deck killed.cir text "killed\n" names {flip}}]
    set folders [runs::prepare_workers [file join $scratch runs] 1]
    runs::run_pool [list $task] $folders 1
} -returnCodes error -match glob -result {deck */worker1/killed.cir: ngspice failed: *}

test pool-silent {a run with no output stops with the deck named} -body {
    set task [runs::Single new {deck silent.cir text "silent\n" names {flip}}]
    set folders [runs::prepare_workers [file join $scratch runs] 1]
    runs::run_pool [list $task] $folders 1
} -returnCodes error -match glob -result {deck */worker1/silent.cir: missing result flip}

test pool-garbled {a garbled reading stops with the deck named} -body {
    set task [runs::Single new {deck garbled.cir text "garbled\n" names {flip}}]
    set folders [runs::prepare_workers [file join $scratch runs] 1]
    runs::run_pool [list $task] $folders 1
} -returnCodes error -match glob -result {deck */worker1/garbled.cir: unparsed result line *}

test pool-bound {the run count bound holds} -body {
    set tasks [list [runs::Single new {deck flip1.cir text "flip\n" names {flip}}] \
        [runs::Single new {deck flip2.cir text "flip\n" names {flip}}]]
    set folders [runs::prepare_workers [file join $scratch runs] 2]
    runs::run_pool $tasks $folders 1
} -returnCodes error -result {run count would pass its bound of 1}

test pool-workers {more than three workers is refused} -body {
    runs::prepare_workers [file join $scratch runs] 4
} -returnCodes error -result {worker count 4 is outside 1 to 3}

test pool-single-thread {every worker folder sets one ngspice thread} -body {
    set folders [runs::prepare_workers [file join $scratch runs] 3]
    set found {}
    foreach folder $folders {
        lappend found [regexp -line {^set num_threads=1$} [runs::read_file [file join $folder .spiceinit]]]
    }
    set found
} -result {1 1 1}

test pool-worst-both-orders {two searches through the pool, worst picked in either order} -body {
    set first [searched 0.861]
    set second [searched 0.805]
    set entries [list [list a {*}[lrange $first 0 1]] [list b {*}[lrange $second 0 1]]]
    list [contention::worst $entries] [contention::worst [lreverse $entries]]
} -result {{a exact 870} {a exact 870}}

# COMMAND LINE
proc driver_status {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::top studies contention hold.tcl] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string trim $output]
}

test option-unknown {an unknown option stops a driver before any run} -body {
    driver_status -bogus 1
} -match glob -result {2 {unknown option -bogus, known: *}}

test option-unpaired {an option without its value stops a driver} -body {
    driver_status -only
} -match glob -result {2 {options come in pairs: -only*}}

# RUN FOLDERS
test drivers-apart {two drivers started at once run in folders of their own} -body {
    set command [list [info nameofexecutable] [file join $::top studies contention hold.tcl] \
        -only drawn -points {ss -40} -jobs 1 -build [file join $scratch build]]
    set first [open |[list {*}$command 2>@1] r]
    set second [open |[list {*}$command 2>@1] r]
    set outputs {}
    foreach channel [list $first $second] {
        lappend outputs [read $channel]
        close $channel
    }
    set folders {}
    set rows 0
    foreach output $outputs {
        regexp -line {^run folder (.*)$} $output -> folder
        lappend folders $folder
        incr rows [regexp -line {^drawn\s+ss/-40\s+0\.868$} $output]
    }
    lassign $folders one two
    list [expr {$one ne $two}] $rows \
        [string match [file join $scratch build contention hold-*] $one] \
        [string match [file join $scratch build contention hold-*] $two] \
        [file exists [file join $one worker1 drawn_hold_ss_m40.log]] \
        [file exists [file join $two worker1 drawn_hold_ss_m40.log]]
} -result {1 2 1 1 1 1}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
