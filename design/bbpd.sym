v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
L 7 -40 -70 -40 -50 {}
T {vdd} -37 -48 0 0 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
T {ref} -75 -27 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
T {fb} -75 13 0 0 0.2 0.2 {}
L 7 80 -20 100 -20 {}
T {early} 75 -27 0 1 0.2 0.2 {}
B 5 -42.5 -72.5 -37.5 -67.5 {name=vdd dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ref dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=fb dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=early dir=out}
T {@symname} -80 55 0 0 0.25 0.25 {}
T {@name} -80 -90 0 0 0.2 0.2 {}
