set here [file dirname [file normalize [info script]]]
source [file join $here template.tcl]
source [file join $here devices.tcl]
source [file join $here lsdn_core.tcl]

set cell lsdn_x1
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build"}]

set width [template::begin $cell [dict get [lsdn::size $cell] sites]]
set pins [lsdn::core $cell $width]

# PINS
template::pin A m1 {*}[dict get $pins a_pin] input signal
template::pin Y m1 {*}[dict get $pins y_pin] output signal
template::supply_pins high

template::finish $cell [file join $out gds] [file join $out lef]
quit -noprompt
