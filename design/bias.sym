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
B 5 -122.5 -2.5 -117.5 2.5 {name=vcc dir=inout}
L 4 -120.0 0 -100.0 0 {}
T {vcc} -95.0 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vdd dir=inout}
L 4 -120.0 20 -100.0 20 {}
T {vdd} -95.0 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=en dir=in}
L 4 -120.0 40 -100.0 40 {}
T {en} -95.0 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=band[5] dir=in}
L 4 -120.0 60 -100.0 60 {}
T {band[5]} -95.0 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=band[4] dir=in}
L 4 -120.0 80 -100.0 80 {}
T {band[4]} -95.0 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=band[3] dir=in}
L 4 -120.0 100 -100.0 100 {}
T {band[3]} -95.0 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=band[2] dir=in}
L 4 -120.0 120 -100.0 120 {}
T {band[2]} -95.0 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=band[1] dir=in}
L 4 -120.0 140 -100.0 140 {}
T {band[1]} -95.0 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=band[0] dir=in}
L 4 -120.0 160 -100.0 160 {}
T {band[0]} -95.0 154 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=vload dir=out}
L 4 100.0 0 120.0 0 {}
T {vload} 95.0 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=vbn dir=out}
L 4 100.0 20 120.0 20 {}
T {vbn} 95.0 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=vbcml dir=out}
L 4 100.0 40 120.0 40 {}
T {vbcml} 95.0 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=ibp_c2c dir=inout}
L 4 100.0 60 120.0 60 {}
T {ibp_c2c} 95.0 54 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=bias_ok dir=out}
L 4 100.0 80 120.0 80 {}
T {bias_ok} 95.0 74 0 1 0.15 0.15 {}
T {@symname} -95.0 205 0 0 0.2 0.2 {}
T {@name} -95.0 -40 0 0 0.2 0.2 {}
