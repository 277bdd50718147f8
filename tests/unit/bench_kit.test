package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
set cases [file join $top tests cases benches kit]
set script [file join $top benches kit_comparison.tcl]
source [file join $top benches lib.tcl]
source [file join $top char runs.tcl]
source [file join $here helpers.tcl]

# SCRATCH PROJECT
# The script reads the kit's netlist and our LEF from the project's root, so
# it runs here in a scratch root with a stand-in kit LEF and ngspice.
set scratch [file join $top build bench_kit-[pid]]
file delete -force $scratch
set root [file join $scratch root]
set kit [file join $scratch pdk ihp-sg13g2]
set kit_gds_folder [file join $kit libs.ref sg13g2_io gds]
file mkdir [file join $root build extracted] [file join $root lef] $kit_gds_folder \
    [file join $kit libs.tech ngspice models] [file join $kit libs.ref sg13g2_io spice] [file join $scratch bin]
runs::write_file [file join $kit libs.tech ngspice .spiceinit] "* scratch\n"
runs::write_file [file join $kit libs.ref sg13g2_io spice sg13g2_io.spi] "* scratch\n"
file copy [file join $top tests cases contention sg13g2_LevelUp_extracted.spice] \
    [file join $root build extracted sg13g2_LevelUp.spice]
file copy [file join $cases good.lef] [file join $root lef lsup_x1.lef]
exec python3 [file join $cases make_kit_gds.py] [file join $kit_gds_folder sg13g2_io.gds] sg13g2_LevelUp
exec python3 [file join $cases make_kit_gds.py] [file join $scratch other.gds] sg13g2_LevelDown
runs::write_file [file join $scratch header.spice] "* scratch header\n"

set fake [file join $scratch bin ngspice]
runs::write_file $fake {#!/bin/sh
if [ -n "$FAKE_OUTPUT" ]; then cat "$FAKE_OUTPUT"; fi
exit ${FAKE_STATUS:-0}
}
file attributes $fake -permissions 0755

proc canned {name} {
    runs::read_file [file join $::cases $name]
}

proc output_file {name text} {
    set path [file join $::scratch $name]
    runs::write_file $path $text
    return $path
}

# Runs the script on canned ngspice output and returns its exit status and
# what it printed.
proc run_script {output args} {
    set settings [dict create \
        PATH [file join $::scratch bin]:$::env(PATH) \
        PDK_ROOT [file join $::scratch pdk] \
        SIGNOFF_HEADER [file join $::scratch header.spice] \
        SIGNOFF_NETLIST [file join $::top tests cases contention lsup_x1_extracted.spice] \
        SIGNOFF_DIR [file join $::scratch run] \
        FAKE_OUTPUT $output FAKE_STATUS 0]
    set settings [dict merge $settings $args]
    set here [pwd]
    cd $::root
    set result [run_child env {*}[lmap {name value} $settings {string cat $name = $value}] \
        [info nameofexecutable] $::script lsup_x1]
    cd $here
    return $result
}

# LEF SIZE
test lef-good {the macro asked for, not the site or an earlier macro} -body {
    runs::lef_size [file join $cases good.lef] lsup_x1
} -result {12.0 7.56}

test lef-area {area is width times height} -body {
    format %.4f [runs::lef_area [file join $cases good.lef] lsup_x1]
} -result 90.7200

test lef-committed {our committed LEF reads as the specification's 12.48 by 7.56 um} -body {
    runs::lef_size [file join $top lef lsup_x1.lef] lsup_x1
} -result {12.48 7.56}

test lef-missing-macro {a LEF without the macro} -body {
    runs::lef_size [file join $cases missing_macro.lef] lsup_x1
} -returnCodes error -match glob -result {no MACRO lsup_x1 in */missing_macro.lef}

test lef-garbled-size {a SIZE line without its height} -body {
    runs::lef_size [file join $cases garbled_size.lef] lsup_x1
} -returnCodes error -match glob -result {garbled SIZE line of MACRO lsup_x1 in */garbled_size.lef: SIZE 12.000 BY ;}

test lef-negative-size {a SIZE that is not a positive number} -body {
    set path [output_file negative.lef [string map {"SIZE 12.000 BY" "SIZE -12.000 BY"} [canned good.lef]]]
    runs::lef_size $path lsup_x1
} -returnCodes error -match glob -result {garbled SIZE line of MACRO lsup_x1 in *: SIZE -12.000 BY 7.560 ;}

test lef-no-size {a macro without SIZE} -body {
    set path [output_file no_size.lef [string map {"  SIZE 12.000 BY 7.560 ;\n" ""} [canned good.lef]]]
    runs::lef_size $path lsup_x1
} -returnCodes error -match glob -result {MACRO lsup_x1 in * has 0 SIZE lines, not one}

test lef-twice {a macro given twice} -body {
    set text [canned good.lef]
    set path [output_file twice.lef [string map {"END LIBRARY" ""} $text][string range $text [string first "MACRO lsup_x1\n" $text] end]]
    runs::lef_size $path lsup_x1
} -returnCodes error -match glob -result {MACRO lsup_x1 is in * 2 times}

test lef-no-file {a LEF that is not there} -body {
    runs::lef_size [file join $cases absent.lef] lsup_x1
} -returnCodes error -match glob -result {no LEF at */absent.lef}

# FIGURES
proc readings {args} {
    dict merge [dict create rise 3e-10 fall 1e-9 energy 1e-12 power_high 0 power_low 0] $args
}

test figures-units {delays in ns and energy in pJ} -body {
    dict map {name value} [bench::comparison_figures [readings] ""] {format %.4f $value}
} -result {rise_ns 0.3000 fall_ns 1.0000 energy_pj 1.0000}

test figures-leak-high {leakage with A high is taken off for the 10 ns that A is high} -body {
    format %.4f [dict get [bench::comparison_figures [readings power_high 2e-5] ""] energy_pj]
} -result 0.8000

test figures-leak-low {leakage with A low is taken off for the 10 ns that A is low} -body {
    format %.4f [dict get [bench::comparison_figures [readings power_low 2e-5] ""] energy_pj]
} -result 0.8000

test figures-leak-both {leakage in both states is taken off for the whole 20 ns} -body {
    format %.4f [dict get [bench::comparison_figures [readings power_high 2e-5 power_low 1e-5] ""] energy_pj]
} -result 0.7000

test figures-prefix {the kit's readings give the kit's figures} -body {
    set results [dict create kit_rise 6e-10 kit_fall 7e-10 kit_energy 2e-12 kit_power_high 0 kit_power_low 0]
    dict map {name value} [bench::comparison_figures $results kit_] {format %.4f $value}
} -result {kit_rise_ns 0.6000 kit_fall_ns 0.7000 kit_energy_pj 2.0000}

test figures-negative-delay {Y crossing before A is refused} -body {
    bench::comparison_figures [readings fall -1e-12] ""
} -returnCodes error -result {fall delay is -1e-12 s, so Y crossed before A}

test figures-all-leakage {energy no larger than the leakage is refused} -body {
    bench::comparison_figures [readings power_high 1e-4] ""
} -returnCodes error -match glob -result {energy less leakage is * J, not positive}

test figures-infinite {an infinite reading is refused} -body {
    bench::comparison_figures [readings energy Inf] ""
} -returnCodes error -result {energy is not a finite number: Inf}

# LATCH PEAK
proc latch_readings {args} {
    dict merge [dict create rail_vddh 3.6 latch_least_1 -0.2 latch_most_1 3.65 latch_least_2 -0.1 latch_most_2 3.62] $args
}

test latch-low-first {the first node dips lower, and its dip gives the peak} -body {
    format %.4f [bench::latch_peak [latch_readings] ""]
} -result 3.8000

test latch-low-second {the second node dips lower, and its dip gives the peak} -body {
    format %.4f [bench::latch_peak [latch_readings latch_least_1 -0.1 latch_least_2 -0.2] ""]
} -result 3.8000

test latch-overshoot {a node above VDDH by more than the other dips gives the peak} -body {
    format %.4f [bench::latch_peak [latch_readings latch_most_2 3.85] ""]
} -result 3.8500

test latch-overshoot-first {the same with the first node above VDDH} -body {
    format %.4f [bench::latch_peak [latch_readings latch_most_1 3.85] ""]
} -result 3.8500

test latch-settled {nodes that stay between the rails peak at VDDH} -body {
    format %.4f [bench::latch_peak [latch_readings latch_least_1 0 latch_least_2 0.001 latch_most_1 3.6 latch_most_2 3.599] ""]
} -result 3.6000

test latch-prefix {the kit's readings give the kit's peak} -body {
    set results [dict create rail_vddh 3.6 kit_latch_least_1 -0.5 kit_latch_most_1 3.7 kit_latch_least_2 -0.2 kit_latch_most_2 3.6]
    format %.4f [bench::latch_peak $results kit_]
} -result 4.1000

test latch-garbled {a latch reading that is not a number} -body {
    bench::latch_peak [latch_readings latch_most_2 3.6.2] ""
} -returnCodes error -result {latch_most_2 is not a finite number: 3.6.2}

test latch-no-rail {a rail of zero} -body {
    bench::latch_peak [latch_readings rail_vddh 0] ""
} -returnCodes error -result {rail_vddh is not a positive number: 0}

test latch-missing {a latch reading missing} -body {
    bench::latch_peak [dict remove [latch_readings] latch_least_2] ""
} -returnCodes error -match glob -result {*latch_least_2*}

# DECK
test deck-sides {each cell on supplies and a load of its own, both on one A, seeded with A low} -body {
    set sides [list \
        [dict create prefix "" cell lsup_x1 roles {a y vdd vddh vss} seeds {n1 n2}] \
        [dict create prefix kit_ cell sg13g2_LevelUp roles {vdd vddh vss a y} seeds {lvld_n lvld}]]
    set deck [bench::comparison_deck title {header.spice cells.spice} $sides]
    lsearch -all -inline -regexp [split $deck \n] {^(VA|VVDDH?_[0-9]|X[0-9]|C[0-9]|\.ic) }
} -result [list \
    "VA a 0 pwl(0 0 2n 0 2.02n {vdd} 12n {vdd} 12.02n 0)" \
    "VVDD_1 vdd_1 0 {vdd}" "VVDDH_1 vddh_1 0 {vddh}" "X1 a y_1 vdd_1 vddh_1 0 lsup_x1" "C1 y_1 0 45f" \
    "VVDD_2 vdd_2 0 {vdd}" "VVDDH_2 vddh_2 0 {vddh}" "X2 vdd_2 vddh_2 0 a y_2 sg13g2_LevelUp" "C2 y_2 0 45f" \
    ".ic v(x1.n1)={vddh} v(x1.n2)=0 v(y_1)=0 v(x2.lvld_n)={vddh} v(x2.lvld)=0 v(y_2)=0"]

test deck-latch {a seeded side's latch nodes are read over the energy's window, an unseeded side's are not} -body {
    set sides [list \
        [dict create prefix "" cell lsup_x1 roles {a y vdd vddh vss} seeds {n1 n2}] \
        [dict create prefix kit_ cell switch_load roles {a y vdd vddh vss}]]
    set deck [bench::comparison_deck title {header.spice cells.spice} $sides]
    list [lsearch -all -inline -glob [split $deck \n] "meas tran *latch*"] \
        [lsearch -all -inline -glob [split $deck \n] "echo *latch*"]
} -result [list [list \
    "meas tran latch_least_1 min v(x1.n1) from=1.0n to=21.0n" "meas tran latch_most_1 max v(x1.n1) from=1.0n to=21.0n" \
    "meas tran latch_least_2 min v(x1.n2) from=1.0n to=21.0n" "meas tran latch_most_2 max v(x1.n2) from=1.0n to=21.0n"] [list \
    {echo "RESULT latch_least_1 $&latch_least_1"} {echo "RESULT latch_most_1 $&latch_most_1"} \
    {echo "RESULT latch_least_2 $&latch_least_2"} {echo "RESULT latch_most_2 $&latch_most_2"}]]

test deck-rails-down {a level-down cell's A swings to VDDH and its delays run from half VDDH to half VDD} -body {
    set sides [list \
        [dict create prefix "" cell lsdn_x1 roles {a y vdd vddh vss} seeds {}] \
        [dict create prefix kit_ cell leveldown_inverters roles {vdd vss a y} seeds {}]]
    set deck [bench::comparison_deck title {header.spice cells.spice} $sides {a vddh y vdd}]
    lsearch -all -inline -regexp [split $deck \n] {^(VA|X[0-9]|\.ic|meas tran (kit_)?(rise|fall)) }
} -result [list \
    "VA a 0 pwl(0 0 2n 0 2.02n {vddh} 12n {vddh} 12.02n 0)" \
    "X1 a y_1 vdd_1 vddh_1 0 lsdn_x1" \
    "X2 vdd_2 0 a y_2 leveldown_inverters" \
    {meas tran rise trig v(a) val=$&half_vddh rise=1 targ v(y_1) val=$&half_vdd rise=1} \
    {meas tran fall trig v(a) val=$&half_vddh fall=1 targ v(y_1) val=$&half_vdd fall=1} \
    {meas tran kit_rise trig v(a) val=$&half_vddh rise=1 targ v(y_2) val=$&half_vdd rise=1} \
    {meas tran kit_fall trig v(a) val=$&half_vddh fall=1 targ v(y_2) val=$&half_vdd fall=1}]

test deck-rails-unknown {a rail that is neither supply} -body {
    bench::comparison_deck title {} {} {a vdd y vio}
} -returnCodes error -result {rails must give vdd or vddh for a and y, not: a vdd y vio}

# KIT PART
# The inverter pair of sg13g2_LevelDown, from a stand-in of the kit's netlist
set pair_devices {Xn_hvinv Xp_hvinv Xn_lvinv Xp_lvinv}
set pair_nets {vdd vss padres padres_n core}
proc pair {path} {
    bench::kit_part $path sg13g2_LevelDown $::pair_devices leveldown_inverters {vdd vss padres core} $::pair_nets
}

proc leveldown_copy {name map} {
    output_file $name [string map $map [canned leveldown.spi]]
}

test part-good {the four devices, a continuation line joined, and not the protection} -body {
    lrange [split [pair [file join $cases leveldown.spi]] \n] 1 end
} -result [list ".subckt leveldown_inverters vdd vss padres core" \
    "Xn_hvinv vss padres padres_n vss sg13_hv_nmos l=0.45um w=2um" \
    "Xp_hvinv vdd padres padres_n vdd sg13_hv_pmos l=0.45um w=4um" \
    "Xn_lvinv core padres_n vss vss sg13_lv_nmos l=0.13um w=2um" \
    "Xp_lvinv core padres_n vdd vdd sg13_lv_pmos l=0.13um w=4um" \
    ".ends leveldown_inverters" ""]

test part-missing-device {a device of the pair missing} -body {
    pair [leveldown_copy no_lvinv.spi {"Xn_lvinv core padres_n vss vss sg13_lv_nmos l=0.13um w=2um\n" ""}]
} -returnCodes error -match glob -result {kit netlist */no_lvinv.spi: .subckt sg13g2_LevelDown has 0 devices Xn_lvinv, not one}

test part-device-twice {a device of the pair given twice} -body {
    pair [leveldown_copy twice.spi {"Xp_lvinv core" "Xn_lvinv core"}]
} -returnCodes error -match glob -result {kit netlist */twice.spi: .subckt sg13g2_LevelDown has 2 devices Xn_lvinv, not one}

test part-other-net {a device of the pair reaching the protection's side} -body {
    pair [leveldown_copy pad.spi {"Xn_hvinv vss padres padres_n" "Xn_hvinv vss pad padres_n"}]
} -returnCodes error -match glob -result {kit netlist */pad.spi: Xn_hvinv of sg13g2_LevelDown reaches net pad, outside vdd, vss, padres, padres_n, core}

test part-not-mos {a device of the pair that is no MOS device} -body {
    pair [leveldown_copy resistor.spi {"padres_n vss sg13_hv_nmos" "padres_n vss rhigh"}]
} -returnCodes error -match glob -result {kit netlist */resistor.spi: Xn_hvinv of sg13g2_LevelDown is a 'rhigh', not a MOS device}

test part-no-cell {a netlist without the kit cell} -body {
    pair [leveldown_copy other.spi {sg13g2_LevelDown sg13g2_LevelDown2}]
} -returnCodes error -match glob -result {kit netlist */other.spi defines .subckt sg13g2_LevelDown 0 times, not once}

test part-no-ends {a kit cell without .ends} -body {
    pair [leveldown_copy no_ends.spi {".ends sg13g2_LevelDown" ""}]
} -returnCodes error -match glob -result {kit netlist */no_ends.spi: .subckt sg13g2_LevelDown has no .ends}

test part-no-file {a kit netlist that is not there} -body {
    pair [file join $scratch absent.spi]
} -returnCodes error -match glob -result {no kit netlist at */absent.spi}

test part-kit {the kit's own netlist gives the four devices of the pair on the nets expected} -body {
    set paths [runs::kit_paths]
    set lines [lrange [split [pair [dict get $paths io]] \n] 2 end-2]
    lmap line $lines {lrange $line 0 5}
} -result {{Xn_hvinv vss padres padres_n vss sg13_hv_nmos} {Xp_hvinv vdd padres padres_n vdd sg13_hv_pmos} {Xn_lvinv core padres_n vss vss sg13_lv_nmos} {Xp_lvinv core padres_n vdd vdd sg13_lv_pmos}}

# ENERGY OF A PURE LOAD
# The comparison's deck and arithmetic, run by ngspice on ideal switches, must
# give C VDDH^2 per cycle from a 45 fF load, and C VDD^2 more for a node
# switched from VDD.
proc pure_load {kit_load} {
    set sides [list \
        [dict create prefix "" cell switch_load roles {a y vdd vddh vss}] \
        [dict create prefix kit_ cell $kit_load roles {a y vdd vddh vss}]]
    set deck [bench::comparison_deck "pure loads" \
        [list [file join $::cases pure_load_header.spice] [file join $::cases switch_loads.spice]] $sides]
    set task [runs::Single new [dict create deck pure_load.cir text $deck names [bench::comparison_names {"" kit_}]]]
    runs::run_pool [list $task] [runs::prepare_workers [file join $::scratch pure_load] 1] 1
    set results [$task results]
    return [list $results [dict merge [bench::comparison_figures $results ""] [bench::comparison_figures $results kit_]]]
}

proc share {value expected} {
    format %.2f [expr {$value / $expected}]
}

# Latch nodes driven through known extremes, as the comment in
# switch_loads.spice gives them
test pure-load-latch {a node 0.25 V below VSS gives VDDH plus 0.25 V, not the other node's 0.15 V overshoot} -body {
    set sides [list \
        [dict create prefix "" cell latched_load roles {a y vdd vddh vss} seeds {n1 n2}] \
        [dict create prefix kit_ cell switch_load roles {a y vdd vddh vss}]]
    set deck [bench::comparison_deck "latched load" \
        [list [file join $::cases pure_load_header.spice] [file join $::cases switch_loads.spice]] $sides]
    set names [concat [bench::comparison_names {"" kit_}] [bench::latch_names {""}]]
    set task [runs::Single new [dict create deck latched_load.cir text $deck names $names]]
    runs::run_pool [list $task] [runs::prepare_workers [file join $::scratch latched_load] 1] 1
    format %.3f [bench::latch_peak [$task results] ""]
} -result 3.550

test pure-load-energy {switched 45 fF takes C VDDH^2 per cycle from VDDH} -body {
    lassign [pure_load switch_load] results figures
    share [dict get $figures energy_pj] [expr {45e-15 * 3.3 ** 2 * 1e12}]
} -result 1.00

test pure-load-leak {a leak in one state is taken off, not counted as switching} -body {
    lassign [pure_load leaky_load] results figures
    set expected [expr {45e-15 * 3.3 ** 2 * 1e12}]
    list [share [expr {[dict get $results kit_energy] * 1e12}] $expected] \
        [share [dict get $figures kit_energy_pj] $expected]
} -result {1.22 1.00}

test pure-load-core {energy from VDD is counted too} -body {
    lassign [pure_load core_load] results figures
    share [dict get $figures kit_energy_pj] [expr {(45e-15 * 3.3 ** 2 + 100e-15 * 1.2 ** 2) * 1e12}]
} -result 1.00

test pure-load-down {a level-down load with A on VDDH takes C VDD^2 per cycle from VDD, with both delays positive} -body {
    set sides [list \
        [dict create prefix "" cell down_load roles {a y vdd vddh vss}] \
        [dict create prefix kit_ cell down_load roles {a y vdd vddh vss}]]
    set deck [bench::comparison_deck "pure level-down loads" \
        [list [file join $::cases pure_load_header.spice] [file join $::cases switch_loads.spice]] $sides {a vddh y vdd}]
    set task [runs::Single new [dict create deck pure_down.cir text $deck names [bench::comparison_names {"" kit_}]]]
    runs::run_pool [list $task] [runs::prepare_workers [file join $::scratch pure_down] 1] 1
    set figures [bench::comparison_figures [$task results] ""]
    list [share [dict get $figures energy_pj] [expr {45e-15 * 1.2 ** 2 * 1e12}]] \
        [expr {[dict get $figures rise_ns] > 0}] [expr {[dict get $figures fall_ns] > 0}]
} -result {1.00 1 1}

# SCRIPT
test script-good {a real run's output gives every figure} -body {
    run_script [file join $cases good.log]
} -result [list 0 [join {
    "area_um2 = 90.72"
    "kit_area_um2 = 80"
    "rise_ns = 0.507944"
    "kit_rise_ns = 0.673767"
    "fall_ns = 1.04112"
    "kit_fall_ns = 0.705018"
    "energy_pj = 1.34149"
    "kit_energy_pj = 1.37754"
    "latch_peak_v = 3.86831"
    "kit_latch_peak_v = 4.12227"
} \n]]

test script-empty {empty ngspice output} -body {
    run_script [output_file empty.log ""]
} -match glob -result {1 {bench: deck */comparison.cir: missing result rise}}

test script-missing {one reading missing} -body {
    run_script [output_file missing.log [string map {"RESULT kit_fall 7.05018E-10\n" ""} [canned good.log]]]
} -match glob -result {1 {bench: deck */comparison.cir: missing result kit_fall}}

test script-missing-latch {a latch node's reading missing} -body {
    run_script [output_file missing_latch.log [string map {"RESULT kit_latch_least_2 -0.522272\n" ""} [canned good.log]]]
} -match glob -result {1 {bench: deck */comparison.cir: missing result kit_latch_least_2}}

test script-garbled {a reading that is not a number} -body {
    run_script [output_file garbled.log [string map {"RESULT energy 1.34149E-12" "RESULT energy 1.341.49E-12"} [canned good.log]]]
} -match glob -result {1 {bench: deck */comparison.cir: unparsed result line * "RESULT energy 1.341.49E-12"}}

test script-failed-measure {a failed measure, as ngspice prints it} -body {
    set text [string map {"RESULT fall 1.04112E-09" "Error: measure  fall  trig(TRIG) : out of interval\n meas tran fall trig v(a) val=0.6 fall=1 targ v(y_1) val=1.8 fall=1 failed!\nRESULT fall "} [canned good.log]]
    run_script [output_file failed.log $text]
} -match glob -result {1 {bench: deck */comparison.cir: ngspice reported "Error: measure  fall  trig(TRIG) : out of interval" (line *)}}

test script-exit-status {ngspice exiting non-zero, even with every reading printed} -body {
    run_script [file join $cases good.log] FAKE_STATUS 1
} -match glob -result {1 {bench: deck */comparison.cir: ngspice exited with status 1}}

test script-no-netlist {the cell's netlist missing} -body {
    run_script [file join $cases good.log] SIGNOFF_NETLIST [file join $cases absent.spice]
} -match glob -result {1 {bench: no netlist at */absent.spice}}

test script-no-kit-netlist {the kit's extracted netlist not built} -body {
    file rename [file join $root build extracted sg13g2_LevelUp.spice] [file join $scratch sg13g2_LevelUp.spice]
    run_script [file join $cases good.log]
} -cleanup {
    file rename [file join $scratch sg13g2_LevelUp.spice] [file join $root build extracted sg13g2_LevelUp.spice]
} -match glob -result {1 {bench: no netlist at */build/extracted/sg13g2_LevelUp.spice}}

test script-ports {a netlist whose ports are in another order} -body {
    set path [output_file ports.spice [string map {".subckt lsup_x1 A Y VDD VDDH VSS" ".subckt lsup_x1 Y A VDD VDDH VSS"} [runs::read_file [file join $top tests cases contention lsup_x1_extracted.spice]]]]
    run_script [file join $cases good.log] SIGNOFF_NETLIST $path
} -match glob -result {1 {bench: netlist */ports.spice: .subckt lsup_x1 has ports "Y A VDD VDDH VSS", expected "A Y VDD VDDH VSS"}}

test script-seed-node {a netlist without a latch node that the deck seeds} -body {
    set path [output_file renamed.spice [regsub -all {\mn2\M} [runs::read_file [file join $top tests cases contention lsup_x1_extracted.spice]] n9]]
    run_script [file join $cases good.log] SIGNOFF_NETLIST $path
} -match glob -result {1 {bench: netlist */renamed.spice: .subckt lsup_x1 has no node n2}}

test script-kit-gds-missing-cell {the kit's GDS without the kit cell} -body {
    set gds [file join $kit_gds_folder sg13g2_io.gds]
    file rename $gds [file join $scratch kit.gds]
    file copy [file join $scratch other.gds] $gds
    run_script [file join $cases good.log]
} -cleanup {
    file delete $gds
    file rename [file join $scratch kit.gds] $gds
} -match glob -result {1 {bench: extent of sg13g2_LevelUp in */sg13g2_io.gds: */sg13g2_io.gds has no cell sg13g2_LevelUp}}

test script-kit-gds-missing {the kit's GDS missing} -body {
    set gds [file join $kit_gds_folder sg13g2_io.gds]
    file rename $gds [file join $scratch kit.gds]
    run_script [file join $cases good.log]
} -cleanup {
    file rename [file join $scratch kit.gds] $gds
} -match glob -result {1 {bench: no GDS at */sg13g2_io.gds}}

# SCRIPT FOR LSDN_X1
# The stand-in kit netlist and a kit GDS holding sg13g2_LevelDown are put in
# place for the run and the LevelUp ones back afterwards.
proc run_lsdn {output spi args} {
    set gds [file join $::kit_gds_folder sg13g2_io.gds]
    set io [file join $::kit libs.ref sg13g2_io spice sg13g2_io.spi]
    file rename $gds [file join $::scratch kit.gds]
    file copy [file join $::scratch other.gds] $gds
    set saved [runs::read_file $io]
    if {$spi ne ""} {
        runs::write_file $io [runs::read_file $spi]
    }
    runs::write_file [file join $::root lef lsdn_x1.lef] [string map {lsup_x1 lsdn_x1} [canned good.lef]]
    set settings [dict merge [list SIGNOFF_NETLIST [file join $::top tests cases benches devices lsdn_good.spice]] $args]
    set here [pwd]
    cd $::root
    set result [run_child env {*}[lmap {name value} [dict merge [list \
        PATH [file join $::scratch bin]:$::env(PATH) \
        PDK_ROOT [file join $::scratch pdk] \
        SIGNOFF_HEADER [file join $::scratch header.spice] \
        SIGNOFF_DIR [file join $::scratch run_lsdn] \
        FAKE_OUTPUT $output FAKE_STATUS 0] $settings] {string cat $name = $value}] \
        [info nameofexecutable] $::script lsdn_x1]
    cd $here
    file delete $gds [file join $::root lef lsdn_x1.lef]
    file rename [file join $::scratch kit.gds] $gds
    runs::write_file $io $saved
    return $result
}

test script-lsdn-good {a real run's output gives lsdn_x1's figures, with no latch peaks} -body {
    run_lsdn [file join $cases good_lsdn.log] [file join $cases leveldown.spi]
} -result [list 0 [join {
    "area_um2 = 90.72"
    "kit_area_um2 = 80"
    "rise_ns = 0.238974"
    "kit_rise_ns = 0.0740995"
    "fall_ns = 0.421393"
    "kit_fall_ns = 0.440968"
    "energy_pj = 0.211151"
    "kit_energy_pj = 0.120025"
} \n]]

test script-lsdn-part {the run simulates the pair taken from the kit's netlist} -body {
    run_lsdn [file join $cases good_lsdn.log] [file join $cases leveldown.spi]
    set folder [file join $scratch run_lsdn kit_comparison]
    list [lindex [split [runs::read_file [file join $folder leveldown_inverters.spice]] \n] 1] \
        [llength [lsearch -all -regexp [split [runs::read_file [file join $folder worker1 comparison.cir]] \n] {^\.include .*leveldown_inverters\.spice$}]]
} -result {{.subckt leveldown_inverters vdd vss padres core} 1}

test script-lsdn-no-kit-cell {a kit netlist without sg13g2_LevelDown} -body {
    run_lsdn [file join $cases good_lsdn.log] ""
} -match glob -result {1 {bench: kit netlist */sg13g2_io.spi defines .subckt sg13g2_LevelDown 0 times, not once}}

test script-lsdn-latch {a run log of lsdn_x1 with latch readings, which its deck does not ask for} -body {
    run_lsdn [file join $cases good.log] [file join $cases leveldown.spi]
} -match glob -result {1 {bench: deck */comparison.cir: unexpected result rail_vddh}}

test script-lsdn-missing {one reading missing} -body {
    run_lsdn [output_file missing_lsdn.log [string map {"RESULT kit_rise 7.40995E-11\n" ""} [canned good_lsdn.log]]] [file join $cases leveldown.spi]
} -match glob -result {1 {bench: deck */comparison.cir: missing result kit_rise}}

test script-lsdn-garbled {a reading that is not a number} -body {
    run_lsdn [output_file garbled_lsdn.log [string map {"RESULT fall 4.21393E-10" "RESULT fall 4.21393E-10s"} [canned good_lsdn.log]]] [file join $cases leveldown.spi]
} -match glob -result {1 {bench: deck */comparison.cir: unparsed result line * "RESULT fall 4.21393E-10s"}}

# LSUP_EN_X1 WITH EN TIED HIGH
# The canned log is lsup_x1's, whose readings have the same names.
proc run_enable {output {lef good_enable.lef} args} {
    file copy -force [file join $::cases $lef] [file join $::root lef lsup_en_x1.lef]
    set settings [dict create \
        PATH [file join $::scratch bin]:$::env(PATH) \
        PDK_ROOT [file join $::scratch pdk] \
        SIGNOFF_HEADER [file join $::scratch header.spice] \
        SIGNOFF_NETLIST [file join $::top tests cases contention lsup_en_x1_extracted.spice] \
        SIGNOFF_DIR [file join $::scratch enable] \
        FAKE_OUTPUT $output FAKE_STATUS 0]
    set settings [dict merge $settings $args]
    set here [pwd]
    cd $::root
    set result [run_child env {*}[lmap {name value} $settings {string cat $name = $value}] \
        [info nameofexecutable] $::script lsup_en_x1]
    cd $here
    return $result
}

test enable-deck {lsup_en_x1 takes its own VDDH on EN and is seeded like lsup_x1} -body {
    lassign [run_enable [file join $cases good.log]] status output
    set deck [runs::read_file [file join $scratch enable kit_comparison worker1 comparison.cir]]
    list $status [lsearch -all -inline -regexp [split $deck \n] {^(X1|\.ic) }] [lindex [split $output \n] 0]
} -result {0 {{X1 a vddh_1 y_1 vdd_1 vddh_1 0 lsup_en_x1} {.ic v(x1.n1)={vddh} v(x1.n2)=0 v(y_1)=0 v(x2.lvld_n)={vddh} v(x2.lvld)=0 v(y_2)=0}} {area_um2 = 108.864}}

test enable-ports {a netlist in lsup_x1's port order} -body {
    set path [output_file enable_ports.spice [string map {".subckt lsup_en_x1 A EN Y" ".subckt lsup_en_x1 A Y EN"} \
        [runs::read_file [file join $top tests cases contention lsup_en_x1_extracted.spice]]]]
    run_enable [file join $cases good.log] good_enable.lef SIGNOFF_NETLIST $path
} -match glob -result {1 {bench: netlist */enable_ports.spice: .subckt lsup_en_x1 has ports "A Y EN VDD VDDH VSS", expected "A EN Y VDD VDDH VSS"}}

test enable-no-lef {a LEF without lsup_en_x1's macro} -body {
    run_enable [file join $cases good.log] good.lef
} -match glob -result {1 {bench: no MACRO lsup_en_x1 in lef/lsup_en_x1.lef}}

test script-unknown-cell {a cell the script does not know} -body {
    set status [catch {exec [info nameofexecutable] $script lsup_x9 2>@1} printed]
    list $status [string match "bench: usage: *lsup_x1*" $printed]
} -result {1 1}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
