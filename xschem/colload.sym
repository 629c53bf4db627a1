v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=Xcolload"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=ibias_col dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=col_n dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=col_out dir=out}
B 5 97.5 37.5 102.5 42.5 {name=tail dir=inout}
T {@symname} -30 -100 0 0 0.3 0.3 {}
T {@name} -30 85 0 0 0.2 0.2 {}
T {vdd} -75 -47 0 0 0.2 0.2 {}
T {ibias_col} -75 -7 0 0 0.2 0.2 {}
T {vss} -75 33 0 0 0.2 0.2 {}
T {col_n} 75 -47 0 1 0.2 0.2 {}
T {col_out} 75 -7 0 1 0.2 0.2 {}
T {tail} 75 33 0 1 0.2 0.2 {}
