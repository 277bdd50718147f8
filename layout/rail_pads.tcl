# OpenROAD sends Tcl's stderr channel to its log on stdout, so we open the
# process's own stderr to keep failures apart from the log.
proc fail {message} {
    set channel [open /dev/stderr a]
    puts $channel "rail_pads: $message"
    close $channel
    exit 1
}

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc um {value} {
    return [format %.3f [expr {double($value) / $::dbu}]]
}

# PATHS
if {[setting FLOW_HOME ""] eq "" && [setting RAIL_PADS_PLATFORM ""] eq ""} {
    fail "neither FLOW_HOME nor RAIL_PADS_PLATFORM is set"
}
set root [file dirname [file dirname [file normalize [info script]]]]
set platform [setting RAIL_PADS_PLATFORM [file join [setting FLOW_HOME ""] platforms ihp-sg13g2]]
set pdn [setting RAIL_PADS_PDN [file join $platform pdn.tcl]]
set out [setting RAIL_PADS_OUT [file join $root tests fixtures rail_pads.txt]]
set tech_lef [file join $platform lef sg13g2_tech.lef]
set cell_lef [file join $platform lef sg13g2_stdcell.lef]
set site_lef [file join $root lef site.lef]
set tracks [file join $platform make_tracks.tcl]
foreach path [list $tech_lef $cell_lef $site_lef $tracks $pdn] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# TRIAL FLOORPLAN
read_lef $tech_lef
read_lef $cell_lef
read_lef $site_lef

# initialize_floorplan needs a linked design, so we link an empty module.
set channel [file tempfile netlist .v]
puts $channel "module trial; endmodule"
close $channel
read_verilog $netlist
file delete $netlist
link_design trial

# The core's bottom is three double rows up. It is eight double rows tall,
# because pdngen rejects five for the platform's TopMetal2 stripes (PDN-0185).
# Its width puts two VSS and one VDD TopMetal1 stripe over every double row, and
# the margin holds the ring.
initialize_floorplan -die_area {0 0 148.8 105.84} -core_area {24 22.68 124.8 83.16} \
    -site CoreSite -additional_sites DoubleSite
source $tracks

# PLATFORM PDN
if {[catch {source $pdn; pdngen} message]} {
    fail "the PDN from $pdn failed: $message"
}

# RAILS AND PADS
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set layers {Metal2 Metal3 Metal4 Metal5}
set rails {}
set pads {}
foreach net_name {VDD VSS} {
    set net [$block findNet $net_name]
    if {$net eq "NULL"} {
        fail "the PDN made no $net_name net"
    }
    foreach swire [$net getSWires] {
        foreach box [$swire getWires] {
            set x 0
            set y 0
            set shapes [list $box]
            if {[$box isVia]} {
                lassign [$box getViaXY] x y
                set via [$box getBlockVia]
                if {$via eq "NULL"} {
                    set via [$box getTechVia]
                }
                set shapes [$via getBoxes]
            }
            foreach shape $shapes {
                set layer [[$shape getTechLayer] getName]
                set rectangle [list $net_name $layer \
                    [expr {[$shape xMin] + $x}] [expr {[$shape yMin] + $y}] \
                    [expr {[$shape xMax] + $x}] [expr {[$shape yMax] + $y}]]
                if {$layer eq "Metal1" && [$box getWireShapeType] eq "FOLLOWPIN"} {
                    lappend rails $rectangle
                } elseif {$layer in $layers} {
                    lappend pads $rectangle
                }
            }
        }
    }
}

# DOUBLE ROWS
set rows {}
foreach row [$block getRows] {
    if {[[$row getSite] getName] eq "DoubleSite"} {
        lappend rows [$row getBBox]
    }
}
if {[llength $rows] == 0} {
    fail "the trial floorplan has no DoubleSite rows"
}
set middle [expr {round(3.78 * $dbu)}]
set height [expr {round(7.56 * $dbu)}]

# A rail shared by two double rows is the top of one and the bottom of the
# next, so its pads are counted for both.
set found [dict create]
foreach pad $pads {
    lassign $pad net layer x0 y0 x1 y1
    foreach rail $rails {
        lassign $rail rail_net - rail_x0 rail_y0 rail_x1 rail_y1
        if {$rail_net ne $net || $x1 <= $rail_x0 || $x0 >= $rail_x1 || $y1 <= $rail_y0 || $y0 >= $rail_y1} {
            continue
        }
        foreach row $rows {
            if {$x1 <= [$row xMin] || $x0 >= [$row xMax]} {
                continue
            }
            set bottom [$row yMin]
            set centre [expr {($rail_y0 + $rail_y1) / 2 - $bottom}]
            if {$centre ni [list 0 $middle $height]} {
                continue
            }
            set key [list $net $centre $layer]
            set low [expr {$y0 - $bottom}]
            set high [expr {$y1 - $bottom}]
            set width [expr {$x1 - $x0}]
            if {[dict exists $found $key]} {
                lassign [dict get $found $key] old_low old_high old_width
                set low [expr {min($low, $old_low)}]
                set high [expr {max($high, $old_high)}]
                set width [expr {max($width, $old_width)}]
            }
            dict set found $key [list $low $high $width]
        }
    }
}

# CHECKS
set expected {}
foreach layer $layers {
    foreach {net centre} [list VSS 0 VDD $middle VSS $height] {
        lappend expected [list $net $centre $layer]
    }
}
set problems {}
foreach key $expected {
    lassign $key net centre layer
    if {![dict exists $found $key]} {
        lappend problems "no $layer pad on the $net rail at [um $centre] um in any double row"
    }
}
foreach key [dict keys $found] {
    lassign $key net centre layer
    if {$key ni $expected} {
        lappend problems "a $layer pad on a $net rail at [um $centre] um, where the double row has no $net rail"
    }
}
if {[llength $problems] > 0} {
    fail [join $problems "\nrail_pads: "]
}

# FIXTURE
set lines [list \
    "# Generated by layout/rail_pads.tcl from the ihp-sg13g2 platform's PDN on a trial floorplan; rerun it with make rail_pads, never edit it." \
    "# rail centre layer bottom top width"]
foreach key $expected {
    lassign $key net centre layer
    lassign [dict get $found $key] low high width
    lappend lines "$net [um $centre] $layer [um $low] [um $high] [um $width]"
}
file mkdir [file dirname $out]
set channel [open $out.part w]
puts $channel [join $lines \n]
close $channel
file rename -force $out.part $out
puts "rail_pads: [llength $pads] shapes on Metal2 to Metal5 beside [llength $rails] rails over [llength $rows] double rows, written to $out"
