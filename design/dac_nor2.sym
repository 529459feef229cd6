v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -40 -40 40 -40 40 40 -40 40 -40 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=a dir=in}
L 4 -60 -20 -40 -20 {}
T {a} -35 -26 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=b dir=in}
L 4 -60 20 -40 20 {}
T {b} -35 14 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
L 4 40 0 60 0 {}
T {y} 35 -6 0 1 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
T {vdd} -10 -36 0 0 0.15 0.15 {}
T {nor} -35 0 0 0 0.15 0.15 {}
T {@symname} -40 45 0 0 0.2 0.2 {}
T {@name} -40 -75 0 0 0.2 0.2 {}
