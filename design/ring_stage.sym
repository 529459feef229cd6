v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100.0 -20 100.0 -20 100.0 110 -100.0 110 -100.0 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vcc dir=inout}
L 4 -120.0 0 -100.0 0 {}
T {vcc} -95.0 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=inp dir=in}
L 4 -120.0 20 -100.0 20 {}
T {inp} -95.0 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=inn dir=in}
L 4 -120.0 40 -100.0 40 {}
T {inn} -95.0 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=outp dir=out}
L 4 -120.0 60 -100.0 60 {}
T {outp} -95.0 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=outn dir=out}
L 4 -120.0 80 -100.0 80 {}
T {outn} -95.0 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=cp dir=inout}
L 4 -120.0 100 -100.0 100 {}
T {cp} -95.0 94 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=cn dir=inout}
L 4 100.0 0 120.0 0 {}
T {cn} 95.0 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=tail dir=inout}
L 4 100.0 20 120.0 20 {}
T {tail} 95.0 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=vload dir=in}
L 4 100.0 40 120.0 40 {}
T {vload} 95.0 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=vbn dir=in}
L 4 100.0 60 120.0 60 {}
T {vbn} 95.0 54 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=vss dir=inout}
L 4 100.0 80 120.0 80 {}
T {vss} 95.0 74 0 1 0.15 0.15 {}
T {@symname} -95.0 115 0 0 0.2 0.2 {}
T {@name} -95.0 -40 0 0 0.2 0.2 {}
