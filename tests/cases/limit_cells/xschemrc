if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: PDK_ROOT is not set, the sky130A symbols cannot be found"
}
source $::env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# the cells' own symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
