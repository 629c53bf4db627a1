* Readout core with the row-line cascode, keeper and either gain-setting form
.subckt core vdd vss pix ref row vkeep ibias col_n col_out tail
XM3 d3 pix cs vss sky130_fd_pr__nfet_01v8 w=50 l=8 m=8 mult=8
XM4 d4 ref cs vss sky130_fd_pr__nfet_01v8 w=50 l=8 m=8 mult=8
XM3c col_out row d3 vss sky130_fd_pr__nfet_01v8 w={wcas} l={lcas} m=1 mult=1
XM4c col_n row d4 vss sky130_fd_pr__nfet_01v8 w={wcas} l={lcas} m=1 mult=1
XM5 cs row tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
XMk cs vkeep tail vss sky130_fd_pr__nfet_01v8 w=0.55 l=20
XMt tail tg vss vss sky130_fd_pr__nfet_01v8 w=10 l=8
XMb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=5 mult=5
XMs tg ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XMq pg ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XM8 vdd col_n tg vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=8 mult=8
XMp pg pg vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lload}
XM6 col_n pg vdd vdd sky130_fd_pr__pfet_01v8 w={wload} l={lload} m={mload} mult={mload}
XM7 col_out pg vdd vdd sky130_fd_pr__pfet_01v8 w={wload} l={lload} m={mload} mult={mload}
XMc vss col_n vss vss sky130_fd_pr__nfet_01v8 w=30 l=10 m=8 mult=8
* Differential conductance: two pfet diodes from col_out and col_n to x, x sunk by Mg
.include option.inc
.ends
