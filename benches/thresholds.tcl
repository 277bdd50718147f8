source [file join [file dirname [info script]] lib.tcl]

# The deck reads A where Y first rises through 10% of VDD and last through 90%
# on the way up, and where Y first falls through 90% and last through 10% on
# the way down. Below the lower of the two 10% readings Y reads 0 both ways,
# and above the higher of the two 90% readings it reads 1 both ways.
bench::main {
    set crossings {zero_rising one_rising one_falling zero_falling}
    set results [bench::results [bench::run_log] [concat {rail top y_start y_top y_end} $crossings]]
    dict with results {}
    if {$rail <= 0} {
        error "VDD reads $rail V"
    }
    if {$top <= 0} {
        error "A reads $top V at the top of its ramp"
    }

    # Y at each end of the ramp
    foreach {name level where} [list \
        y_start low "with A at 0 V before the ramp" \
        y_top high "with A at [format %.4g $top] V at the top of the ramp" \
        y_end low "with A back at 0 V after the ramp"] {
        bench::held "Y $where" [set $name] $rail $level
    }

    # Crossings on the ramp
    foreach name $crossings {
        if {[set $name] < 0 || [set $name] > $top} {
            error [format "A reads %.6g V at %s, outside the ramp from 0 to %.6g V" [set $name] $name $top]
        }
    }
    foreach direction {rising falling} {
        if {[set zero_$direction] > [set one_$direction]} {
            error [format "Y %s reads 0 up to %.6g V and 1 from %.6g V, which cannot both hold" \
                $direction [set zero_$direction] [set one_$direction]]
        }
    }

    # Both directions
    foreach name $crossings {
        bench::figure ${name}_v [set $name]
    }
    bench::figure read_zero_v [lindex [bench::least [list [list rising $zero_rising] [list falling $zero_falling]]] 1]
    bench::figure read_one_v [lindex [bench::greatest [list [list rising $one_rising] [list falling $one_falling]]] 1]
}
