source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char runs.tcl]

# Each cell beside the kit's nearest cell, with the roles of their ports, the
# latch nodes that are high and low with A low, and the rails of A and Y.
# lsdn_x1's latch needs no seeds, because A low sets it at the operating point.
# lsup_en_x1's EN is tied to its own VDDH, so that it compares as a level
# shifter.
set cells {
    lsup_x1 {
        ports {A Y VDD VDDH VSS} roles {a y vdd vddh vss} seeds {n1 n2}
        rails {a vdd y vddh} latch_peaks 1
        kit sg13g2_LevelUp kit_cell sg13g2_LevelUp
        kit_ports {vdd iovdd vss i o} kit_roles {vdd vddh vss a y} kit_seeds {lvld_n lvld}
    }
    lsdn_x1 {
        ports {A Y VDD VDDH VSS} roles {a y vdd vddh vss} seeds {}
        rails {a vddh y vdd} latch_peaks 0
        kit sg13g2_LevelDown kit_cell leveldown_inverters
        kit_ports {vdd vss padres core} kit_roles {vdd vss a y} kit_seeds {}
        kit_part {
            devices {Xn_hvinv Xp_hvinv Xn_lvinv Xp_lvinv}
            nets {vdd vss padres padres_n core}
        }
    }
    lsup_en_x1 {
        ports {A EN Y VDD VDDH VSS} roles {a vddh y vdd vddh vss} seeds {n1 n2}
        rails {a vdd y vddh} latch_peaks 1
        kit sg13g2_LevelUp kit_cell sg13g2_LevelUp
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
    set lef [file join lef $cell.lef]
    set kit_io [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io]
    set kit_gds [file join $kit_io gds sg13g2_io.gds]
    set folder [file join $env(SIGNOFF_DIR) kit_comparison]
    bench::read_text $header header
    runs::check_subcircuit $netlist $cell $ports $seeds
    bench::read_text $lef LEF

    # Magic cannot extract sg13g2_LevelDown, whose vss and iovss both tap the
    # substrate, so its inverter pair is taken from the kit's schematic.
    if {[info exists kit_part]} {
        file mkdir $folder
        set kit_netlist [file join [file normalize $folder] $kit_cell.spice]
        runs::write_file $kit_netlist [bench::kit_part [file join $kit_io spice sg13g2_io.spi] $kit \
            [dict get $kit_part devices] $kit_cell $kit_ports [dict get $kit_part nets]]
    } else {
        set kit_netlist [file normalize [file join build extracted $kit.spice]]
    }
    runs::check_subcircuit $kit_netlist $kit_cell $kit_ports $kit_seeds

    # RUN
    set sides [list \
        [dict create prefix "" cell $cell roles $roles seeds $seeds] \
        [dict create prefix kit_ cell $kit_cell roles $kit_roles seeds $kit_seeds]]
    set names [bench::comparison_names {"" kit_}]
    if {$latch_peaks} {
        lappend names {*}[bench::latch_names {"" kit_}]
    }
    set task [runs::Single new [dict create \
        deck comparison.cir \
        text [bench::comparison_deck "$cell beside $kit into 45 fF" [list $header $netlist $kit_netlist] $sides $rails] \
        names $names]]
    set folders [runs::prepare_workers $folder 1]
    runs::run_pool [list $task] $folders 1
    set results [$task results]
    set figures [dict merge [bench::comparison_figures $results ""] [bench::comparison_figures $results kit_]]
    set printed {area_um2 kit_area_um2 rise_ns kit_rise_ns fall_ns kit_fall_ns energy_pj kit_energy_pj}
    if {$latch_peaks} {
        dict set figures latch_peak_v [bench::latch_peak $results ""]
        dict set figures kit_latch_peak_v [bench::latch_peak $results kit_]
        lappend printed latch_peak_v kit_latch_peak_v
    }

    # AREAS
    # The kit cell has no LEF macro and no boundary, so its area is the box
    # around all of its layers in the kit's GDS, its NWell included, and the
    # whole cell's even where only a part of it is simulated.
    dict set figures area_um2 [runs::lef_area $lef $cell]
    dict set figures kit_area_um2 [bench::gds_area $kit_gds $kit]

    # FIGURES
    foreach name $printed {
        bench::figure $name [dict get $figures $name]
    }
}
