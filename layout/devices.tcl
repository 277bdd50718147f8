namespace eval device {
    variable contact_to_gate 0.11 ;# Cnt.f
    variable poly_contact_to_diffusion 0.14 ;# Cnt.e
    variable endcap 0.18 ;# Gat.c
    variable poly_to_diffusion 0.07 ;# Gat.d
    variable layers {
        lvn {ndiff ndc}
        lvp {pdiff pdc}
        hvn {hvndiff hvndc}
        hvp {hvpdiff hvpdc}
    }
}

# DIFFUSION OFFSETS

# From the diffusion's end to the first gate
proc device::end_extension {} {
    variable contact_to_gate
    expr {$template::contact_enclosure + $template::contact + $contact_to_gate}
}

# Between two gates that share a contacted column
proc device::shared_extension {} {
    variable contact_to_gate
    expr {$template::contact + 2 * $contact_to_gate}
}

# From the diffusion's end to the centre of its contact column
proc device::column_offset {} {
    expr {$template::contact_enclosure + $template::contact / 2.0}
}

# From a gate's edge to the centre of the next contact column
proc device::gate_to_column {} {
    variable contact_to_gate
    expr {$contact_to_gate + $template::contact / 2.0}
}

proc device::width {fingers length} {
    expr {2 * [end_extension] + $fingers * $length + ($fingers - 1) * [shared_extension]}
}

# TRANSISTORS

# Transistor with vertical gates. The active area starts at (x, y), the
# width runs up the page, and diffusion columns alternate with gates.
# Returns a dict with the active box, the column centres and the gate spans.
proc device::mos {kind x y width length fingers {contacts {}}} {
    variable endcap
    variable layers

    lassign [dict get $layers $kind] diffusion contact
    set active_width [device::width $fingers $length]
    template::rect $diffusion $x $y [expr {$x + $active_width}] [expr {$y + $width}]

    # Gates
    set gates {}
    set gate_x [expr {$x + [end_extension]}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        template::rect poly $gate_x [expr {$y - $endcap}] [expr {$gate_x + $length}] [expr {$y + $width + $endcap}]
        lappend gates [list $gate_x [expr {$gate_x + $length}]]
        set gate_x [expr {$gate_x + $length + [shared_extension]}]
    }

    # Diffusion columns
    set columns [list [expr {$x + [column_offset]}]]
    foreach gate $gates {
        lappend columns [expr {[lindex $gate 1] + [gate_to_column]}]
    }
    set enclosure $template::contact_enclosure
    if {$contacts eq {}} {
        set contacts [list [list [expr {$y + $enclosure}] [expr {$y + $width - $enclosure}]]]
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

# Poly pad with one contact, and its Metal1
proc device::gate_contact {x y} {
    template::rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    template::rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    template::rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
