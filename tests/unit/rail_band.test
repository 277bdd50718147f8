package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set script [file join $root layout rail_band.py]
set cases [file join $root tests cases rail_band]
set maker [file join $cases make_layouts.py]
set bands [file join $cases bands.txt]
set offset [file join $cases offset.txt]

if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
} else {
    set python python3
}

set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set work [file join $temporary rail_band_test.[pid]]
file delete -force $work
file mkdir $work

# HELPERS
proc run {args} {
    set output [file join $::work stdout.txt]
    set errors [file join $::work stderr.txt]
    set status 0
    if {[catch {exec {*}$args > $output 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            error "could not run $args: $message"
        }
    }
    set result [dict create status $status]
    foreach {key path} [list stdout $output stderr $errors] {
        set channel [open $path]
        dict set result $key [string trim [read $channel]]
        close $channel
    }
    return $result
}

proc gds {case} {
    return [file join $::work $case.gds]
}

proc check {case pads} {
    set result [run $::python $::script [gds $case] --cell $case --pads $pads]
    if {[dict get $result status] != 0} {
        error "$case exited with [dict get $result status]: [dict get $result stderr]"
    }
    return $result
}

# Readings of a case as a list of name and value
proc readings {case {pads ""}} {
    if {$pads eq ""} {
        set pads $::bands
    }
    set values {}
    foreach line [split [dict get [check $case $pads] stdout] \n] {
        if {![regexp {^(shapes_in_band = [0-9]+|least_margin_um = -?[0-9]+\.[0-9]{4})$} $line]} {
            error "$case printed an unparsed line: $line"
        }
        lappend values {*}[split [string map {" = " " "} $line]]
    }
    return $values
}

proc offenders {case {pads ""}} {
    if {$pads eq ""} {
        set pads $::bands
    }
    return [split [dict get [check $case $pads] stderr] \n]
}

proc failure {path args} {
    set result [run $::python $::script $path {*}$args]
    if {[dict get $result status] == 0} {
        error "$path measured although it must fail: [dict get $result stdout]"
    }
    if {[dict get $result stdout] ne ""} {
        error "$path printed readings although it failed: [dict get $result stdout]"
    }
    return [dict get $result stderr]
}

# A copy of the plain pads file with one line replaced, or removed when the new line is empty
proc pads_changed {name old new} {
    set channel [open $::bands]
    set text [read $channel]
    close $channel
    if {[string first $old $text] < 0} {
        error "no line $old in $::bands"
    }
    set path [file join $::work $name.txt]
    set channel [open $path w]
    puts -nonewline $channel [string map [list "$old\n" [expr {$new eq "" ? "" : "$new\n"}]] $text]
    close $channel
    return $path
}

proc pads_failure {name old new} {
    failure [gds vdd_inside] --cell vdd_inside --pads [pads_changed $name $old $new]
}

# LAYOUTS
set made [run $python $maker $work]
if {[dict get $made status] != 0} {
    puts stderr "rail_band.test: the test layouts could not be made: [dict get $made stderr]"
    file delete -force $work
    exit 1
}

set channel [open [file join $work garbled.gds] w]
puts $channel "This is a text file, not a layout."
close $channel

# RAIL BANDS
test vss-bottom-inside {Metal2 one unit inside the bottom VSS keep-out} -body {
    readings vss_bottom_inside
} -result {shapes_in_band 1 least_margin_um -0.0010}

test vss-bottom-outside {Metal2 exactly 0.21 um above the bottom VSS band} -body {
    readings vss_bottom_outside
} -result {shapes_in_band 0 least_margin_um 0.0000}

test vdd-inside {Metal2 one unit inside the VDD keep-out} -body {
    readings vdd_inside
} -result {shapes_in_band 1 least_margin_um -0.0010}

test vdd-outside {Metal2 exactly 0.21 um above the VDD band} -body {
    readings vdd_outside
} -result {shapes_in_band 0 least_margin_um 0.0000}

test vss-top-inside {Metal2 one unit inside the top VSS keep-out} -body {
    readings vss_top_inside
} -result {shapes_in_band 1 least_margin_um -0.0010}

test vss-top-outside {Metal2 exactly 0.21 um below the top VSS band} -body {
    readings vss_top_outside
} -result {shapes_in_band 0 least_margin_um 0.0000}

test offender-named {the offender's layer, box, rail and orientation on stderr} -body {
    offenders vdd_inside
} -result {{rail_band: Metal2 shape (0.500, 4.209) to (1.900, 4.709) um is 0.209 um from the VDD rail at y = 3.780 um as drawn, 0.210 um needed}}

# PADS
test pad-inside {Metal2 one unit inside the keep-out of a pad reaching 0.50 um above the VDD centre} -body {
    readings pad_inside $offset
} -result {shapes_in_band 1 least_margin_um -0.0010}

test pad-outside {Metal2 exactly 0.21 um above the pad} -body {
    readings pad_outside $offset
} -result {shapes_in_band 0 least_margin_um 0.0000}

test pad-inside-band-clear {the same shape is clear of the band alone} -body {
    readings pad_inside
} -result {shapes_in_band 0 least_margin_um 0.2790}

test flipped-only {Metal2 below the VDD pad offends only with the cell flipped} -body {
    list [readings flipped_only $offset] [offenders flipped_only $offset]
} -result {{shapes_in_band 1 least_margin_um -0.0010} {{rail_band: Metal2 shape (0.500, 2.571) to (1.900, 3.071) um is 0.209 um from the VDD rail at y = 3.780 um with the cell flipped, 0.210 um needed}}}

test flipped-only-band-clear {the same shape is clear of the band in either orientation} -body {
    readings flipped_only
} -result {shapes_in_band 0 least_margin_um 0.2790}

# LAYERS
test metal3 {Metal3 one unit inside the VDD keep-out} -body {
    readings metal3_inside
} -result {shapes_in_band 1 least_margin_um -0.0010}

test metal4 {Metal4 one unit inside the VDD keep-out} -body {
    readings metal4_inside
} -result {shapes_in_band 1 least_margin_um -0.0010}

test metal5-own-pad {Metal5 one unit inside its own pad's keep-out, which is 0.10 um taller than the Metal2 pad} -body {
    readings metal5_inside $offset
} -result {shapes_in_band 1 least_margin_um -0.0010}

# WIDE PADS
# Mn.e asks 0.24 um beside a pad wider than 0.39 um both ways and longer than 1.0 um along the rail
set platform_like [pads_changed platform_like {VDD 3.780 Metal5 3.560 4.000 0.380} {VDD 3.780 Metal5 3.470 4.090 1.930}]

test wide-pad-inside {Metal5 one unit inside 0.24 um of a pad 0.62 by 1.93 um} -body {
    readings metal5_wide_inside $platform_like
} -result {shapes_in_band 1 least_margin_um -0.0010}

test wide-pad-outside {Metal5 exactly 0.24 um above a pad 0.62 by 1.93 um} -body {
    readings metal5_wide_outside $platform_like
} -result {shapes_in_band 0 least_margin_um 0.0000}

test pad-height-at-limit {a pad 0.39 um tall keeps Mn.b, 0.21 um} -body {
    readings metal5_above_pad [pads_changed height_at_limit {VDD 3.780 Metal5 3.560 4.000 0.380} {VDD 3.780 Metal5 3.700 4.090 1.930}]
} -result {shapes_in_band 0 least_margin_um 0.0000}

test pad-height-past-limit {a pad 0.40 um tall takes Mn.e, 0.24 um} -body {
    readings metal5_above_pad [pads_changed height_past_limit {VDD 3.780 Metal5 3.560 4.000 0.380} {VDD 3.780 Metal5 3.690 4.090 1.930}]
} -result {shapes_in_band 1 least_margin_um -0.0300}

test pad-run-at-limit {a pad 1.00 um long keeps Mn.b} -body {
    readings metal5_above_pad [pads_changed run_at_limit {VDD 3.780 Metal5 3.560 4.000 0.380} {VDD 3.780 Metal5 3.470 4.090 1.000}]
} -result {shapes_in_band 0 least_margin_um 0.0000}

test pad-run-past-limit {a pad 1.01 um long takes Mn.e} -body {
    readings metal5_above_pad [pads_changed run_past_limit {VDD 3.780 Metal5 3.560 4.000 0.380} {VDD 3.780 Metal5 3.470 4.090 1.010}]
} -result {shapes_in_band 1 least_margin_um -0.0300}

test metal2-pin {a Metal2 pin box with no drawing under it is read} -body {
    readings pin_inside
} -result {shapes_in_band 1 least_margin_um -0.0010}

test metal1-ignored {Metal1 across the VDD band is no offender} -body {
    readings metal1_in_band
} -result {shapes_in_band 0 least_margin_um 1.0700}

# LEAST MARGIN
test two-rails-once {a shape near two rails in both orientations counts once} -body {
    list [readings two_rails] [llength [offenders two_rails]]
} -result {{shapes_in_band 1 least_margin_um -0.0500} 1}

test least-first {margins -0.030 then -0.010 in scan order} -body {
    readings least_first
} -result {shapes_in_band 2 least_margin_um -0.0300}

test least-last {margins -0.010 then -0.030 in scan order} -body {
    readings least_last
} -result {shapes_in_band 2 least_margin_um -0.0300}

# LAYOUT FAILURES
test missing-file {missing GDS fails} -body {
    failure [gds absent] --cell absent --pads $bands
} -match glob -result {rail_band: error: *absent.gds: no such file}

test garbled-file {text file named .gds fails} -body {
    failure [gds garbled] --cell garbled --pads $bands
} -match glob -result {rail_band: error: *garbled.gds: not a GDS stream*}

test truncated-file {GDS cut short fails} -body {
    failure [gds truncated] --cell vdd_inside --pads $bands
} -match glob -result {rail_band: error: *truncated.gds: unreadable GDS*}

test missing-cell {named cell absent from the layout fails} -body {
    failure [gds vdd_inside] --cell absent_cell --pads $bands
} -result {rail_band: error: cell absent_cell not found in the layout}

test no-prbnd {cell without prBnd fails} -body {
    failure [gds no_prbnd] --cell no_prbnd --pads $bands
} -result {rail_band: error: cell no_prbnd has no prBnd shape on 189/4}

test short-cell {single-height cell fails} -body {
    failure [gds short_cell] --cell short_cell --pads $bands
} -result {rail_band: error: cell short_cell is 3.780 um high, not 7.560 um}

test no-metal {cell with no Metal2 to Metal5 fails} -body {
    failure [gds no_metal] --cell no_metal --pads $bands
} -result {rail_band: error: cell no_metal has no Metal2 to Metal5 shape}

# NETLIST
test netlist-ports {a netlist whose subcircuit carries the three supplies is read} -body {
    set result [run $python $script [gds vdd_outside] --cell vdd_outside --pads $bands --netlist [file join $cases vdd_outside.spice]]
    list [dict get $result status] [dict get $result stdout]
} -result [list 0 "shapes_in_band = 0\nleast_margin_um = 0.0000"]

test netlist-missing-port {a subcircuit without VDDH fails} -body {
    failure [gds vdd_outside] --cell vdd_outside --pads $bands --netlist [file join $cases vdd_outside_no_vddh.spice]
} -match glob -result {rail_band: error: *vdd_outside_no_vddh.spice: subcircuit vdd_outside has no port VDDH}

test netlist-other-cell {a netlist of another cell fails} -body {
    failure [gds vdd_outside] --cell vdd_outside --pads $bands --netlist [file join $cases other_cell.spice]
} -match glob -result {rail_band: error: *other_cell.spice: no subcircuit vdd_outside}

test netlist-missing-file {a missing netlist fails} -body {
    failure [gds vdd_outside] --cell vdd_outside --pads $bands --netlist [file join $work absent.spice]
} -match glob -result {rail_band: error: *absent.spice: no such file}

# PADS FAILURES
test pads-missing-file {missing pads file fails} -body {
    failure [gds vdd_inside] --cell vdd_inside --pads [file join $work absent.txt]
} -match glob -result {rail_band: error: *absent.txt: no such file}

test pads-missing-line {a rail and layer without a pad fails} -body {
    pads_failure missing_line {VDD 3.780 Metal4 3.560 4.000 0.380} {}
} -match glob -result {rail_band: error: *missing_line.txt: no pad for Metal4 on the VDD rail at y = 3.780 um}

test pads-duplicate {a second pad on one rail and layer fails} -body {
    pads_failure duplicate {VSS 7.560 Metal5 7.340 7.780 0.380} "VSS 7.560 Metal5 7.340 7.780 0.380\nVSS 0.000 Metal2 -0.220 0.220 0.380"
} -match glob -result {rail_band: error: *duplicate.txt line 14: a second Metal2 pad on the VSS rail at y = 0.000 um}

test pads-unknown-layer {a layer outside Metal2 to Metal5 fails} -body {
    pads_failure unknown_layer {VSS 7.560 Metal5 7.340 7.780 0.380} {VSS 7.560 Metal6 7.340 7.780 0.380}
} -match glob -result {rail_band: error: *unknown_layer.txt line 13: unknown layer Metal6}

test pads-unknown-rail {a rail name that is not VSS or VDD fails} -body {
    pads_failure unknown_rail {VDD 3.780 Metal2 3.560 4.000 0.380} {VDDH 3.780 Metal2 3.560 4.000 0.380}
} -match glob -result {rail_band: error: *unknown_rail.txt line 3: no VDDH rail at y = 3.780 um}

test pads-wrong-rail {VSS at the VDD centre fails} -body {
    pads_failure wrong_rail {VDD 3.780 Metal2 3.560 4.000 0.380} {VSS 3.780 Metal2 3.560 4.000 0.380}
} -match glob -result {rail_band: error: *wrong_rail.txt line 3: no VSS rail at y = 3.780 um}

test pads-off-centre {a centre on no rail fails} -body {
    pads_failure off_centre {VDD 3.780 Metal2 3.560 4.000 0.380} {VDD 3.800 Metal2 3.560 4.000 0.380}
} -match glob -result {rail_band: error: *off_centre.txt line 3: no VDD rail at y = 3.800 um}

test pads-not-number {a word where a number belongs fails} -body {
    pads_failure not_number {VDD 3.780 Metal2 3.560 4.000 0.380} {VDD 3.780 Metal2 3.560 top 0.380}
} -match glob -result {rail_band: error: *not_number.txt line 3: centre, bottom, top and width must be numbers}

test pads-not-finite {nan as a width fails} -body {
    pads_failure not_finite {VDD 3.780 Metal2 3.560 4.000 0.380} {VDD 3.780 Metal2 3.560 4.000 nan}
} -match glob -result {rail_band: error: *not_finite.txt line 3: centre, bottom, top and width must be numbers}

test pads-upside-down {a bottom above its top fails} -body {
    pads_failure upside_down {VDD 3.780 Metal2 3.560 4.000 0.380} {VDD 3.780 Metal2 4.000 3.560 0.380}
} -match glob -result {rail_band: error: *upside_down.txt line 3: pad bottom 4.000 um is above its top 3.560 um}

test pads-short-line {a line without its width fails} -body {
    pads_failure short_line {VDD 3.780 Metal2 3.560 4.000 0.380} {VDD 3.780 Metal2 3.560 4.000}
} -match glob -result {rail_band: error: *short_line.txt line 3: expected rail, centre, layer, bottom, top and width, found 5 fields}

test no-klayout-module {a Python without the klayout module fails clearly} -body {
    set result [run $python -I -S $script [gds vdd_inside] --cell vdd_inside --pads $bands]
    list [dict get $result status] [dict get $result stdout] [dict get $result stderr]
} -match glob -result {1 {} {rail_band: error: the klayout module cannot be imported by *}}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $work
exit [expr {$failed > 0}]
