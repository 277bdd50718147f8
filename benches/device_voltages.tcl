source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char runs.tcl]

namespace eval devices {
    variable classes {
        sg13_lv_nmos {oxide lv type n}
        sg13_lv_pmos {oxide lv type p}
        sg13_hv_nmos {oxide hv type n}
        sg13_hv_pmos {oxide hv type p}
    }

    # An sg13_hv device shorter than these may only see VDD levels on its gate
    variable short_lengths {n 0.6 p 0.5}

    variable settle_tolerance 0.01

    # Copy 0 ends with A held high and copy 1 with A held low. Each sees both
    # edges of A first, then VDD falls, and finally VDD comes back so that the
    # peaks include a power-up. A follows its input rail, so it falls with VDD
    # in lsup_x1 and lsup_en_x1 and stays at its VDDH level in lsdn_x1.
    # lsup_en_x1's copies 0 and 1 are lsup_x1's with EN high. Its copies 2
    # and 3 are the same with EN falling at 60 ns, so that each holds EN low
    # with VDD up and then with VDD off. The node between a pull-down and its
    # footer floats once EN is low. At tt it creeps up to 1.03 V over 10 ms
    # with VDD up and falls to 0.09 V over some 200 ms with VDD off, and at sf
    # it still moved 11 mV between 10 ms and 19 ms, so this cell's states are
    # read after 190 ms with VDD up and 1 s after VDD falls.
    variable cells {
        lsup_x1 {
            ports {A Y VDD VDDH VSS}
            classes {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
            nets {a a@COPY@ y y@COPY@ vdd vdd vddh vddh vss 0}
            reads {up_check 85n up 95n off_check 1m off 10m}
            states {
                a_high {copy 0 read up check up_check words "A high with VDD up"}
                a_low {copy 1 read up check up_check words "A low with VDD up"}
                off_high {copy 0 read off check off_check words "VDD off after A high"}
                off_low {copy 1 read off check off_check words "VDD off after A low"}
            }
            copies {0 "the copy held high before power-down" 1 "the copy held low before power-down"}
            input_rail vdd
            template {@CELL@ device voltages in every input and power state
.include "@HEADER@"
.include "@NETLIST@"

* Gear with tighter tolerances, because default steps miss edge peaks by up to
* 37 mV and trapezoidal steps ring by a millivolt in the settled readings.
* These settings agree with fixed 0.5 ps steps within 5 mV.
.option method=gear reltol=1e-4 trtol=1

* SUPPLIES AND INPUTS
VDDH vddh 0 {vddh}
VDD vdd 0 pwl(0 {vdd} 100n {vdd} 200n 0 10m 0 10.0001m {vdd})
VS0 s0 0 pwl(0 0 5n 0 5.02n 1 25n 1 25.02n 0 45n 0 45.02n 1)
VS1 s1 0 pwl(0 1 5n 1 5.02n 0 25n 0 25.02n 1 45n 1 45.02n 0)
BA0 a0 0 v=v(@INPUT_RAIL@)*v(s0)
BA1 a1 0 v=v(@INPUT_RAIL@)*v(s1)

* CELLS
@INSTANCES@
C0 y0 0 45f
C1 y1 0 45f

.control
tran 0.1n 10.0003m 0 10u
@MEASURES@
quit
.endc
.end
}
        }

        lsdn_x1 {same_as lsup_x1 input_rail vddh}
        lsup_en_x1 {
            ports {A EN Y VDD VDDH VSS}
            classes {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
            nets {a a@COPY@ en en@COPY@ y y@COPY@ vdd vdd vddh vddh vss 0}
            reads {up_check 100m up 190m off_check 0.7 off 1.2}
            states {
                a_high {copy 0 read up check up_check words "A high with EN high and VDD up"}
                a_low {copy 1 read up check up_check words "A low with EN high and VDD up"}
                off_high {copy 0 read off check off_check words "VDD off after A high with EN high"}
                off_low {copy 1 read off check off_check words "VDD off after A low with EN high"}
                enable_low_high {copy 2 read up check up_check words "EN low with A high and VDD up"}
                enable_low_low {copy 3 read up check up_check words "EN low with A low and VDD up"}
                enable_low_off_high {copy 2 read off check off_check words "VDD off after A high with EN low"}
                enable_low_off_low {copy 3 read off check off_check words "VDD off after A low with EN low"}
            }
            copies {
                0 "the copy held high with EN high"
                1 "the copy held low with EN high"
                2 "the copy held high before EN fell"
                3 "the copy held low before EN fell"
            }
            template {@CELL@ device voltages in every input, enable and power state
.include "@HEADER@"
.include "@NETLIST@"

* Gear with tighter tolerances, as for lsup_x1. Steps of up to 1 ms keep the
* long quiet spans short, and every edge is a breakpoint. Against steps of up
* to 100 us, at tt and VDDH 3.6 V, the settled readings agree within 2 mV and
* the peaks within 1.1 mV.
.option method=gear reltol=1e-4 trtol=1

* SUPPLIES AND INPUTS
VDDH vddh 0 {vddh}
VDD vdd 0 pwl(0 {vdd} 200m {vdd} 200.0001m 0 1.2 0 1.2001 {vdd})
VS0 s0 0 pwl(0 0 5n 0 5.02n 1 25n 1 25.02n 0 45n 0 45.02n 1)
VS1 s1 0 pwl(0 1 5n 1 5.02n 0 25n 0 25.02n 1 45n 1 45.02n 0)
BA0 a0 0 v=v(vdd)*v(s0)
BA1 a1 0 v=v(vdd)*v(s1)
BA2 a2 0 v=v(vdd)*v(s0)
BA3 a3 0 v=v(vdd)*v(s1)
VEN0 en0 vddh 0
VEN1 en1 vddh 0
VEN2 en2 0 pwl(0 {vddh} 60n {vddh} 60.1n 0)
VEN3 en3 0 pwl(0 {vddh} 60n {vddh} 60.1n 0)

* CELLS
@INSTANCES@
C0 y0 0 45f
C1 y1 0 45f
C2 y2 0 45f
C3 y3 0 45f

.control
tran 0.1n 1.2003 0 1m
@MEASURES@
quit
.endc
.end
}
        }
    }
}

# NETLIST

# An entry may take another's states and deck with same_as, giving only what
# differs.
proc devices::cell_entry {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "no device-voltage states are written for cell $cell, only for [dict keys $cells]"
    }
    set entry [dict get $cells $cell]
    if {[dict exists $entry same_as]} {
        set entry [dict merge [dict get $cells [dict get $entry same_as]] [dict remove $entry same_as]]
    }
    return $entry
}

# Lengths are in metres with an optional SPICE scale, and come back in um.
proc devices::length_um {text where} {
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([munp]?)$} $text -> number scale]} {
        error "$where: length '$text' is not a number with a scale of m, u, n or p"
    }
    set um [expr {$number * [dict get {"" 1e6 m 1e3 u 1.0 n 1e-3 p 1e-6} [string tolower $scale]]}]
    if {$um <= 0} {
        error "$where: length '$text' is not positive"
    }
    return $um
}

proc devices::device {words where} {
    variable classes
    set first [lsearch -glob $words *=*]
    if {$first < 0} {
        set first [llength $words]
    }
    set positional [lrange $words 0 [expr {$first - 1}]]
    set name [lindex $words 0]
    set model [string tolower [lindex $positional end]]
    if {[llength $positional] < 2 || ![dict exists $classes $model]} {
        error "$where: $name is a '$model', which is none of [dict keys $classes]"
    }
    if {[llength $positional] != 6} {
        error "$where: $name has [expr {[llength $positional] - 2}] nodes, where a MOS device has drain, gate, source and bulk"
    }

    set parameters [dict create]
    foreach word [lrange $words $first end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            error "$where: $name has '$word', which is not key=value"
        }
        set key [string tolower $key]
        if {[dict exists $parameters $key]} {
            error "$where: $name gives $key twice"
        }
        dict set parameters $key $value
    }
    if {![dict exists $parameters l]} {
        error "$where: $name has no l"
    }

    lassign $positional -> drain gate source bulk
    return [dict create name $name class $model \
        drain [string tolower $drain] gate [string tolower $gate] \
        source [string tolower $source] bulk [string tolower $bulk] \
        spellings [list $drain $gate $source $bulk] \
        l [length_um [dict get $parameters l] "$where: $name"]]
}

# Only MOS devices, capacitors and resistors may stand inside the cell, so
# that a device of a class the bench does not know stops it.
proc devices::read_netlist {path cell} {
    set entry [cell_entry $cell]
    if {![file isfile $path]} {
        error "netlist $path not found"
    }

    set state outside
    set ports {}
    set devices {}
    set names [dict create]
    foreach pair [runs::numbered_lines [runs::read_file $path]] {
        lassign $pair number line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        set where "$path line $number"
        if {$state ne "inside"} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                if {$state eq "done"} {
                    error "$where: .subckt $cell is defined twice"
                }
                set ports [lrange $words 2 end]
                set state inside
            }
            continue
        }
        switch -glob -- $first {
            .ends {
                set state done
            }
            c* - r* {
                if {[llength $words] < 4} {
                    error "$where: cannot read '$line'"
                }
            }
            x* - m* {
                set device [device $words $where]
                set name [string tolower [dict get $device name]]
                if {[dict exists $names $name]} {
                    error "$where: device [dict get $device name] is named twice"
                }
                dict set names $name 1
                lappend devices $device
            }
            default {
                error "$where: cannot read '$line'"
            }
        }
    }

    switch -- $state {
        outside { error "netlist $path holds no .subckt $cell" }
        inside { error "netlist $path: .subckt $cell has no .ends" }
    }
    if {[string tolower $ports] ne [string tolower [dict get $entry ports]]} {
        error "netlist $path: .subckt $cell has ports \"$ports\", expected \"[dict get $entry ports]\""
    }
    set present [lsort -unique [lmap device $devices {dict get $device class}]]
    foreach class [dict get $entry classes] {
        if {$class ni $present} {
            error "netlist $path has no $class device, and $cell has some"
        }
    }
    set spellings [dict create]
    foreach word [concat $ports {*}[lmap device $devices {dict get $device spellings}]] {
        if {![dict exists $spellings [string tolower $word]]} {
            dict set spellings [string tolower $word] $word
        }
    }
    return [dict create cell $cell path $path ports $ports devices $devices spellings $spellings]
}

proc devices::spelled {circuit nets} {
    join [lmap net $nets {dict get $circuit spellings $net}] " and "
}

proc devices::nets {circuit} {
    set nets {}
    foreach device [dict get $circuit devices] {
        foreach terminal {drain gate source bulk} {
            set net [dict get $device $terminal]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

proc devices::short {device} {
    variable classes
    variable short_lengths
    set class [dict get $classes [dict get $device class]]
    if {[dict get $class oxide] ne "hv"} {
        return 0
    }
    return [expr {[dict get $device l] < [dict get $short_lengths [dict get $class type]] - 1e-6}]
}

# DECK

# The node each of the cell's nets is in one copy, with 0 for ground
proc devices::node {circuit copy net} {
    set entry [cell_entry [dict get $circuit cell]]
    set mapping [string map [list @COPY@ $copy] [dict get $entry nets]]
    if {[dict exists $mapping $net]} {
        return [dict get $mapping $net]
    }
    return x$copy.$net
}

proc devices::probe {circuit copy net} {
    set node [node $circuit $copy $net]
    if {$node eq "0"} {
        return ""
    }
    return "v($node)"
}

# Pairs of nets that some device has as gate and source, gate and drain, or
# drain and source, each once and in the order of the nets
proc devices::pairs {circuit} {
    set nets [nets $circuit]
    set pairs {}
    foreach device [dict get $circuit devices] {
        foreach {one two} {gate source gate drain drain source} {
            set pair [lsort -command [list order $nets] [list [dict get $device $one] [dict get $device $two]]]
            if {[lindex $pair 0] ne [lindex $pair 1] && $pair ni $pairs} {
                lappend pairs $pair
            }
        }
    }
    return $pairs
}

proc devices::order {nets one two} {
    expr {[lsearch -exact $nets $one] - [lsearch -exact $nets $two]}
}

proc devices::deck {circuit header netlist} {
    set cell [dict get $circuit cell]
    set entry [cell_entry $cell]
    set nets [nets $circuit]
    set names {}

    set instances {}
    foreach copy [dict keys [dict get $entry copies]] {
        set nodes {}
        foreach port [dict get $circuit ports] {
            lappend nodes [node $circuit $copy [string tolower $port]]
        }
        lappend instances "X$copy [join $nodes] $cell"
    }

    # Readings at settled points
    set measures {}
    set echoes {}
    foreach copy [dict keys [dict get $entry copies]] {
        dict for {read time} [dict get $entry reads] {
            foreach net $nets {
                set probe [probe $circuit $copy $net]
                if {$probe eq ""} {
                    continue
                }
                set name v${copy}_${read}_[lsearch -exact $nets $net]
                lappend measures "meas tran $name find $probe at=$time"
                lappend echoes "echo \"RESULT $name \$&$name\""
                lappend names $name
            }
        }
    }

    # Peaks over the whole transient
    foreach copy [dict keys [dict get $entry copies]] {
        foreach pair [pairs $circuit] {
            set terms {}
            foreach net $pair {
                set probe [probe $circuit $copy $net]
                if {$probe ne ""} {
                    lappend terms $probe
                }
            }
            set name p${copy}_[lsearch -exact $nets [lindex $pair 0]]_[lsearch -exact $nets [lindex $pair 1]]
            lappend measures "let $name = vecmax(abs([join $terms -]))"
            lappend echoes "echo \"RESULT $name \$&$name\""
            lappend names $name
        }
    }

    set rail [expr {[dict exists $entry input_rail] ? [dict get $entry input_rail] : "vdd"}]
    set text [runs::fill [dict get $entry template] [list \
        @CELL@ $cell @HEADER@ $header @NETLIST@ $netlist @INPUT_RAIL@ $rail \
        @INSTANCES@ [join $instances \n] \
        @MEASURES@ [join [concat $measures $echoes] \n]]]
    return [dict create deck devices.cir text $text names $names]
}

# READINGS

proc devices::check_settled {circuit results} {
    variable settle_tolerance
    set entry [cell_entry [dict get $circuit cell]]
    set nets [nets $circuit]
    dict for {state how} [dict get $entry states] {
        dict with how {}
        foreach net $nets {
            if {[probe $circuit $copy $net] eq ""} {
                continue
            }
            set index [lsearch -exact $nets $net]
            set moved [expr {abs([dict get $results v${copy}_${read}_$index] - [dict get $results v${copy}_${check}_$index])}]
            if {$moved > $settle_tolerance} {
                error [format "%s moved by %.4f V between %s and %s, so the state %s has not settled" \
                    [spelled $circuit [list $net]] $moved [dict get $entry reads $check] [dict get $entry reads $read] $words]
            }
        }
    }
}

# Node voltages in each state, and peaks for each pair of nets and copy
proc devices::readings {circuit results} {
    set entry [cell_entry [dict get $circuit cell]]
    set nets [nets $circuit]
    set readings [dict create]
    dict for {state how} [dict get $entry states] {
        set copy [dict get $how copy]
        set read [dict get $how read]
        foreach net $nets {
            set volts 0.0
            if {[probe $circuit $copy $net] ne ""} {
                set volts [dict get $results v${copy}_${read}_[lsearch -exact $nets $net]]
            }
            dict set readings $state $net $volts
        }
    }
    set peaks [dict create]
    foreach copy [dict keys [dict get $entry copies]] {
        foreach pair [pairs $circuit] {
            lassign $pair one two
            dict set peaks $copy $pair [dict get $results p${copy}_[lsearch -exact $nets $one]_[lsearch -exact $nets $two]]
        }
    }
    return [dict create states $readings peaks $peaks]
}

# The source is the diffusion at the lower potential of an NMOS and at the
# higher of a PMOS, because the extractor names drain and source in either
# order. Each entry is {quantity volts from to}.
proc devices::terminal_voltages {device volts} {
    variable classes
    set gate [dict get $device gate]
    set drain [dict get $device drain]
    set source [dict get $device source]
    set lower [expr {[dict get $volts $drain] < [dict get $volts $source]}]
    if {[dict get $classes [dict get $device class] type] eq "n" ? $lower : !$lower} {
        lassign [list $source $drain] drain source
    }
    set found {}
    foreach {quantity one two} [list VGS $gate $source VGD $gate $drain VDS $drain $source] {
        lappend found [list $quantity [expr {abs([dict get $volts $one] - [dict get $volts $two])}] $one $two]
    }
    return $found
}

# FIGURES

# Entries are {device volts where} so that bench::greatest reads the volts.
proc devices::entries {circuit readings oxide quantities {short_only 0}} {
    variable classes
    set entry [cell_entry [dict get $circuit cell]]
    set entries {}
    foreach device [dict get $circuit devices] {
        if {[dict get $classes [dict get $device class] oxide] ne $oxide || ($short_only && ![short $device])} {
            continue
        }
        dict for {state volts} [dict get $readings states] {
            foreach found [terminal_voltages $device $volts] {
                lassign $found quantity value one two
                if {$quantity in $quantities} {
                    lappend entries [list $device $value "$quantity between [spelled $circuit [list $one $two]], [dict get $entry states $state words]"]
                }
            }
        }
    }
    return $entries
}

proc devices::peak_entries {circuit readings oxide} {
    variable classes
    set entry [cell_entry [dict get $circuit cell]]
    set entries {}
    foreach device [dict get $circuit devices] {
        if {[dict get $classes [dict get $device class] oxide] ne $oxide} {
            continue
        }
        dict for {copy words} [dict get $entry copies] {
            foreach {one two} {gate source gate drain drain source} {
                set pair [lsort -command [list order [nets $circuit]] [list [dict get $device $one] [dict get $device $two]]]
                if {[lindex $pair 0] eq [lindex $pair 1]} {
                    continue
                }
                lappend entries [list $device [dict get $readings peaks $copy $pair] "between [spelled $circuit $pair], in $words"]
            }
        }
    }
    return $entries
}

proc devices::short_count {circuit} {
    variable classes
    set count 0
    foreach device [dict get $circuit devices] {
        if {[dict get $classes [dict get $device class] oxide] eq "hv" && [short $device]} {
            incr count
        }
    }
    return $count
}

# Each figure is {name volts device where}, or {name "" "" why} where no
# device of its kind exists.
proc devices::figures {circuit readings} {
    set figures {}
    foreach {name entries} [list \
        lv_max_v [entries $circuit $readings lv {VGS VGD VDS}] \
        hv_max_v [entries $circuit $readings hv {VGS VGD VDS}] \
        hv_short_gate_max_v [entries $circuit $readings hv VGS 1] \
        lv_peak_v [peak_entries $circuit $readings lv] \
        hv_peak_v [peak_entries $circuit $readings hv]] {
        if {[llength $entries] == 0} {
            lappend figures [list $name "" "" "no device of its kind in [dict get $circuit cell]"]
            continue
        }
        lassign [bench::greatest $entries] device volts where
        lappend figures [list $name $volts $device $where]
    }
    return $figures
}

proc devices::describe {device} {
    format "%s (%s, L %.3g um)" [dict get $device name] [dict get $device class] [dict get $device l]
}

# RUN

proc devices::measure {cell header netlist root} {
    foreach {what path} [list header $header netlist $netlist] {
        if {![file isfile $path]} {
            error "$what $path not found"
        }
    }
    set circuit [read_netlist $netlist $cell]
    set task [runs::Single new [deck $circuit [file normalize $header] [file normalize $netlist]]]
    set counts [runs::run_pool [list $task] [runs::prepare_workers $root 1] 1]
    set results [$task results]
    check_settled $circuit $results
    set readings [readings $circuit $results]
    return [dict create circuit $circuit readings $readings \
        figures [figures $circuit $readings] counts $counts]
}

proc devices::table {circuit readings} {
    set lines [list [format "%-8s %-14s %8s  %-10s %8s %8s %8s" device class l_um state VGS VGD VDS]]
    foreach device [dict get $circuit devices] {
        dict for {state volts} [dict get $readings states] {
            set values [lmap found [terminal_voltages $device $volts] {format %.4f [lindex $found 1]}]
            lappend lines [format "%-8s %-14s %8.3f  %-10s %8s %8s %8s" \
                [dict get $device name] [dict get $device class] [dict get $device l] $state {*}$values]
        }
    }
    return "[join $lines \n]\n"
}

proc devices::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# MAIN

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    bench::main {
        if {[llength $argv] != 1} {
            error "usage: tclsh benches/device_voltages.tcl CELL"
        }
        set root [file join [devices::environment SIGNOFF_DIR] devices]
        set measured [devices::measure [lindex $argv 0] [devices::environment SIGNOFF_HEADER] \
            [devices::environment SIGNOFF_NETLIST] $root]
        dict with measured {}
        runs::write_file [file join $root voltages.txt] [devices::table $circuit $readings]

        foreach figure $figures {
            lassign $figure name volts
            if {$volts ne ""} {
                bench::figure $name $volts
            }
        }
        bench::figure hv_short_devices [devices::short_count $circuit]
        foreach figure $figures {
            lassign $figure name volts device where
            if {$volts eq ""} {
                puts "$name not given: $where"
            } else {
                puts "$name from [devices::describe $device], $where"
            }
        }
        puts [runs::run_summary $counts 1]
    }
}
