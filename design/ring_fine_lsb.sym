v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100.0 -20 100.0 -20 100.0 200 -100.0 200 -100.0 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=cp dir=inout}
L 4 -120.0 0 -100.0 0 {}
T {cp} -95.0 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=cn dir=inout}
L 4 -120.0 20 -100.0 20 {}
T {cn} -95.0 14 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=fineb8 dir=in}
L 4 100.0 0 120.0 0 {}
T {fineb8} 95.0 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=fineb7 dir=in}
L 4 100.0 20 120.0 20 {}
T {fineb7} 95.0 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=fineb6 dir=in}
L 4 100.0 40 120.0 40 {}
T {fineb6} 95.0 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=fineb5 dir=in}
L 4 100.0 60 120.0 60 {}
T {fineb5} 95.0 54 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=fineb4 dir=in}
L 4 100.0 80 120.0 80 {}
T {fineb4} 95.0 74 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=fineb3 dir=in}
L 4 100.0 100 120.0 100 {}
T {fineb3} 95.0 94 0 1 0.15 0.15 {}
B 5 117.5 117.5 122.5 122.5 {name=fineb2 dir=in}
L 4 100.0 120 120.0 120 {}
T {fineb2} 95.0 114 0 1 0.15 0.15 {}
B 5 117.5 137.5 122.5 142.5 {name=fineb1 dir=in}
L 4 100.0 140 120.0 140 {}
T {fineb1} 95.0 134 0 1 0.15 0.15 {}
B 5 117.5 157.5 122.5 162.5 {name=fineb0 dir=in}
L 4 100.0 160 120.0 160 {}
T {fineb0} 95.0 154 0 1 0.15 0.15 {}
T {@symname} -95.0 205 0 0 0.2 0.2 {}
T {@name} -95.0 -40 0 0 0.2 0.2 {}
