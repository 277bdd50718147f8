package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
set cases [file join $top tests cases benches swing]
set script [file join $top benches swing.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bench-swing-test-[pid]]
file delete -force $scratch
set runs 0
source [file join $top char runs.tcl]
source [file join $here helpers.tcl]

set base ss_125_3v0.log

# REAL RUN
test real-run {a run at ss, 125 C and 3.0 V gives the least V_OH and greatest V_OL} -body {
    post $base
} -result {0 {voh_share = 0.999947
vol_share = 1.55655e-05}}

# LIMITS
# The row's limits are signoff's, so a share just past each is printed as it is
test high-just-past {V_OH at 0.98999 of a 3.0 V rail} -body {
    post $base {y45_high 2.96997}
} -result {0 {voh_share = 0.98999
vol_share = 1.55655e-05}}

test low-just-past {V_OL at 0.01001 of a 3.0 V rail} -body {
    post $base {y10_low 0.03003}
} -result {0 {voh_share = 0.999947
vol_share = 0.01001}}

test low-negative {a V_OL below ground counts by its size} -body {
    post $base {y90_low -0.06}
} -result {0 {voh_share = 0.999947
vol_share = 0.02}}

# WORST OF THE LOADS
test least-either-order {the least V_OH is found whichever load has it} -body {
    list [post $base {y10_high 2.9 y90_high 2.95}] [post $base {y10_high 2.95 y90_high 2.9}]
} -result {{0 {voh_share = 0.966667
vol_share = 1.55655e-05}} {0 {voh_share = 0.966667
vol_share = 1.55655e-05}}}

test greatest-either-order {the greatest V_OL is found whichever load has it} -body {
    list [post $base {y10_low 0.02 y45_low 0.01}] [post $base {y10_low 0.01 y45_low 0.02}]
} -result {{0 {voh_share = 0.999947
vol_share = 0.00666667}} {0 {voh_share = 0.999947
vol_share = 0.00666667}}}

test no-rail {VDDH at 0 V} -body {
    post $base {rail 0}
} -result {1 {bench: the output's rail reads 0 V}}

# BROKEN RUN LOGS
test missing-log {no run log} -body {
    post ""
} -match glob -result {1 {bench: no run log at */run.log}}

test empty-log {an empty run log} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    close [open [file join $folder run.log] w]
    catch {exec env SIGNOFF_DIR=$folder [info nameofexecutable] $script 2>@1} output
    regsub {\nchild process exited abnormally$} $output {} output
    set output
} -match glob -result {bench: deck */run.log: missing result rail}

test garbled-log {a reading with a unit glued on} -body {
    post $base {y45_high 3.0V}
} -match glob -result {1 {bench: deck */run.log: unparsed result line * "RESULT y45_high 3.0V"}}

test failed-meas {a measure that failed leaves an empty reading} -body {
    set text [string map {"RESULT y90_low 4.66964E-05" "RESULT y90_low "} [read [set channel [open [file join $cases $base]]]]]
    close $channel
    set folder [file join $scratch failed]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $text
    close $channel
    catch {exec env SIGNOFF_DIR=$folder [info nameofexecutable] $script 2>@1} output
    regsub {\nchild process exited abnormally$} $output {} output
    set output
} -match glob -result {bench: deck */run.log: unparsed result line * "RESULT y90_low *"}

# DECK WITH 20 PS STEPS
set deck ss_125_3v0_20ps.log

test deck-real-run {lsup_x1's deck with its largest step at 20 ps, at ss, 125 C and 3.0 V} -body {
    post $deck
} -result {0 {voh_share = 0.999907
vol_share = 2.05454e-05}}

test deck-high-just-past {V_OH of the 90 fF load at 0.98999 of the rail} -body {
    post $deck {y90_high 2.96997}
} -result {0 {voh_share = 0.98999
vol_share = 2.05454e-05}}

test deck-low-just-past {V_OL of the 10 fF load at 0.01001 of the rail} -body {
    post $deck {y10_low 0.03003}
} -result {0 {voh_share = 0.999907
vol_share = 0.01001}}

test deck-least-either-order {the least V_OH of the deck's run whichever load has it} -body {
    list [post $deck {y10_high 2.9 y90_high 2.95}] [post $deck {y10_high 2.95 y90_high 2.9}]
} -result {{0 {voh_share = 0.966667
vol_share = 2.05454e-05}} {0 {voh_share = 0.966667
vol_share = 2.05454e-05}}}

test deck-greatest-either-order {the greatest V_OL of the deck's run whichever load has it} -body {
    list [post $deck {y10_low 0.02 y90_low 0.01}] [post $deck {y10_low 0.01 y90_low 0.02}]
} -result {{0 {voh_share = 0.999907
vol_share = 0.00666667}} {0 {voh_share = 0.999907
vol_share = 0.00666667}}}

test deck-garbled {a reading of the deck's run with a unit glued on} -body {
    post $deck {y90_low 6.16363E-05V}
} -match glob -result {1 {bench: deck */run.log: unparsed result line * "RESULT y90_low 6.16363E-05V"}}

test deck-truncated {the deck's run log cut off before the lows} -body {
    set text [runs::read_file [file join $cases $deck]]
    set folder [file join $scratch truncated]
    file mkdir $folder
    runs::write_file [file join $folder run.log] [string range $text 0 [string first "RESULT y10_low" $text]-1]
    run_child env SIGNOFF_DIR=$folder [info nameofexecutable] $script
} -match glob -result {1 {bench: deck */run.log: missing result y10_low}}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
