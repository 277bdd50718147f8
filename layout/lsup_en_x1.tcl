set here [file dirname [file normalize [info script]]]
source [file join $here template.tcl]
source [file join $here devices.tcl]
source [file join $here lsup_core.tcl]

set cell lsup_en_x1
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build"}]

set width [template::begin $cell [dict get [lsup::size $cell] sites]]
set core [lsup::core $cell $width]
set y_pin [lsup::output $cell $core]

# PINS
template::pin A m1 {*}[dict get $core a_pin] input signal
template::pin EN m1 {*}[dict get $core en_pin] input signal
template::pin Y m1 {*}$y_pin output signal
template::supply_pins

template::finish $cell [file join $out gds] [file join $out lef]
quit -noprompt
