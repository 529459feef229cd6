v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 7 -20 -70 -20 -50 {}
T {vdd} -17 -48 0 0 0.2 0.2 {}
L 7 -80 -20 -60 -20 {}
T {ck} -55 -27 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
T {d} -55 13 0 0 0.2 0.2 {}
L 7 60 -20 80 -20 {}
T {qb} 55 -27 0 1 0.2 0.2 {}
B 5 -22.5 -72.5 -17.5 -67.5 {name=vdd dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ck dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=d dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=qb dir=out}
T {@symname} -60 55 0 0 0.25 0.25 {}
T {@name} -60 -90 0 0 0.2 0.2 {}
