package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
set cases [file join $top tests cases contention]
set driver [file join $top studies contention extracted.tcl]
source [file join $top studies contention lib.tcl]

# SCRATCH KIT AND NGSPICE
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] extracted-test-[pid]]
file delete -force $scratch
set kit [file join $scratch pdk ihp-sg13g2]
file mkdir [file join $kit libs.tech ngspice models] [file join $kit libs.ref sg13g2_io spice] [file join $scratch bin]
runs::write_file [file join $kit libs.tech ngspice .spiceinit] "* scratch\n"
runs::write_file [file join $kit libs.ref sg13g2_io spice sg13g2_io.spi] "* scratch\n"
set env(PDK_ROOT) [file join $scratch pdk]

# Stands in for ngspice. A swing deck reads FAKE_HIGH and FAKE_LOW as shares of
# VDDH, and a conversion deck converts when its VDD is at least FAKE_THRESHOLD.
set fake [file join $scratch bin ngspice]
runs::write_file $fake {#!/bin/sh
deck=$2
vdd=$(awk '$1 == "VDD" {print $4}' "$deck")
vddh=$(awk '$1 == "VDDH" {print $4}' "$deck")
if grep -q "^meas tran y0_high" "$deck"; then
    high=$(awk -v v="$vddh" -v s="$FAKE_HIGH" 'BEGIN {print v * s}')
    low=$(awk -v v="$vddh" -v s="$FAKE_LOW" 'BEGIN {print v * s}')
    [ "$FAKE_MODE" = error ] && echo "Error: measure  y1_rise  trig : out of interval"
    [ "$FAKE_MODE" = garbled ] && high="${high}V"
    for copy in 0 1; do
        echo "RESULT y${copy}_high $high"
        echo "RESULT y${copy}_low $low"
        echo "RESULT y${copy}_rise 5.8e-10"
        echo "RESULT y${copy}_fall 1.28e-09"
        [ "$FAKE_MODE" = missing ] && [ $copy = 1 ] && continue
        echo "RESULT y${copy}_rise_time 8.8e-10"
    done
    exit 0
fi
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

proc case {name} {
    file join $::cases $name
}

set netlist [case lsup_x1_extracted.spice]
set kit_netlist [case sg13g2_LevelUp_extracted.spice]
set cells [contention::extracted_candidates $netlist $kit_netlist]

# Runs the driver on the case netlists and returns its exit status and output.
proc driver {high low mode args} {
    set ::env(FAKE_HIGH) $high
    set ::env(FAKE_LOW) $low
    set ::env(FAKE_MODE) $mode
    set ::env(FAKE_THRESHOLD) 0.861
    set status 0
    set command [list [info nameofexecutable] $::driver -netlist $::netlist -kit $::kit_netlist \
        -build [file join $::scratch build] {*}$args]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [string trim $output]
}

proc includes {deck} {
    lmap {line path} [regexp -all -inline -line {^\.include (.*)$} $deck] {set path}
}

# NETLIST CHECKS
test netlist-good {both case netlists pass, ports over a continuation line too} -body {
    list [contention::check_netlist $netlist lsup_x1] [contention::check_netlist $kit_netlist sg13g2_LevelUp]
} -result {{} {}}

test netlist-missing {a netlist file that does not exist} -body {
    contention::check_netlist [case absent.spice] lsup_x1
} -returnCodes error -match glob -result {no netlist at */absent.spice}

test netlist-other-name {no .subckt lsup_x1 line} -body {
    contention::check_netlist [case lsup_x1_other_name.spice] lsup_x1
} -returnCodes error -match glob -result {netlist */lsup_x1_other_name.spice holds no .subckt lsup_x1}

test netlist-port-order {lsup_x1 with Y and VDD swapped} -body {
    contention::check_netlist [case lsup_x1_ports_swapped.spice] lsup_x1
} -returnCodes error -match glob -result {*.subckt lsup_x1 has ports "A VDD Y VDDH VSS", expected "A Y VDD VDDH VSS"}

test netlist-kit-port-order {sg13g2_LevelUp with i and o swapped} -body {
    contention::check_netlist [case sg13g2_LevelUp_ports_swapped.spice] sg13g2_LevelUp
} -returnCodes error -match glob -result {*.subckt sg13g2_LevelUp has ports "vdd iovdd vss o i", *}

test netlist-latch-node {a latch node under another name cannot be seeded} -body {
    contention::check_netlist [case lsup_x1_node_renamed.spice] lsup_x1
} -returnCodes error -match glob -result {*.subckt lsup_x1 has no node n2}

test driver-netlist-missing {the driver stops before any run} -body {
    set ::netlist [case absent.spice]
    list {*}[driver 1 0 ""] [file exists [file join $scratch runs]]
} -cleanup {
    set ::netlist [case lsup_x1_extracted.spice]
} -match glob -result {2 {extracted run stopped: no netlist at */absent.spice} 0}

# DECKS
test swing-deck-includes {a swing deck includes the two extracted netlists and nothing else} -body {
    includes [contention::swing_deck $cells ss 125 1.08 3.0 90]
} -result [list $kit_netlist $netlist]

test swing-deck-cells {both cells on A, each seeded in the state of A low} -body {
    set deck [contention::swing_deck $cells ss 125 1.08 3.0 90]
    regexp -all -inline -line {^(?:X[01] .*|C[01] .*|\.ic .*)$} $deck
} -result {{X0 a y0 vdd vddh 0 lsup_x1} {X1 vdd vddh 0 a y1 sg13g2_LevelUp} {C0 y0 0 90f} {C1 y1 0 90f} {.ic v(x0.n1)=3.0 v(x0.n2)=0 v(y0)=0 v(x1.lvld_n)=3.0 v(x1.lvld)=0 v(y1)=0}}

test conversion-deck-extracted {a conversion deck of the extracted lsup_x1} -body {
    set deck [contention::conversion_deck [lindex $cells 0] ss -40 0.9 3.6]
    list [includes $deck] [regexp -line {^X1 a y1 vdd vddh 0 lsup_x1$} $deck]
} -result [list [list $kit_netlist $netlist] 1]

test conversion-deck-study {a study candidate keeps the study's netlist and the kit's IO netlist} -body {
    lmap path [includes [contention::conversion_deck [contention::candidate probe] tt 25 0.9 3.6]] {
        file tail $path
    }
} -result {sg13g2_io.spi lsup_study.spice}

# SWING JUDGEMENT
test swing-high-missed {V_OH share just under 0.99} -body {
    contention::swing_met 0.9899 0.0
} -result 0

test swing-high-met {V_OH share at 0.99} -body {
    contention::swing_met 0.99 0.0
} -result 1

test swing-low-missed {V_OL share just over 0.01} -body {
    contention::swing_met 1.0 0.0101
} -result 0

test swing-low-met {V_OL share at 0.01} -body {
    contention::swing_met 1.0 0.01
} -result 1

test swing-garbled {a share that is not a number} -body {
    contention::swing_met 0.99V 0.0
} -returnCodes error -match glob -result {swing share *}

# LEAST AND GREATEST
test least-first {the lower V_OH first} -body {
    contention::least {{125/3.0/90 0.987} {-40/3.6/10 0.999}}
} -result {125/3.0/90 0.987}

test least-last {the lower V_OH last} -body {
    contention::least {{-40/3.6/10 0.999} {125/3.0/90 0.987}}
} -result {125/3.0/90 0.987}

test greatest-first {the higher V_OL first} -body {
    contention::greatest {{125/3.0/90 0.0011} {-40/3.6/10 0.0002}}
} -result {125/3.0/90 0.0011}

test greatest-last {the higher V_OL last} -body {
    contention::greatest {{-40/3.6/10 0.0002} {125/3.0/90 0.0011}}
} -result {125/3.0/90 0.0011}

test pick-empty {no readings} -body {
    contention::least {}
} -returnCodes error -result {no readings to pick from}

# DRIVER WITH THE STAND-IN
test driver-swing-met {every corner meets the swing limits} -body {
    lassign [driver 1 0 "" -parts swing] status output
    list $status [regexp -all -line {  met$} $output] [regexp -all -line {  missed$} $output] \
        [regexp -inline -line {^runs \d+ of at most \d+} $output]
} -result {0 10 0 {{runs 75 of at most 75}}}

test driver-swing-missed {V_OH just under 0.99 misses at every corner} -body {
    lassign [driver 0.9899 0 "" -parts swing] status output
    list $status [regexp -all -line {  met$} $output] [regexp -all -line {  missed$} $output]
} -result {0 0 10}

test driver-csv {the CSV holds both cells at every point} -body {
    set out [file join $scratch swing.csv]
    driver 1 0 "" -parts swing -out $out
    set lines [split [string trim [runs::read_file $out]] \n]
    list [llength $lines] [lindex $lines 1]
} -result {151 lsup_x1,tt,-40,1.2,3.0,10,3,0,1,0,0.580,1.280,0.880}

test driver-missing-reading {a reading left out stops the run, naming the deck} -body {
    set out [file join $scratch missing.csv]
    list {*}[driver 1 0 missing -parts swing -out $out] [file exists $out]
} -match glob -result {1 {run folder */build/contention/extracted-*
extracted run stopped: deck */worker?/swing_*.cir: missing result y1_rise_time*} 0}

test driver-garbled-reading {a garbled reading stops the run, naming the deck} -body {
    driver 1 0 garbled -parts swing
} -match glob -result {1 {run folder */build/contention/extracted-*
extracted run stopped: deck */worker?/swing_*.cir: unparsed result line * "RESULT y0_high 3V"*}}

test driver-error-line {an ngspice error line stops the run, naming the deck} -body {
    driver 1 0 error -parts swing
} -match glob -result {1 {run folder */build/contention/extracted-*
extracted run stopped: deck */worker?/swing_*.cir: ngspice reported "Error: measure*}}

test driver-bound {both parts stay inside a bound of 75 swing runs and 9 runs per search} -body {
    lassign [driver 1 0 "" -jobs 3] status output
    regexp -line {^runs (\d+) of at most (\d+)} $output -> runs bound
    list $status $bound [expr {$runs > 75 && $runs <= $bound}] \
        [regexp -all -line {^(lsup_x1|sg13g2_LevelUp)(\s+0\.87){10}\s+0\.87\s+tt/-40$} $output]
} -result {0 255 1 2}

test driver-jobs {more than three workers is refused} -body {
    driver 1 0 "" -jobs 4
} -match glob -result {2 {run folder */build/contention/extracted-*
extracted run stopped: worker count 4 is outside 1 to 3}}

test driver-parts {an unknown part is refused} -body {
    driver 1 0 "" -parts delay
} -result {2 {-parts must be swing, contention or both, not 'delay'}}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
