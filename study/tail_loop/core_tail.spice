.subckt core_tail vdd vss pix ref row ibias col_n col_out gate8
XM3 col_out pix cs vss sky130_fd_pr__nfet_01v8 w=50 l=8 m=8
XM4 col_n ref cs vss sky130_fd_pr__nfet_01v8 w=50 l=8 m=8
XM5 cs row tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
XMt tail tg vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={nft}
XMb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=5
XMs tg ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XMq pg ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XM8 vdd gate8 tg vss sky130_fd_pr__nfet_01v8 w=10 l={l8} m={w8/10}
XMp pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 nf=1
XM6 col_n pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 m=2
XM7 col_out pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 m=2
XMc vss col_n vss vss sky130_fd_pr__nfet_01v8 w=30 l={lc} m={wc/30}
.ends
