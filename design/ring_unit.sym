v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 100 -60 100 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=col dir=inout}
L 4 -80 0 -60 0 {}
T {col} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=on dir=in}
L 4 -80 20 -60 20 {}
T {on} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=hold dir=in}
L 4 -80 40 -60 40 {}
T {hold} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=x dir=inout}
L 4 -80 60 -60 60 {}
T {x} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
L 4 -80 80 -60 80 {}
T {vss} -55 74 0 0 0.15 0.15 {}
T {@symname} -55 105 0 0 0.2 0.2 {}
T {@name} -55 -40 0 0 0.2 0.2 {}
