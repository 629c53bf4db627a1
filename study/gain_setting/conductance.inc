XPa x x col_out vdd sky130_fd_pr__pfet_01v8 w={wg} l={lg}
XPb x x col_n vdd sky130_fd_pr__pfet_01v8 w={wg} l={lg}
Vx x xs 0
XMg xs ibias vss vss sky130_fd_pr__nfet_01v8 w={wsink} l={lsink} m={msink} mult={msink}
