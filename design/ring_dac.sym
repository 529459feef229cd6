v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 240 -100 240 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vcc dir=inout}
L 4 -120 0 -100 0 {}
T {vcc} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vdd dir=inout}
L 4 -120 20 -100 20 {}
T {vdd} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=band[5:0] dir=in}
L 4 -120 40 -100 40 {}
T {band[5:0]} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=fine[11:0] dir=in}
L 4 -120 60 -100 60 {}
T {fine[11:0]} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vbn dir=in}
L 4 -120 80 -100 80 {}
T {vbn} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=tail1 dir=inout}
L 4 -120 100 -100 100 {}
T {tail1} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=tail2 dir=inout}
L 4 -120 120 -100 120 {}
T {tail2} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=tail3 dir=inout}
L 4 -120 140 -100 140 {}
T {tail3} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=tail4 dir=inout}
L 4 -120 160 -100 160 {}
T {tail4} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=hold dir=out}
L 4 -120 180 -100 180 {}
T {hold} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=seg[30:0] dir=out}
L 4 -120 200 -100 200 {}
T {seg[30:0]} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=bit[6:0] dir=out}
L 4 -120 220 -100 220 {}
T {bit[6:0]} -95 214 0 0 0.15 0.15 {}
T {@symname} -95 245 0 0 0.2 0.2 {}
T {@name} -95 -40 0 0 0.2 0.2 {}
