# KIT
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: PDK_ROOT is not set"
  exit 1
}

# The kit's xschemrc builds its paths from env(PDK), so set it here: a PDK left over for another kit breaks them.
set env(PDK) ihp-sg13g2

# xschem carries on after an error in an rc file and exits 0 with a netlist that lacks the settings below, so stop here instead.
if {[catch {source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc} message]} {
  puts stderr "xschemrc: $message"
  exit 1
}

# LIBRARY
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# NETLIST
set netlist_type spice
set top_is_subckt 1
set lvs_netlist 0
set spiceprefix 1
