package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname $here]]
set cases [file join $top tests cases benches devices]
set script [file join $top benches device_voltages.tcl]
source $script
source [file join $here helpers.tcl]

# SCRATCH KIT AND NGSPICE
set scratch [file join $top build bench_devices-[pid]]
file delete -force $scratch
set kit [file join $scratch pdk ihp-sg13g2]
file mkdir [file join $kit libs.tech ngspice models] [file join $kit libs.ref sg13g2_io spice] \
    [file join $scratch bin] [file join $scratch empty]
runs::write_file [file join $kit libs.tech ngspice .spiceinit] "* scratch\n"
runs::write_file [file join $kit libs.ref sg13g2_io spice sg13g2_io.spi] "* scratch\n"
runs::write_file [file join $scratch header.spice] "* scratch header\n"

# Stands in for ngspice and replays a real run's log through FAKE_EDIT, a sed script
set fake [file join $scratch bin ngspice]
runs::write_file $fake {#!/bin/sh
case "$FAKE_MODE" in
    silent) exit 0 ;;
    crash) echo "ERROR: fatal error in ngspice, exit(1)"; exit 1 ;;
esac
sed -e "${FAKE_EDIT:-p;d}" "$FAKE_LOG"
}
file attributes $fake -permissions 0755

proc canned {name} {
    file join $::cases $name
}

# The cell as built, which the replayed log was run on
set built [file join $top build extracted lsup_x1.spice]
if {![file readable $built]} {
    error "no extracted netlist at $built, which `make extracted` builds"
}

# Runs the bench script with the stand-in, where an empty value in changes
# removes that variable. Each variable is put back on its own, because
# unsetting the whole env array cuts it loose from the process.
proc bench_run {changes {cell lsup_x1}} {
    set settings [dict merge [list \
        PATH [file join $::scratch bin]:$::env(PATH) \
        PDK_ROOT [file join $::scratch pdk] \
        FAKE_MODE replay FAKE_LOG [canned tt_run.log] FAKE_EDIT "" \
        SIGNOFF_DIR [file join $::scratch signoff] \
        SIGNOFF_HEADER [file join $::scratch header.spice] \
        SIGNOFF_NETLIST $::built] $changes]
    set saved [dict create]
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }

    lassign [run_child [info nameofexecutable] $::script {*}$cell] status output

    foreach name [dict keys $settings] {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    list $status [string trim $output]
}

# A circuit of lsup_x1 with only the devices given, each {name class drain gate source l}
proc circuit {args} {
    set devices {}
    foreach spec $args {
        lassign $spec name class drain gate source l
        lappend devices [dict create name $name class $class drain $drain gate $gate \
            source $source bulk vss spellings {} l $l]
    }
    dict create cell lsup_x1 ports {A Y VDD VDDH VSS} devices $devices \
        spellings {a A a_b a_b n1 n1 n2 n2 y Y vdd VDD vddh VDDH vss VSS}
}

# Readings with the nets at volts in the state A high, VDD up, and peaks of
# scale times the difference of each pair in both copies
proc held {circuit volts {scale 1.0}} {
    set peaks [dict create]
    foreach copy {0 1} {
        foreach pair [devices::pairs $circuit] {
            lassign $pair one two
            dict set peaks $copy $pair [expr {$scale * abs([dict get $volts $one] - [dict get $volts $two])}]
        }
    }
    dict create states [dict create a_high $volts] peaks $peaks
}

proc figure {circuit readings name} {
    foreach figure [devices::figures $circuit $readings] {
        lassign $figure found volts device where
        if {$found eq $name} {
            if {$volts eq ""} {
                return [list "" $where]
            }
            return [list [dict get $device name] [format %.6g $volts] $where]
        }
    }
    error "no figure $name"
}

# Every result of the circuit's deck at value, with one changed
proc uniform_results {circuit value {name ""} {changed ""}} {
    set job [devices::deck $circuit header.spice netlist.spice]
    set results [dict create]
    foreach result [dict get $job names] {
        dict set results $result $value
    }
    if {$name ne ""} {
        dict set results $name $changed
    }
    return $results
}

set extracted [devices::read_netlist $built lsup_x1]

# NETLIST READER
test read-good {the schematic's form with continuations, other cells, R and C} -body {
    set circuit [devices::read_netlist [canned good.spice] lsup_x1]
    list [llength [dict get $circuit devices]] \
        [lmap device [dict get $circuit devices] {dict get $device class}] \
        [lmap device [dict get $circuit devices] {format %.3g [dict get $device l]}] \
        [lmap device [dict get $circuit devices] {devices::short $device}]
} -result {10 {sg13_lv_pmos sg13_lv_nmos sg13_hv_pmos sg13_hv_nmos sg13_hv_nmos sg13_hv_pmos sg13_hv_nmos sg13_hv_nmos sg13_hv_pmos sg13_hv_nmos} {0.13 0.13 0.6 0.45 1 0.6 0.45 1 0.5 0.6} {0 0 0 1 0 0 1 0 0 0}}

test read-extracted {the extracted cell gives its 22 devices and six short pull-down fingers} -body {
    set short {}
    foreach device [dict get $extracted devices] {
        if {[devices::short $device]} {
            lappend short [dict get $device name]
        }
    }
    list [llength [dict get $extracted devices]] [devices::nets $extracted] $short
} -result {22 {a_buf a_b vdd vss n1 y n2 vddh a} {X4 X7 X8 X9 X17 X21}}

test read-unknown {a device of no known class stops the reader} -body {
    devices::read_netlist [canned unknown_device.spice] lsup_x1
} -returnCodes error -match glob -result {*unknown_device.spice line 19: XD1 is a 'dantenna', which is none of sg13_lv_nmos *}

test read-garbled {a MOS line with three nodes stops the reader} -body {
    devices::read_netlist [canned garbled_device.spice] lsup_x1
} -returnCodes error -match glob -result {*garbled_device.spice line 19: XMPO has 3 nodes, where a MOS device has drain, gate, source and bulk}

test read-empty {an empty netlist holds no cell} -body {
    devices::read_netlist [canned empty.spice] lsup_x1
} -returnCodes error -match glob -result {netlist *empty.spice holds no .subckt lsup_x1}

test read-missing {a netlist that is not there} -body {
    devices::read_netlist [canned no_such.spice] lsup_x1
} -returnCodes error -match glob -result {netlist *no_such.spice not found}

test read-length-garbled {a length that is not a number} -body {
    devices::device {XM1 y a vss vss sg13_hv_nmos w=1u l=0.6q} here
} -returnCodes error -result {here: XM1: length '0.6q' is not a number with a scale of m, u, n or p}

test read-length-missing {a MOS line without l} -body {
    devices::device {XM1 y a vss vss sg13_hv_nmos w=1u} here
} -returnCodes error -result {here: XM1 has no l}

test read-length-scales {metres with and without a scale} -body {
    lmap text {0.6u 600n 6e-7 0.0006m 600000p} {format %.6g [devices::length_um $text here]}
} -result {0.6 0.6 0.6 0.6 0.6}

test read-other-element {a diode element inside the cell} -body {
    set path [file join $scratch diode.spice]
    runs::write_file $path [string map {"C0 N1 VSS 1.2f" "D0 VSS N1 dantenna"} [runs::read_file [canned good.spice]]]
    devices::read_netlist $path lsup_x1
} -returnCodes error -match glob -result {*diode.spice line 22: cannot read 'D0 VSS N1 dantenna'}

test read-class-missing {a netlist without the cell's sg13_lv_pmos} -body {
    set path [file join $scratch no_lv_pmos.spice]
    runs::write_file $path [string map {"XMPI A_B A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1\n" ""} [runs::read_file [canned good.spice]]]
    devices::read_netlist $path lsup_x1
} -returnCodes error -match glob -result {netlist *no_lv_pmos.spice has no sg13_lv_pmos device, and lsup_x1 has some}

test read-ports {ports in another order} -body {
    set path [file join $scratch ports.spice]
    runs::write_file $path [string map {".subckt lsup_x1 A Y VDD VDDH VSS" ".subckt lsup_x1 Y A VDD VDDH VSS"} [runs::read_file [canned good.spice]]]
    devices::read_netlist $path lsup_x1
} -returnCodes error -match glob -result {netlist *ports.spice: .subckt lsup_x1 has ports "Y A VDD VDDH VSS", expected "A Y VDD VDDH VSS"}

test read-twice {a device name given twice} -body {
    set path [file join $scratch twice.spice]
    runs::write_file $path [string map {XMK2 XMK1} [runs::read_file [canned good.spice]]]
    devices::read_netlist $path lsup_x1
} -returnCodes error -match glob -result {*twice.spice line 18: device XMK1 is named twice}

test read-unknown-cell {a cell whose states are not written} -body {
    devices::read_netlist [canned good.spice] lsmid_x1
} -returnCodes error -result {no device-voltage states are written for cell lsmid_x1, only for lsup_x1 lsdn_x1 lsup_en_x1}

# INPUT PER CELL
# A of lsup_x1 is a VDD signal and falls with VDD; A of lsdn_x1 is a VDDH signal
# and stays up.
proc input_lines {cell netlist} {
    set circuit [devices::read_netlist $netlist $cell]
    set text [dict get [devices::deck $circuit header.spice netlist.spice] text]
    lsearch -all -inline -regexp [split $text \n] {^(BA[01]|X[01]|VDD) }
}

test input-lsup {lsup_x1's A follows VDD} -body {
    input_lines lsup_x1 [canned good.spice]
} -result [list "VDD vdd 0 pwl(0 {vdd} 100n {vdd} 200n 0 10m 0 10.0001m {vdd})" \
    "BA0 a0 0 v=v(vdd)*v(s0)" "BA1 a1 0 v=v(vdd)*v(s1)" \
    "X0 a0 y0 vdd vddh 0 lsup_x1" "X1 a1 y1 vdd vddh 0 lsup_x1"]

test input-lsdn {lsdn_x1's A follows VDDH while VDD falls and comes back} -body {
    input_lines lsdn_x1 [canned lsdn_good.spice]
} -result [list "VDD vdd 0 pwl(0 {vdd} 100n {vdd} 200n 0 10m 0 10.0001m {vdd})" \
    "BA0 a0 0 v=v(vddh)*v(s0)" "BA1 a1 0 v=v(vddh)*v(s1)" \
    "X0 a0 y0 vdd vddh 0 lsdn_x1" "X1 a1 y1 vdd vddh 0 lsdn_x1"]

test read-lsdn {lsdn_x1 in the schematic's form, with no short sg13_hv device} -body {
    set circuit [devices::read_netlist [canned lsdn_good.spice] lsdn_x1]
    list [llength [dict get $circuit devices]] [devices::nets $circuit] \
        [lmap device [dict get $circuit devices] {devices::short $device}]
} -result {8 {a_b a vddh vss n1 n2 vdd y} {0 0 0 0 0 0 0 0}}

test read-lsdn-ports {lsdn_x1 with its ports in another order} -body {
    set path [file join $scratch lsdn_ports.spice]
    runs::write_file $path [string map {".subckt lsdn_x1 A Y VDD VDDH VSS" ".subckt lsdn_x1 A Y VDDH VDD VSS"} [runs::read_file [canned lsdn_good.spice]]]
    devices::read_netlist $path lsdn_x1
} -returnCodes error -match glob -result {netlist *lsdn_ports.spice: .subckt lsdn_x1 has ports "A Y VDDH VDD VSS", expected "A Y VDD VDDH VSS"}

test read-lsdn-class-missing {lsdn_x1 without its sg13_hv_pmos} -body {
    set path [file join $scratch lsdn_no_hv_pmos.spice]
    runs::write_file $path [string map {"XMPI A_B A VDDH VDDH sg13_hv_pmos" "XMPI A_B A VDDH VDDH sg13_lv_pmos"} [runs::read_file [canned lsdn_good.spice]]]
    devices::read_netlist $path lsdn_x1
} -returnCodes error -match glob -result {netlist *lsdn_no_hv_pmos.spice has no sg13_hv_pmos device, and lsdn_x1 has some}

# SHORT LENGTHS
test short-nmos {an sg13_hv_nmos at 0.6 um is long enough and one 1 nm shorter is not} -body {
    lmap l {0.6 0.599} {devices::short [dict create class sg13_hv_nmos l $l]}
} -result {0 1}

test short-pmos {an sg13_hv_pmos at 0.5 um is long enough and one 1 nm shorter is not} -body {
    lmap l {0.5 0.499} {devices::short [dict create class sg13_hv_pmos l $l]}
} -result {0 1}

test short-lv {an sg13_lv device is never counted as short} -body {
    devices::short [dict create class sg13_lv_nmos l 0.13]
} -result 0

# LIMITS
test limit-lv-past {an sg13_lv gate 0.1 mV past 1.65 V} -body {
    set circuit [circuit {MNI sg13_lv_nmos a_b a vss 0.13} {MPI sg13_lv_pmos a_b a vdd 0.13} \
        {MN1 sg13_hv_nmos n1 a vss 0.45}]
    figure $circuit [held $circuit {a 1.6501 a_b 0.0 vdd 1.6501 vss 0.0 n1 0.0}] lv_max_v
} -result {MNI 1.6501 {VGS between A and VSS, A high with VDD up}}

test limit-hv-past {an sg13_hv device 0.1 mV past 3.6 V} -body {
    set circuit [circuit {MNO sg13_hv_nmos y n1 vss 0.6} {MPO sg13_hv_pmos y n1 vddh 0.5}]
    figure $circuit [held $circuit {y 3.6001 n1 0.0 vddh 3.6001 vss 0.0}] hv_max_v
} -result {MNO 3.6001 {VGD between n1 and Y, A high with VDD up}}

test limit-short-past {a short sg13_hv gate 0.1 mV past 1.32 V} -body {
    set circuit [circuit {MN1 sg13_hv_nmos n1 a vss 0.45} {MNO sg13_hv_nmos y n1 vss 0.6}]
    figure $circuit [held $circuit {a 1.3201 n1 0.0 y 3.3 vss 0.0}] hv_short_gate_max_v
} -result {MN1 1.3201 {VGS between A and VSS, A high with VDD up}}

test limit-long-not-short {VDDH on the gate of a 0.6 um NMOS is left out of the short figure} -body {
    set circuit [circuit {MN1 sg13_hv_nmos n1 a vss 0.45} {MNO sg13_hv_nmos y n1 vss 0.6}]
    figure $circuit [held $circuit {a 1.2 n1 3.3 y 0.0 vss 0.0}] hv_short_gate_max_v
} -result {MN1 1.2 {VGS between A and VSS, A high with VDD up}}

test limit-printed {a figure just past its limit is printed past it} -body {
    bench::figure lv_max_v 1.6501
} -output "lv_max_v = 1.6501\n"

test limit-none-short {no short sg13_hv device gives no short-gate figure rather than zero} -body {
    set circuit [circuit {MNO sg13_hv_nmos y n1 vss 0.6}]
    figure $circuit [held $circuit {y 3.3 n1 0.0 vss 0.0}] hv_short_gate_max_v
} -result {{} {no device of its kind in lsup_x1}}

test short-count-none {a cell with every sg13_hv device at its full length counts none} -body {
    devices::short_count [circuit {MNO sg13_hv_nmos y n1 vss 0.6} {MPO sg13_hv_pmos y n1 vddh 0.5}]
} -result 0

test short-count-just-short {an NMOS 0.01 um under 0.6 um and a PMOS 0.01 um under 0.5 um both count} -body {
    devices::short_count [circuit {MNO sg13_hv_nmos y n1 vss 0.59} {MPO sg13_hv_pmos y n1 vddh 0.49} {MNI sg13_lv_nmos a_b a vss 0.13}]
} -result 2

# ORIENTATION
test source-swapped {drain and source written either way give the same VGS} -body {
    set volts {a_b 0.0 n2 3.3 vss 0.0}
    set forward [circuit {MN2 sg13_hv_nmos n2 a_b vss 0.45}]
    set backward [circuit {MN2 sg13_hv_nmos vss a_b n2 0.45}]
    list [figure $forward [held $forward $volts] hv_short_gate_max_v] \
        [figure $backward [held $backward $volts] hv_short_gate_max_v]
} -result {{MN2 0 {VGS between a_b and VSS, A high with VDD up}} {MN2 0 {VGS between a_b and VSS, A high with VDD up}}}

test source-pmos {a PMOS takes the higher diffusion as its source} -body {
    set circuit [circuit {MP1 sg13_hv_pmos vddh n2 n1 0.45}]
    figure $circuit [held $circuit {n1 0.0 n2 0.0 vddh 3.3}] hv_short_gate_max_v
} -result {MP1 3.3 {VGS between n2 and VDDH, A high with VDD up}}

# LARGEST
set first {MNI sg13_lv_nmos a_b a vss 0.13}
set second {MPI sg13_lv_pmos a_b a vdd 0.13}

test largest-device-first {the larger device listed first} -body {
    set circuit [circuit $first $second]
    figure $circuit [held $circuit {a 1.0 a_b 0.2 vdd 1.1 vss 0.0}] lv_max_v
} -result {MNI 1 {VGS between A and VSS, A high with VDD up}}

test largest-device-second {the larger device listed second} -body {
    set circuit [circuit $second $first]
    figure $circuit [held $circuit {a 1.0 a_b 0.2 vdd 1.1 vss 0.0}] lv_max_v
} -result {MNI 1 {VGS between A and VSS, A high with VDD up}}

test largest-other-device-first {the other device larger, listed first} -body {
    set circuit [circuit $second $first]
    figure $circuit [held $circuit {a 1.0 a_b 0.2 vdd 1.3 vss 0.0}] lv_max_v
} -result {MPI 1.1 {VDS between a_b and VDD, A high with VDD up}}

test largest-other-device-second {the other device larger, listed second} -body {
    set circuit [circuit $first $second]
    figure $circuit [held $circuit {a 1.0 a_b 0.2 vdd 1.3 vss 0.0}] lv_max_v
} -result {MPI 1.1 {VDS between a_b and VDD, A high with VDD up}}

test largest-pair-gate-source {VGS above VGD} -body {
    set circuit [circuit $first]
    figure $circuit [held $circuit {a 1.5 a_b 1.0 vss 0.0}] lv_max_v
} -result {MNI 1.5 {VGS between A and VSS, A high with VDD up}}

test largest-pair-gate-drain {VGD above VGS and VDS} -body {
    set circuit [circuit $first]
    figure $circuit [held $circuit {a 0.0 a_b 1.4 vss 0.1}] lv_max_v
} -result {MNI 1.4 {VGD between A and a_b, A high with VDD up}}

test largest-state-order {the larger state read second} -body {
    set circuit [circuit $first]
    set readings [held $circuit {a 1.0 a_b 0.0 vss 0.0}]
    dict set readings states off_low {a 0.0 a_b 1.1 vss 0.0}
    figure $circuit $readings lv_max_v
} -result {MNI 1.1 {VGD between A and a_b, VDD off after A low}}

test largest-peak-first {the larger peak on the first device, in either device order} -body {
    set readings [held [circuit $first $second] {a 1.0 a_b 0.2 vdd 1.1 vss 0.0} 1.1]
    list [figure [circuit $first $second] $readings lv_peak_v] [figure [circuit $second $first] $readings lv_peak_v]
} -result {{MNI 1.1 {between A and VSS, in the copy held high before power-down}} {MNI 1.1 {between A and VSS, in the copy held high before power-down}}}

test largest-peak-second {the larger peak on the second device, in either device order} -body {
    set readings [held [circuit $first $second] {a 1.0 a_b 0.2 vdd 1.3 vss 0.0} 1.1]
    list [figure [circuit $first $second] $readings lv_peak_v] [figure [circuit $second $first] $readings lv_peak_v]
} -result {{MPI 1.21 {between a_b and VDD, in the copy held high before power-down}} {MPI 1.21 {between a_b and VDD, in the copy held high before power-down}}}

test largest-peak-copy {a larger peak in the second copy is found} -body {
    set circuit [circuit $first]
    set readings [held $circuit {a 1.0 a_b 0.2 vss 0.0}]
    dict set readings peaks 1 {a_b vss} 1.3
    figure $circuit $readings lv_peak_v
} -result {MNI 1.3 {between a_b and VSS, in the copy held low before power-down}}

# SETTLING
test settle-inside {a net that moves by 9.9 mV between the reads has settled} -body {
    devices::check_settled $extracted [uniform_results $extracted 0.5 v1_off_4 0.5099]
} -result {}

test settle-past {a net that moves by 10.1 mV between the reads stops the bench} -body {
    devices::check_settled $extracted [uniform_results $extracted 0.5 v1_off_4 0.5101]
} -returnCodes error -result {n1 moved by 0.0101 V between 1m and 10m, so the state VDD off after A low has not settled}

# A REAL RUN'S OUTPUT
test log-real {the log of a real run at tt gives the settled and peak figures} -body {
    set job [devices::deck $extracted header.spice netlist.spice]
    set results [runs::parse_log [runs::read_file [canned tt_run.log]] [dict get $job names] tt_run.cir]
    devices::check_settled $extracted $results
    lmap figure [devices::figures $extracted [devices::readings $extracted $results]] {
        format "%s %.4f %s" [lindex $figure 0] [lindex $figure 1] [dict get [lindex $figure 2] name]
    }
} -result {{lv_max_v 1.2000 X11} {hv_max_v 3.3000 X1} {hv_short_gate_max_v 1.2000 X4} {lv_peak_v 1.2305 X0} {hv_peak_v 3.5713 X5}}

# NGSPICE OUTPUT THROUGH THE SCRIPT
test script-good {the replayed run prints the five figures with their devices, and the count of short sg13_hv devices, a finger each} -body {
    lassign [bench_run {}] status output
    list $status [regexp -all -line {^\w+ = [0-9.]+$} $output] [regexp -all -line {^\w+ from X\d+ } $output] \
        [regexp -line {^hv_short_gate_max_v = 1.2$} $output] [regexp -line {^hv_short_devices = 6$} $output] \
        [file exists [file join $scratch signoff devices voltages.txt]]
} -result {0 6 5 1 1 1}

test script-empty {an ngspice that prints nothing} -body {
    bench_run {FAKE_MODE silent}
} -match glob -result {1 {bench: deck */devices.cir: missing result v0_up_check_0}}

test script-missing {a run log with its last result missing} -body {
    bench_run {FAKE_EDIT {/^RESULT p1_1_3 /d}}
} -match glob -result {1 {bench: deck */devices.cir: missing result p1_1_3}}

test script-garbled {a reading that is not a number} -body {
    bench_run {FAKE_EDIT {s/^RESULT v0_up_5 3.3$/RESULT v0_up_5 3.3V/}}
} -match glob -result {1 {bench: deck */devices.cir: unparsed result line * "RESULT v0_up_5 3.3V"}}

test script-failed-measure {a failed measure echoes an empty value} -body {
    bench_run {FAKE_EDIT {s/^RESULT v1_off_1 .*/RESULT v1_off_1 /}}
} -match glob -result {1 {bench: deck */devices.cir: unparsed result line *}}

test script-nan {a reading of nan} -body {
    bench_run {FAKE_EDIT {s/^RESULT p0_0_1 .*/RESULT p0_0_1 nan/}}
} -match glob -result {1 {bench: deck */devices.cir: unparsed result line * "RESULT p0_0_1 nan"}}

test script-error-line {an ngspice error line with every reading present} -body {
    bench_run {FAKE_EDIT {1i\
Error: no such vector x0.n1
}}
} -match glob -result {1 {bench: deck */devices.cir: ngspice reported "Error: no such vector x0.n1"*}}

test script-crash {an ngspice that exits non-zero} -body {
    bench_run {FAKE_MODE crash}
} -match glob -result {1 {bench: deck */devices.cir: ngspice exited with status 1}}

test script-no-ngspice {no ngspice on the path} -body {
    bench_run [list PATH [file join $scratch empty]]
} -match glob -result {1 {bench: deck */devices.cir: ngspice did not start: *}}

test script-no-netlist {the netlist is missing} -body {
    bench_run [list SIGNOFF_NETLIST [file join $scratch none.spice]]
} -match glob -result {1 {bench: netlist */none.spice not found}}

test script-no-header {SIGNOFF_HEADER is not set} -body {
    bench_run {SIGNOFF_HEADER ""}
} -result {1 {bench: SIGNOFF_HEADER is not set}}

test script-no-dir {SIGNOFF_DIR is not set} -body {
    bench_run {SIGNOFF_DIR ""}
} -result {1 {bench: SIGNOFF_DIR is not set}}

test script-unsettled {a node still moving in the replayed run} -body {
    bench_run {FAKE_EDIT {s/^RESULT v0_off_5 .*/RESULT v0_off_5 3.2/}}
} -result {1 {bench: Y moved by 0.1000 V between 1m and 10m, so the state VDD off after A high has not settled}}

test script-no-cell {no cell named} -body {
    bench_run {} {}
} -result {1 {bench: usage: tclsh benches/device_voltages.tcl CELL}}

# LSUP_EN_X1
set enable_netlist [file join $top tests cases contention lsup_en_x1_extracted.spice]
set enable [devices::read_netlist $enable_netlist lsup_en_x1]

test enable-read {the extracted lsup_en_x1 gives its 31 devices, its footer nodes and eight short pull-down fingers} -body {
    set short {}
    foreach device [dict get $enable devices] {
        if {[devices::short $device]} {
            lappend short [dict get $device name]
        }
    }
    list [llength [dict get $enable devices]] [lsort [devices::nets $enable]] $short
} -result {31 {a a_b a_buf en f1 f2 n1 n2 vdd vddh vss y} {X2 X6 X10 X12 X15 X17 X26 X29}}

test enable-instances {four copies, the first two on EN tied to VDDH and the last two on an EN that falls} -body {
    set text [dict get [devices::deck $enable header.spice netlist.spice] text]
    list [lsearch -all -inline -regexp [split $text \n] {^(X[0-9]|VEN[0-9]) }] \
        [regexp -line {^VDD vdd 0 pwl\(0 \{vdd\} 200m \{vdd\} 200.0001m 0 1.2 0 1.2001 \{vdd\}\)$} $text]
} -result [list {{VEN0 en0 vddh 0} {VEN1 en1 vddh 0} {VEN2 en2 0 pwl(0 {vddh} 60n {vddh} 60.1n 0)} {VEN3 en3 0 pwl(0 {vddh} 60n {vddh} 60.1n 0)} {X0 a0 en0 y0 vdd vddh 0 lsup_en_x1} {X1 a1 en1 y1 vdd vddh 0 lsup_en_x1} {X2 a2 en2 y2 vdd vddh 0 lsup_en_x1} {X3 a3 en3 y3 vdd vddh 0 lsup_en_x1}} 1]

test enable-states {every state of the table, the four with EN low read from copies 2 and 3} -body {
    set job [devices::deck $enable header.spice netlist.spice]
    set results [runs::parse_log [runs::read_file [canned tt_run_enable.log]] [dict get $job names] tt_run_enable.cir]
    set readings [devices::readings $enable $results]
    lmap state [dict keys [dict get $readings states]] {
        format "%s %.3f" $state [dict get $readings states $state y]
    }
} -result {{a_high 3.300} {a_low 0.000} {off_high 3.300} {off_low 0.000} {enable_low_high 0.000} {enable_low_low 0.000} {enable_low_off_high 0.000} {enable_low_off_low 0.000}}

test enable-settle-past {F1 moving by 10.1 mV with EN low and VDD up stops the bench} -body {
    set index [lsearch -exact [devices::nets $enable] f1]
    devices::check_settled $enable [uniform_results $enable 0.5 v2_up_$index 0.5101]
} -returnCodes error -result {f1 moved by 0.0101 V between 100m and 190m, so the state EN low with A high and VDD up has not settled}

test enable-settle-off-past {N2 moving by 10.1 mV with EN low and VDD off stops the bench} -body {
    set index [lsearch -exact [devices::nets $enable] n2]
    devices::check_settled $enable [uniform_results $enable 0.5 v3_off_$index 0.5101]
} -returnCodes error -result {n2 moved by 0.0101 V between 0.7 and 1.2, so the state VDD off after A low with EN low has not settled}

test enable-settle-inside {a footer node moving by 9.9 mV has settled} -body {
    set index [lsearch -exact [devices::nets $enable] f2]
    devices::check_settled $enable [uniform_results $enable 0.5 v3_off_$index 0.5099]
} -result {}

test enable-clamp-gate {the clamp's gate at EN against VDDH with EN low is read as an sg13_hv VGS} -body {
    set circuit [circuit {XMC sg13_hv_pmos n1 en vddh 0.5}]
    dict set circuit spellings en EN
    figure $circuit [held $circuit {n1 3.0 en 0.0 vddh 3.6001}] hv_max_v
} -result {XMC 3.6001 {VGS between EN and VDDH, A high with VDD up}}

test enable-script {the replayed run of lsup_en_x1 prints the five figures with their devices, and its eight short pull-down fingers} -body {
    lassign [bench_run [list SIGNOFF_NETLIST $enable_netlist FAKE_LOG [canned tt_run_enable.log]] lsup_en_x1] status output
    list $status [regexp -all -inline -line {^\w+ = [0-9.]+$} $output] [regexp -all -line {^\w+ from X\w+ } $output]
} -result {0 {{lv_max_v = 1.2} {hv_max_v = 3.3} {hv_short_gate_max_v = 1.2} {lv_peak_v = 1.26707} {hv_peak_v = 3.75388} {hv_short_devices = 8}} 5}

test enable-script-unsettled {a footer node still moving in the replayed run} -body {
    set index [lsearch -exact [devices::nets $enable] f1]
    bench_run [list SIGNOFF_NETLIST $enable_netlist FAKE_LOG [canned tt_run_enable.log] \
        FAKE_EDIT "s/^RESULT v2_up_$index .*/RESULT v2_up_$index 0.9/"] lsup_en_x1
} -result {1 {bench: f1 moved by 0.1281 V between 100m and 190m, so the state EN low with A high and VDD up has not settled}}

test enable-script-wrong-cell {lsup_x1's netlist given for lsup_en_x1} -body {
    bench_run {FAKE_LOG tt_run_enable.log} lsup_en_x1
} -match glob -result {1 {bench: netlist */lsup_x1.spice holds no .subckt lsup_en_x1}}

# HAND COMPARISON
# By hand from the device table at tt, VDD 1.2 V and VDDH 3.3 V. With VDD up,
# A, A_B and A_BUF swing from VSS to VDD and N1, N2 and Y from VSS to VDDH, so
# the lv devices see VDD and every hv device sees VDDH across some pair. Only
# the pull-downs MN1 and MN2 are short, and their gates are A_BUF and A_B, which
# see VDD. Every gate on N1 or N2 sees VDDH against its source in one state.
# A swapped terminal or a factor of 2 moves some figure by 0.6 V or more, far
# outside the 20 mV allowed.
proc keep_larger {name key value} {
    upvar 1 $name table
    if {![dict exists $table $key] || $value > [dict get $table $key]} {
        dict set table $key $value
    }
}

set hand_figures {lv_max_v 1.20 hv_max_v 3.30 hv_short_gate_max_v 1.20}
set hand_classes {sg13_lv_nmos 1.20 sg13_lv_pmos 1.20 sg13_hv_nmos 3.30 sg13_hv_pmos 3.30}
set hand_gates {a 1.20 a_b 1.20 a_buf 1.20 n1 3.30 n2 3.30}

test hand-tt {one run of the bench's deck on the extracted cell at tt against the hand figures} -body {
    set netlist [file join $top build extracted lsup_x1.spice]
    require_simulation $netlist
    set header [file join $scratch tt_header.spice]
    runs::write_file $header [join [list [runs::model_lines tt] \
        ".temp 25" ".param vdd=1.2" ".param vddh=3.3" ""] \n]
    set measured [devices::measure lsup_x1 $header $netlist [file join $scratch hand]]
    set circuit [dict get $measured circuit]
    set readings [dict get $measured readings]

    # Largest per class and largest VGS per gate net
    set classes [dict create]
    set gates [dict create]
    foreach device [dict get $circuit devices] {
        dict for {state volts} [dict get $readings states] {
            foreach found [devices::terminal_voltages $device $volts] {
                lassign $found quantity value
                keep_larger classes [dict get $device class] $value
                if {$quantity eq "VGS"} {
                    keep_larger gates [dict get $device gate] $value
                }
            }
        }
    }
    set figures [dict create]
    foreach figure [dict get $measured figures] {
        dict set figures [lindex $figure 0] [lindex $figure 1]
    }

    set misses {}
    foreach {table hand} [list figures $hand_figures classes $hand_classes gates $hand_gates] {
        dict for {name volts} $hand {
            if {![dict exists [set $table] $name]} {
                lappend misses "$name [format %.3f $volts] by hand, none simulated"
                continue
            }
            set simulated [dict get [set $table] $name]
            if {abs($simulated - $volts) > 0.02} {
                lappend misses [format "%s %.3f by hand, %.3f simulated" $name $volts $simulated]
            }
        }
    }

    # Peaks carry no hand figure, so they must only lie between the settled figure and 15% above it.
    foreach {peak settled} {lv_peak_v lv_max_v hv_peak_v hv_max_v} {
        set ratio [expr {[dict get $figures $peak] / [dict get $figures $settled]}]
        if {$ratio < 1.0 || $ratio > 1.15} {
            lappend misses [format "%s is %.3f of %s" $peak $ratio $settled]
        }
    }
    set misses
} -result {}

# By hand for lsdn_x1 at tt, VDD 1.2 V and VDDH 3.3 V. A and A_B swing from
# VSS to VDDH and reach only hv gates, each of which sees VDDH against VSS or
# VDDH in one state. N1, N2 and Y swing from VSS to VDD. With VDD off, A stays
# at VDDH and every node on VDD falls to VSS, so the states with VDD up give
# the figures. No hv device is short, so there is no short-gate figure. The
# edges of A couple A_B, N1 and N2 past their rails, so the peaks carry no
# hand figure here.
set lsdn_figures {lv_max_v 1.20 hv_max_v 3.30}
set lsdn_classes {sg13_lv_nmos 1.20 sg13_lv_pmos 1.20 sg13_hv_nmos 3.30 sg13_hv_pmos 3.30}
set lsdn_gates {a 3.30 a_b 3.30 n1 1.20 n2 1.20}

test hand-tt-lsdn {one run of lsdn_x1's deck on the extracted cell at tt against the hand figures} -body {
    set netlist [file join $top build extracted lsdn_x1.spice]
    require_simulation $netlist
    set header [file join $scratch tt_header.spice]
    runs::write_file $header [join [list [runs::model_lines tt] \
        ".temp 25" ".param vdd=1.2" ".param vddh=3.3" ""] \n]
    set measured [devices::measure lsdn_x1 $header $netlist [file join $scratch hand_lsdn]]
    set circuit [dict get $measured circuit]
    set readings [dict get $measured readings]

    # Largest per class and largest VGS per gate net
    set classes [dict create]
    set gates [dict create]
    foreach device [dict get $circuit devices] {
        dict for {state volts} [dict get $readings states] {
            foreach found [devices::terminal_voltages $device $volts] {
                lassign $found quantity value
                keep_larger classes [dict get $device class] $value
                if {$quantity eq "VGS"} {
                    keep_larger gates [dict get $device gate] $value
                }
            }
        }
    }
    set figures [dict create]
    foreach figure [dict get $measured figures] {
        dict set figures [lindex $figure 0] [lindex $figure 1]
    }

    set misses {}
    foreach {table hand} [list figures $lsdn_figures classes $lsdn_classes gates $lsdn_gates] {
        dict for {name volts} $hand {
            if {![dict exists [set $table] $name] || [dict get [set $table] $name] eq ""} {
                lappend misses "$name [format %.3f $volts] by hand, none simulated"
                continue
            }
            set simulated [dict get [set $table] $name]
            if {abs($simulated - $volts) > 0.02} {
                lappend misses [format "%s %.3f by hand, %.3f simulated" $name $volts $simulated]
            }
        }
    }
    if {[dict get $figures hv_short_gate_max_v] ne ""} {
        lappend misses "a short-gate figure of [dict get $figures hv_short_gate_max_v] V, where no hv device is short"
    }
    set misses
} -result {}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
