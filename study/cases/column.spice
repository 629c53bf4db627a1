* CORE SPLIT INTO ROW AND COLUMN PARTS
* Same devices and sizes as core.spice, so that several rows share one column.
* Every column takes gate8, the gate of M8. Tie it to col_n, or open the
* level loop there. cc is a compensation capacitor from col_n to lsh.

.subckt pair vss pix ref row tail col_n col_out
XM3 col_out pix cs vss sky130_fd_pr__nfet_01v8 w=400 l=8 nf=8
XM4 col_n ref cs vss sky130_fd_pr__nfet_01v8 w=400 l=8 nf=8
XM5 cs row tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends

.subckt column vdd vss ibias tail col_n col_out gate8 cc=1e-18
XMt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=10
XMb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5
XMs lsh ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XM8 vdd gate8 lsh vss sky130_fd_pr__nfet_01v8 w=10 l=2
XM6 col_n lsh vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4
XM7 col_out lsh vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4
Cc col_n lsh {cc}
.ends

* COLUMN WITH NFET CASCODES
* The pair drains d3 and d4 are column lines. The cascode gate sits on a diode
* stacked over the mirror diode, so the bias costs no extra current.
.subckt column_cascode vdd vss ibias tail col_n col_out gate8 d3 d4 cc=1e-18 wc=10 lc=2
XMt tail bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=10
XMb bias bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5
XMd ibias ibias bias vss sky130_fd_pr__nfet_01v8 w={wc} l={lc}
XMs lsh bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XM8 vdd gate8 lsh vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMc3 col_out ibias d3 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc}
XMc4 col_n ibias d4 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc}
XM6 col_n lsh vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4
XM7 col_out lsh vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4
Cc col_n lsh {cc}
.ends

* COLUMN WITH CASCODES AND GAIN SINKS
* Two nfet sinks on col_out and col_n, whose output resistance takes over
* the part that M3 and M4 played in the gain.
.subckt column_cascode_sink vdd vss ibias tail col_n col_out gate8 d3 d4 cc=1e-18 wc=10 lc=2 wx=1 lx=2
XMt tail bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=10
XMb bias bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5
XMd ibias ibias bias vss sky130_fd_pr__nfet_01v8 w={wc} l={lc}
XMs lsh bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XM8 vdd gate8 lsh vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMc3 col_out ibias d3 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc}
XMc4 col_n ibias d4 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc}
XMx3 col_out bias vss vss sky130_fd_pr__nfet_01v8 w={wx} l={lx}
XMx4 col_n bias vss vss sky130_fd_pr__nfet_01v8 w={wx} l={lx}
XM6 col_n lsh vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4
XM7 col_out lsh vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4
Cc col_n lsh {cc}
.ends

* PIXEL AND BLIND REFERENCE
.subckt pixel vss pix vant rst
XM1 pix rst vant vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
Cint pix vss 8p
.ends

* COLUMN WITH AN ERROR AMPLIFIER ON THE M8 GATE
* Ma compares col_n (through gate8) with the stacked diode over the mirror
* diode. Mv's drain g drives M8. Mq is Mv's load, biased by Mpb.
.subckt column_error vdd vss ibias tail col_n col_out gate8 cc=1e-18 cg=1e-18 cl=1e-18 wd=10 ld=2
XMt tail bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=10
XMb bias bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5
XMd ibias ibias bias vss sky130_fd_pr__nfet_01v8 w={wd} l={ld}
XMs lsh bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XM8 vdd g lsh vss sky130_fd_pr__nfet_01v8 w=10 l=2
XM6 col_n lsh vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4
XM7 col_out lsh vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4
XMe etail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XMa vdd gate8 etail vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMv g ibias etail vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMn vbp bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XMpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8
XMq g vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8
Cc col_n g {cc}
Cg g vss {cg}
Cl col_n lsh {cl}
.ends

* COLUMN WITH THE LEVEL LOOP ON THE TAIL
* M6 and M7 mirror the pfet diode Mp, so lsh follows vdd. The follower M8
* drives the tail gate f, which holds col_n at Vgs(M8) + Vgs(Mt).
.subckt column_tail vdd vss ibias tail col_n col_out gate8 cc=1e-18 cn=1e-18 wp=8 w8=10 l8=2 lload=8 nload=4
XMt tail f vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=10
XMb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5
XMs f ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XMr lsh ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XMp lsh lsh vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lload}
XM8 vdd gate8 f vss sky130_fd_pr__nfet_01v8 w={w8} l={l8}
XM6 col_n lsh vdd vdd sky130_fd_pr__pfet_01v8 w=40 l={lload} nf={nload}
XM7 col_out lsh vdd vdd sky130_fd_pr__pfet_01v8 w=40 l={lload} nf={nload}
Cc col_n f {cc}
Cn col_n vss {cn}
.ends

* COLUMN WITH THE LEVEL LOOP ON THE TAIL AND NFET CASCODES
* The cascode gate is the stacked diode Md over the mirror diode. A narrow Md
* lifts the pair drains above the pixel gate level.
.subckt column_tail_cascode vdd vss ibias tail col_n col_out gate8 d3 d4 cn=1e-18 wp=8 wload=40 lload=8 wc=10 lc=2 wd=10 ld=2
XMt tail f vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=10
XMb bias bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5
XMd ibias ibias bias vss sky130_fd_pr__nfet_01v8 w={wd} l={ld}
XMs f bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XMr lsh bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XMp lsh lsh vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lload}
XM8 vdd gate8 f vss sky130_fd_pr__nfet_01v8 w=10 l=2
XMc3 col_out ibias d3 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc}
XMc4 col_n ibias d4 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc}
XM6 col_n lsh vdd vdd sky130_fd_pr__pfet_01v8 w={wload} l={lload} nf=4
XM7 col_out lsh vdd vdd sky130_fd_pr__pfet_01v8 w={wload} l={lload} nf=4
Cn col_n vss {cn}
.ends

* PAIR WITH A SWITCHED REFERENCE GATE
* M4's gate g4 sits on ref only while the row is selected, and on vant_ref
* otherwise, so the ref line carries one pair gate instead of 32.
.subckt pair_switched vss pix ref vant_ref row rowb tail col_n col_out ws=0.42 ls=0.15
XM3 col_out pix cs vss sky130_fd_pr__nfet_01v8 w=400 l=8 nf=8
XM4 col_n g4 cs vss sky130_fd_pr__nfet_01v8 w=400 l=8 nf=8
XM5 cs row tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
XSr g4 row ref vss sky130_fd_pr__nfet_01v8 w={ws} l={ls}
XSv g4 rowb vant_ref vss sky130_fd_pr__nfet_01v8 w={ws} l={ls}
.ends

* COLUMN WITH THE SIZES OF THE LATEST COMMIT
* Load 2 fingers of 20/20 and M8 4 fingers of 10/2, committed while this study ran.
.subckt column_centred vdd vss ibias tail col_n col_out gate8 cc=1e-18
XMt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=10
XMb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5
XMs lsh ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XM8 vdd gate8 lsh vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4
XM6 col_n lsh vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 nf=2
XM7 col_out lsh vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 nf=2
Cc col_n lsh {cc}
.ends
