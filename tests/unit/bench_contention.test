package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
set cases [file join $top tests cases benches contention]
set script [file join $top benches contention.tcl]
source [file join $top benches lib.tcl]
source [file join $here helpers.tcl]

set scratch [file join $top build tests bench_contention-[pid]]
file delete -force $scratch
file mkdir $scratch

proc canned {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the post script on a run log, or on none when text is {}. Returns the
# exit status and what the script printed.
proc post {{text {}}} {
    set folder [file join $::scratch run]
    file delete -force $folder
    file mkdir $folder
    if {$text ne {}} {
        set channel [open [file join $folder run.log] w]
        puts -nonewline $channel [lindex $text 0]
        close $channel
    }
    run_child env SIGNOFF_DIR=$folder [info nameofexecutable] $::script
}

proc log {name {map {}}} {
    list [string map $map [canned $name]]
}

proc figure {result} {
    if {![regexp {^0 \{lowest_vdd_v = ([0-9.]+)\}$} $result -> value]} {
        error "no figure in '$result'"
    }
    return $value
}

# REAL RUNS
test real-run {ngspice's own record at ss, -40 C and 3.6 V} -body {
    post [log ss_m40.log]
} -result {0 {lowest_vdd_v = 0.87}}

test real-top-fails {a real search whose range tops out at 0.80 V, where the cell fails} -body {
    post [log top_fails.log]
} -result {1 {bench: the cell does not convert at the top of the range, 0.80 V}}

test real-bottom-converts {a real search whose range starts at 0.88 V, where the cell converts} -body {
    post [log bottom_converts.log]
} -result {1 {bench: the cell converts at the bottom of the range, 0.88 V, so the range is too narrow}}

# THE ROW'S LIMIT
test limit-at {a search that ends on 0.90 V reports it, which meets the row} -body {
    set value [figure [post [log at_limit.log]]]
    list $value [expr {$value <= 0.90}]
} -result {0.9 1}

test limit-past {a search that ends on 0.91 V reports it, which misses the row} -body {
    set value [figure [post [log past_limit.log]]]
    list $value [expr {$value <= 0.90}]
} -result {0.91 0}

# EDGES OF THE RANGE
test range-top-inside {converting only at the top, 1.32 V, with 1.31 V failing} -body {
    post [log range_top.log]
} -result {0 {lowest_vdd_v = 1.32}}

test range-top-fails {the top of the range fails} -body {
    post [log range_top.log {"converted_1 1" "converted_1 0"}]
} -result {1 {bench: the cell does not convert at the top of the range, 1.32 V}}

test range-top-missing {the top of the range is never tried} -body {
    post [log range_top.log {"tried_mv_1 1320" "tried_mv_1 1100"}]
} -result {1 {bench: the top of the range, 1.32 V, was not tried}}

test range-bottom-inside {one step above the bottom converts and the bottom fails} -body {
    post [log range_bottom.log]
} -result {0 {lowest_vdd_v = 0.31}}

test range-bottom-converts {the bottom of the range converts} -body {
    post [log range_bottom.log {"converted_8 0" "converted_8 1"}]
} -result {1 {bench: the cell converts at the bottom of the range, 0.30 V, so the range is too narrow}}

# LEAST CONVERTING AND GREATEST FAILING
test least-last {the least converting and greatest failing VDD are tried last} -body {
    post [log ss_m40.log]
} -result {0 {lowest_vdd_v = 0.87}}

test least-first {the same points with the least converting and greatest failing VDD tried first} -body {
    post [log other_order.log]
} -result {0 {lowest_vdd_v = 0.87}}

# ORDER
test order-indices {two tries swapped in the run log} -body {
    set text [canned ss_m40.log]
    set third "RESULT tried_mv_3 1060\nRESULT converted_3 1"
    set fourth "RESULT tried_mv_4 930\nRESULT converted_4 1"
    set text [string map [list $third @3@ $fourth @4@] $text]
    post [list [string map [list @3@ $fourth @4@ $third] $text]]
} -result {1 {bench: result tried_mv_4 is out of order, where tried_mv_3 was due}}

test order-gap {a try missing from the middle of the record} -body {
    post [log ss_m40.log {"RESULT tried_mv_5 870\n" ""}]
} -result {1 {bench: result tried_mv_6 is out of order, where tried_mv_5 was due}}

test order-fails-above {a VDD that fails above one that converts} -body {
    post [log ss_m40.log {"converted_4 1" "converted_4 0"}]
} -result {1 {bench: the cell fails at 0.93 V above 0.87 V, where it converts}}

test order-open-bracket {the search stops 30 mV short} -body {
    set text [canned ss_m40.log]
    regsub {RESULT tried_mv_7 .*RESULT converted_8 0\n} $text "" text
    post [list [string map {"RESULT tries 8" "RESULT tries 6"} $text]]
} -result {1 {bench: the search stopped with 0.84 V failing and 0.87 V converting, more than 10 mV apart}}

test order-no-failure {every try converts without the bottom being tried} -body {
    post [log range_bottom.log {"RESULT tried_mv_8 300\nRESULT converted_8 0\n" "" "RESULT tries 8" "RESULT tries 7"}]
} -result {1 {bench: no tried VDD fails, so 0.31 V is not bracketed}}

# GARBLED, MISSING AND EMPTY LOGS
test log-missing {no run log} -body {
    post
} -match glob -result {1 {bench: no run log at *run.log}}

test log-empty {an empty run log} -body {
    post [list ""]
} -match glob -result {1 {bench: deck *run.log: missing result low_mv}}

test log-truncated {ngspice stopped in the middle of the search} -body {
    set text [canned ss_m40.log]
    post [list [string range $text 0 [string first "RESULT converted_6" $text]-1]]
} -match glob -result {1 {bench: deck *run.log: missing result tries}}

test log-word {an outcome that is a word} -body {
    post [log ss_m40.log {"converted_3 1" "converted_3 yes"}]
} -match glob -result {1 {bench: deck *run.log: unparsed result line * "RESULT converted_3 yes"}}

test log-half {an outcome that is neither 0 nor 1} -body {
    post [log ss_m40.log {"converted_3 1" "converted_3 0.5"}]
} -result {1 {bench: outcome at 1060 mV is 0.5, not 0 or 1}}

test log-extra-word {a result line with a unit after its value} -body {
    post [log ss_m40.log {"tried_mv_2 810" "tried_mv_2 810 mV"}]
} -match glob -result {1 {bench: deck *run.log: unparsed result line * "RESULT tried_mv_2 810 mV"}}

test log-repeated {a result given twice} -body {
    post [log ss_m40.log {"RESULT tries 8" "RESULT tries 8\nRESULT converted_2 0"}]
} -match glob -result {1 {bench: deck *run.log: result converted_2 given twice}}

test log-unexpected {a result that the record does not hold} -body {
    post [log ss_m40.log {"RESULT tries 8" "RESULT tries 8\nRESULT tried_volts_1 1.32"}]
} -match glob -result {1 {bench: deck *run.log: unexpected result tried_volts_1}}

test log-error-line {an ngspice error line among a complete record} -body {
    post [log ss_m40.log {"RESULT tries 8" "Error: no such vector y1_3\nRESULT tries 8"}]
} -match glob -result {1 {bench: deck *run.log: ngspice reported "Error: no such vector y1_3"*}}

test log-count {the count of tries disagrees with the record} -body {
    post [log ss_m40.log {"RESULT tries 8" "RESULT tries 9"}]
} -result {1 {bench: record holds 8 tried VDD and 8 outcomes, not 9 each}}

test log-off-grid {a tried VDD off the 10 mV grid} -body {
    post [log ss_m40.log {"tried_mv_6 840" "tried_mv_6 845"}]
} -result {1 {bench: tried VDD of 845 mV is off the 10 mV grid from 300 to 1320 mV}}

test log-fraction {a tried VDD that is not whole millivolts} -body {
    post [log ss_m40.log {"tried_mv_6 840" "tried_mv_6 840.5"}]
} -result {1 {bench: a tried VDD is 840.5, not a whole number of millivolts}}

test log-twice {one VDD tried twice} -body {
    post [log ss_m40.log {"tried_mv_7 850" "tried_mv_7 840"}]
} -result {1 {bench: VDD of 840 mV is tried twice}}

test log-range {a range that does not hold its grid} -body {
    post [log ss_m40.log {"RESULT high_mv 1320" "RESULT high_mv 1325"}]
} -result {1 {bench: range 300 to 1325 mV does not hold a 10 mV grid}}

# THE DECKS' RANGE
# The decks search from 640 to 960 mV. A record of that search is written here
# from VDD and outcome pairs in the order tried.
proc search_log {pairs} {
    set lines {"RESULT low_mv 640" "RESULT high_mv 960" "RESULT step_mv 10"}
    set index 0
    foreach pair $pairs {
        incr index
        lappend lines "RESULT tried_mv_$index [lindex $pair 0]" "RESULT converted_$index [lindex $pair 1]"
    }
    lappend lines "RESULT tries $index"
    list "[join $lines \n]\n"
}

test bracket-real-run {ngspice's own record of the deck at ss, -40 C and 3.6 V} -body {
    post [log ss_m40_bracket.log]
} -result {0 {lowest_vdd_v = 0.87}}

test bracket-same-end {the searches from 300 to 1320 mV and from 640 to 960 mV end on the same VDD} -body {
    list [figure [post [log ss_m40.log]]] [figure [post [log ss_m40_bracket.log]]]
} -result {0.87 0.87}

test bracket-top-fails {the top of the deck's range fails} -body {
    post [log ss_m40_bracket.log {"converted_1 1" "converted_1 0"}]
} -result {1 {bench: the cell does not convert at the top of the range, 0.96 V}}

test bracket-bottom-converts {the bottom of the deck's range converts} -body {
    post [search_log {{960 1} {800 1} {720 1} {680 1} {660 1} {650 1} {640 1}}]
} -result {1 {bench: the cell converts at the bottom of the range, 0.64 V, so the range is too narrow}}

test bracket-least-last {the least converting and greatest failing VDD tried last} -body {
    post [search_log {{960 1} {800 0} {880 1} {840 0} {860 0} {870 1}}]
} -result {0 {lowest_vdd_v = 0.87}}

test bracket-least-first {the same points with the least converting and greatest failing VDD tried first} -body {
    post [search_log {{870 1} {860 0} {960 1} {800 0} {880 1} {840 0}}]
} -result {0 {lowest_vdd_v = 0.87}}

test bracket-truncated {ngspice stopped in the middle of the deck's search} -body {
    set text [canned ss_m40_bracket.log]
    post [list [string range $text 0 [string first "RESULT tried_mv_5" $text]-1]]
} -match glob -result {1 {bench: deck *run.log: missing result tries}}

test bracket-garbled {an outcome with a letter in it} -body {
    post [log ss_m40_bracket.log {"converted_3 1" "converted_3 1l"}]
} -match glob -result {1 {bench: deck *run.log: unparsed result line * "RESULT converted_3 1l"}}

# SEARCH ON STAND-IN CELLS
# Each deck runs in ngspice with a stand-in cell that converts from a VDD of
# threshold up, and the post script reads its record.
set stand_in [file join $cases stand_in.spice]

proc stand_in_search {cell threshold} {
    require_ngspice
    set folder [file join $::scratch stand_in_${cell}_$threshold]
    file delete -force $folder
    file mkdir $folder
    set lines [split [runs::read_file [file join $::top benches ${cell}_contention.cir]] \n]
    set text [join [list "* $cell stand-in converting from $threshold V" \
        ".param vdd=1.08" ".param vddh=3.6" ".param threshold=$threshold" \
        ".include $::stand_in" {*}[lrange $lines 1 end]] \n]
    runs::write_file [file join $folder run.cir] $text
    set status [catch {exec sh -c "cd [list $folder] && exec ngspice -b run.cir > run.log 2>&1"} message]
    if {$status} {
        error "ngspice on $folder/run.cir: $message"
    }
    run_child env SIGNOFF_DIR=$folder [info nameofexecutable] $::script
}

# Every threshold between grid points in the range, and the VDD it must give
proc every_threshold {cell} {
    set wrong {}
    for {set millivolts 645} {$millivolts <= 955} {incr millivolts 10} {
        set threshold [format %.3f [expr {$millivolts / 1000.0}]]
        set expected [list 0 [format "lowest_vdd_v = %g" [expr {($millivolts + 5) / 1000.0}]]]
        set found [stand_in_search $cell $threshold]
        if {$found ne $expected} {
            lappend wrong $threshold $found
        }
    }
    return $wrong
}

test stand-in-every-lsup_x1 {lsup_x1's deck ends on the grid point above every threshold in its range} -body {
    every_threshold lsup_x1
} -result {}

test stand-in-every-lsup_en_x1 {lsup_en_x1's deck ends on the grid point above every threshold in its range} -body {
    every_threshold lsup_en_x1
} -result {}

test stand-in-at-limit {a cell converting from 0.895 V gives 0.90 V, which meets the row} -body {
    set value [figure [stand_in_search lsup_x1 0.895]]
    list $value [expr {$value <= 0.90}]
} -result {0.9 1}

test stand-in-past-limit {a cell converting from 0.905 V gives 0.91 V, which misses the row} -body {
    set value [figure [stand_in_search lsup_x1 0.905]]
    list $value [expr {$value <= 0.90}]
} -result {0.91 0}

test stand-in-above-range {a cell that fails at 0.96 V stops the post script} -body {
    list [stand_in_search lsup_x1 0.965] [stand_in_search lsup_en_x1 0.965]
} -result {{1 {bench: the cell does not convert at the top of the range, 0.96 V}} {1 {bench: the cell does not convert at the top of the range, 0.96 V}}}

test stand-in-below-range {a cell that converts at 0.64 V stops the post script} -body {
    list [stand_in_search lsup_x1 0.635] [stand_in_search lsup_en_x1 0.635]
} -result {{1 {bench: the cell converts at the bottom of the range, 0.64 V, so the range is too narrow}} {1 {bench: the cell converts at the bottom of the range, 0.64 V, so the range is too narrow}}}

test stand-in-tries {the longest search, ending one step above the bottom, takes 7 transients} -body {
    stand_in_search lsup_x1 0.645
    regexp -inline -line {^RESULT tries \d+$} [runs::read_file [file join $scratch stand_in_lsup_x1_0.645 run.log]]
} -result {{RESULT tries 7}}

# SERIES
test series-in-order {indices in order, other names skipped} -body {
    bench::series [dict create low_mv 300 tried_mv_1 1320 converted_1 1 tried_mv_2 810 tried_mv_top 5] tried_mv
} -result {1320 810}

test series-swapped {an index before its predecessor} -body {
    bench::series [dict create tried_mv_2 810 tried_mv_1 1320] tried_mv
} -returnCodes error -result {result tried_mv_2 is out of order, where tried_mv_1 was due}

test series-leading-zero {an index written with a leading zero} -body {
    bench::series [dict create tried_mv_1 1320 tried_mv_02 810] tried_mv
} -returnCodes error -result {result tried_mv_02 is out of order, where tried_mv_2 was due}

test series-none {no result of the series} -body {
    bench::series [dict create low_mv 300] tried_mv
} -result {}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
