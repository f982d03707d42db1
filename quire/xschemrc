# quire's xschem setup, passed as --rcfile so that nothing is read from HOME

# kit location
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {}} {
  set PDK_ROOT $env(PDK_ROOT)
} else {
  set PDK_ROOT /opt/pdk
}
set PDK sky130A

# symbol libraries
# The kit folder resolves sky130_fd_pr/*.sym, xschem's devices folder resolves ipin.sym and lab_pin.sym,
# and its parent resolves devices/*.sym. The user library under ~/.xschem is left out on purpose.
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
append XSCHEM_LIBRARY_PATH :${PDK_ROOT}/${PDK}/libs.tech/xschem

# netlisting
set netlist_type spice
set spiceprefix 1
set top_is_subckt 1
set lvs_netlist 0
set flat_netlist 0
