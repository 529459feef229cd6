v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 260 -100 260 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vcc dir=inout}
L 4 -120 0 -100 0 {}
T {vcc} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vdd dir=inout}
L 4 -120 20 -100 20 {}
T {vdd} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ba[3:0] dir=in}
L 4 -120 40 -100 40 {}
T {ba[3:0]} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=bb[3:0] dir=in}
L 4 -120 60 -100 60 {}
T {bb[3:0]} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=bc[3:0] dir=in}
L 4 -120 80 -100 80 {}
T {bc[3:0]} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=bd[3:0] dir=in}
L 4 -120 100 -100 100 {}
T {bd[3:0]} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=bt[2:0] dir=in}
L 4 -120 120 -100 120 {}
T {bt[2:0]} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=vbn dir=in}
L 4 -120 140 -100 140 {}
T {vbn} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=tail1 dir=inout}
L 4 -120 160 -100 160 {}
T {tail1} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=tail2 dir=inout}
L 4 -120 180 -100 180 {}
T {tail2} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=tail3 dir=inout}
L 4 -120 200 -100 200 {}
T {tail3} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=tail4 dir=inout}
L 4 -120 220 -100 220 {}
T {tail4} -95 214 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=hold dir=out}
L 4 -120 240 -100 240 {}
T {hold} -95 234 0 0 0.15 0.15 {}
T {@symname} -95 265 0 0 0.2 0.2 {}
T {@name} -95 -40 0 0 0.2 0.2 {}
