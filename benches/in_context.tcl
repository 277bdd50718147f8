source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Each cell with its ports in order and their roles, the arc's input and
# output, and the latch nodes that are high and low with A low. lsup_en_x1's
# EN is tied to VDDH, so that its arcs from A are read with EN high.
set cells {
    lsup_x1 {ports {A Y VDD VDDH VSS} roles {a y vdd vddh vss} input A output Y seeds {n1 n2}}
    lsup_en_x1 {ports {A EN Y VDD VDDH VSS} roles {a vddh y vdd vddh vss} input A output Y seeds {n1 n2}}
}
set driver_ports {X A VDD VSS}

bench::main {
    if {[llength $argv] != 2 || ![dict exists $cells [lindex $argv 0]]} {
        error "usage: tclsh benches/in_context.tcl CELL LIBERTY, with CELL one of [dict keys $cells]"
    }
    lassign $argv cell liberty_path
    dict with cells $cell {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VDDH SIGNOFF_TEMP PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }

    # INPUTS
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    bench::read_text $header header
    runs::check_subcircuit $netlist $cell $ports $seeds
    foreach {-> driver} [dict get $bench::context drivers] {
        runs::check_subcircuit $stdcells $driver $driver_ports {}
    }

    # LIBERTY
    # The library must be the corner's, so its rails and temperature are
    # compared with the ones signoff gives this run.
    set arcs [bench::liberty_arcs $liberty_path $cell $input $output]
    foreach {name setting} {VDD SIGNOFF_VDD VDDH SIGNOFF_VDDH} {
        if {![dict exists $arcs voltages $name] || ![runs::number $env($setting)]
            || abs([dict get $arcs voltages $name] - $env($setting)) > 1e-6} {
            error "$liberty_path is not for this corner: its $name is [expr {[dict exists $arcs voltages $name] ? "[dict get $arcs voltages $name] V" : "missing"}], and $setting is $env($setting)"
        }
    }
    if {![runs::number $env(SIGNOFF_TEMP)] || abs([dict get $arcs temperature] - $env(SIGNOFF_TEMP)) > 1e-6} {
        error "$liberty_path is not for this corner: its nom_temperature is [dict get $arcs temperature], and SIGNOFF_TEMP is $env(SIGNOFF_TEMP)"
    }

    # RUN
    set task [runs::Single new [dict create \
        deck in_context.cir \
        text [bench::context_deck "$cell driven by kit buffers" [list $header $netlist $stdcells] $cell $seeds $roles] \
        names [bench::context_names]]]
    set folders [runs::prepare_workers [file join $env(SIGNOFF_DIR) in_context] 1]
    runs::run_pool [list $task] $folders 1

    # FIGURES
    dict for {name value} [bench::context_figures [$task results] $arcs] {
        bench::figure $name $value
    }
}
