source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
# The netlist step names the sizes it wrote, which a test may put outside build/
if {[info exists env(TAIRO_SIZES)]} {
  source $env(TAIRO_SIZES)
} else {
  source [file join [file dirname [info script]] .. build xschem sizes.tcl]
}
