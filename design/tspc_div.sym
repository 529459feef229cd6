v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 -100 50 100 50 {}
L 4 -100 -50 -100 50 {}
L 4 100 -50 100 50 {}
L 7 -60 -70 -60 -50 {}
T {vdd} -57 -48 0 0 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
T {ck} -95 -27 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
T {ratio[2:0]} -95 13 0 0 0.2 0.2 {}
L 7 100 -20 120 -20 {}
T {fb} 95 -27 0 1 0.2 0.2 {}
L 7 100 20 120 20 {}
T {tap32} 95 13 0 1 0.2 0.2 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=vdd dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ck dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=ratio[2:0] dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=fb dir=out}
B 5 117.5 17.5 122.5 22.5 {name=tap32 dir=out}
T {@symname} -100 55 0 0 0.25 0.25 {}
T {@name} -100 -90 0 0 0.2 0.2 {}
