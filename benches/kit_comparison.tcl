source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char runs.tcl]

# Each cell beside the kit's nearest cell, with the roles of their ports and
# the latch nodes that are high and low with A low. lsup_en_x1's EN is tied
# to its own VDDH, so that it compares as a level shifter.
set cells {
    lsup_x1 {
        ports {A Y VDD VDDH VSS} roles {a y vdd vddh vss} seeds {n1 n2}
        kit sg13g2_LevelUp
        kit_ports {vdd iovdd vss i o} kit_roles {vdd vddh vss a y} kit_seeds {lvld_n lvld}
    }
    lsup_en_x1 {
        ports {A EN Y VDD VDDH VSS} roles {a vddh y vdd vddh vss} seeds {n1 n2}
        kit sg13g2_LevelUp
        kit_ports {vdd iovdd vss i o} kit_roles {vdd vddh vss a y} kit_seeds {lvld_n lvld}
    }
}

bench::main {
    if {[llength $argv] != 1 || ![dict exists $cells [lindex $argv 0]]} {
        error "usage: tclsh benches/kit_comparison.tcl CELL, with CELL one of [dict keys $cells]"
    }
    set cell [lindex $argv 0]
    dict with cells $cell {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }

    # INPUTS
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set kit_netlist [file normalize [file join build extracted $kit.spice]]
    set lef [file join lef $cell.lef]
    set kit_gds [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io gds sg13g2_io.gds]
    bench::read_text $header header
    runs::check_subcircuit $netlist $cell $ports $seeds
    runs::check_subcircuit $kit_netlist $kit $kit_ports $kit_seeds
    bench::read_text $lef LEF

    # RUN
    set sides [list \
        [dict create prefix "" cell $cell roles $roles seeds $seeds] \
        [dict create prefix kit_ cell $kit roles $kit_roles seeds $kit_seeds]]
    set task [runs::Single new [dict create \
        deck comparison.cir \
        text [bench::comparison_deck "$cell beside $kit into 45 fF" [list $header $netlist $kit_netlist] $sides] \
        names [concat [bench::comparison_names {"" kit_}] [bench::latch_names {"" kit_}]]]]
    set folders [runs::prepare_workers [file join $env(SIGNOFF_DIR) kit_comparison] 1]
    runs::run_pool [list $task] $folders 1
    set results [$task results]
    set figures [dict merge [bench::comparison_figures $results ""] [bench::comparison_figures $results kit_]]
    dict set figures latch_peak_v [bench::latch_peak $results ""]
    dict set figures kit_latch_peak_v [bench::latch_peak $results kit_]

    # AREAS
    # The kit cell has no LEF macro and no boundary, so its area is the box
    # around all of its layers in the kit's GDS, its NWell included.
    dict set figures area_um2 [runs::lef_area $lef $cell]
    dict set figures kit_area_um2 [bench::gds_area $kit_gds $kit]

    # FIGURES
    foreach name {area_um2 kit_area_um2 rise_ns kit_rise_ns fall_ns kit_fall_ns energy_pj kit_energy_pj
            latch_peak_v kit_latch_peak_v} {
        bench::figure $name [dict get $figures $name]
    }
}
