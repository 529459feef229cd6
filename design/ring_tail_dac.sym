v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100.0 -20 100.0 -20 100.0 100 -100.0 100 -100.0 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=in}
L 4 -120.0 0 -100.0 0 {}
T {vdd} -95.0 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=band[5:0] dir=in}
L 4 -120.0 20 -100.0 20 {}
T {band[5:0]} -95.0 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vbn dir=in}
L 4 -120.0 40 -100.0 40 {}
T {vbn} -95.0 34 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=tail1 dir=inout}
L 4 100.0 0 120.0 0 {}
T {tail1} 95.0 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=tail2 dir=inout}
L 4 100.0 20 120.0 20 {}
T {tail2} 95.0 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=tail3 dir=inout}
L 4 100.0 40 120.0 40 {}
T {tail3} 95.0 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=tail4 dir=inout}
L 4 100.0 60 120.0 60 {}
T {tail4} 95.0 54 0 1 0.15 0.15 {}
T {@symname} -95.0 105 0 0 0.2 0.2 {}
T {@name} -95.0 -40 0 0 0.2 0.2 {}
