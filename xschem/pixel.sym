v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -130 -130 130 -130 {}
L 4 -130 130 130 130 {}
L 4 -130 -130 -130 130 {}
L 4 130 -130 130 130 {}
T {@symname} -30 -6 0 0 0.3 0.3 {}
T {@name} 135 -142 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=pix dir=inout}
L 4 -150 -100 -130 -100 {}
T {pix} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=ref dir=inout}
L 4 -150 -60 -130 -60 {}
T {ref} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=vant dir=in}
L 4 -150 -20 -130 -20 {}
T {vant} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=vant_ref dir=in}
L 4 -150 20 -130 20 {}
T {vant_ref} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=rst dir=in}
L 4 -150 60 -130 60 {}
T {rst} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=rst_ref dir=in}
L 4 -150 100 -130 100 {}
T {rst_ref} -125 96 0 0 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=row dir=in}
L 4 150 -100 130 -100 {}
T {row} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vkeep dir=in}
L 4 150 -60 130 -60 {}
T {vkeep} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=tail dir=inout}
L 4 150 -20 130 -20 {}
T {tail} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=col_out dir=out}
L 4 150 20 130 20 {}
T {col_out} 125 16 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=col_n dir=inout}
L 4 150 60 130 60 {}
T {col_n} 125 56 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=vss dir=inout}
L 4 150 100 130 100 {}
T {vss} 125 96 0 1 0.2 0.2 {}
