namespace eval device {
    variable end_extension 0.34
    variable shared_extension 0.38
    variable endcap 0.18
    variable layers {
        lvn {ndiff ndc}
        lvp {pdiff pdc}
        hvn {hvndiff hvndc}
        hvp {hvpdiff hvpdc}
    }
}

# Transistor with vertical gates. The active area starts at (x, y), the
# width runs up the page, and diffusion columns alternate with gates.
# Returns a dict with the active box, the column centres and the gate spans.
proc device::mos {kind x y width length fingers {contacts {}}} {
    variable end_extension
    variable shared_extension
    variable endcap
    variable layers

    lassign [dict get $layers $kind] diffusion contact
    set active_width [expr {2 * $end_extension + $fingers * $length + ($fingers - 1) * $shared_extension}]
    template::rect $diffusion $x $y [expr {$x + $active_width}] [expr {$y + $width}]

    # Gates
    set gates {}
    set gate_x [expr {$x + $end_extension}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        template::rect poly $gate_x [expr {$y - $endcap}] [expr {$gate_x + $length}] [expr {$y + $width + $endcap}]
        lappend gates [list $gate_x [expr {$gate_x + $length}]]
        set gate_x [expr {$gate_x + $length + $shared_extension}]
    }

    # Diffusion columns
    set columns [list [expr {$x + 0.15}]]
    foreach gate $gates {
        lappend columns [expr {[lindex $gate 1] + 0.19}]
    }
    lset columns end [expr {$x + $active_width - 0.15}]
    if {$contacts eq {}} {
        set contacts [list [list [expr {$y + 0.07}] [expr {$y + $width - 0.07}]]]
    }
    foreach column $columns {
        foreach span $contacts {
            lassign $span bottom top
            template::contact_column $contact $column $bottom $top
            template::rect m1 [expr {$column - 0.08}] [expr {$bottom - 0.05}] [expr {$column + 0.08}] [expr {$top + 0.05}]
        }
    }

    return [dict create \
        box [list $x $y [expr {$x + $active_width}] [expr {$y + $width}]] \
        columns $columns gates $gates]
}

# Poly pad with one contact, joined to a gate by a poly strap
proc device::gate_contact {x y} {
    template::rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    template::rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    template::rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc device::width {fingers length} {
    variable end_extension
    variable shared_extension
    return [expr {2 * $end_extension + $fingers * $length + ($fingers - 1) * $shared_extension}]
}
