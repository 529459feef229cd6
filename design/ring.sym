v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100.0 -20 100.0 -20 100.0 460 -100.0 460 -100.0 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vcc dir=inout}
L 4 -120.0 0 -100.0 0 {}
T {vcc} -95.0 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vdd dir=inout}
L 4 -120.0 20 -100.0 20 {}
T {vdd} -95.0 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=band[5] dir=in}
L 4 -120.0 40 -100.0 40 {}
T {band[5]} -95.0 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=band[4] dir=in}
L 4 -120.0 60 -100.0 60 {}
T {band[4]} -95.0 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=band[3] dir=in}
L 4 -120.0 80 -100.0 80 {}
T {band[3]} -95.0 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=band[2] dir=in}
L 4 -120.0 100 -100.0 100 {}
T {band[2]} -95.0 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=band[1] dir=in}
L 4 -120.0 120 -100.0 120 {}
T {band[1]} -95.0 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=band[0] dir=in}
L 4 -120.0 140 -100.0 140 {}
T {band[0]} -95.0 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=fine[11] dir=in}
L 4 -120.0 160 -100.0 160 {}
T {fine[11]} -95.0 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=fine[10] dir=in}
L 4 -120.0 180 -100.0 180 {}
T {fine[10]} -95.0 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=fine[9] dir=in}
L 4 -120.0 200 -100.0 200 {}
T {fine[9]} -95.0 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=fine[8] dir=in}
L 4 -120.0 220 -100.0 220 {}
T {fine[8]} -95.0 214 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=fine[7] dir=in}
L 4 -120.0 240 -100.0 240 {}
T {fine[7]} -95.0 234 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=fine[6] dir=in}
L 4 -120.0 260 -100.0 260 {}
T {fine[6]} -95.0 254 0 0 0.15 0.15 {}
B 5 -122.5 277.5 -117.5 282.5 {name=fine[5] dir=in}
L 4 -120.0 280 -100.0 280 {}
T {fine[5]} -95.0 274 0 0 0.15 0.15 {}
B 5 -122.5 297.5 -117.5 302.5 {name=fine[4] dir=in}
L 4 -120.0 300 -100.0 300 {}
T {fine[4]} -95.0 294 0 0 0.15 0.15 {}
B 5 -122.5 317.5 -117.5 322.5 {name=fine[3] dir=in}
L 4 -120.0 320 -100.0 320 {}
T {fine[3]} -95.0 314 0 0 0.15 0.15 {}
B 5 -122.5 337.5 -117.5 342.5 {name=fine[2] dir=in}
L 4 -120.0 340 -100.0 340 {}
T {fine[2]} -95.0 334 0 0 0.15 0.15 {}
B 5 -122.5 357.5 -117.5 362.5 {name=fine[1] dir=in}
L 4 -120.0 360 -100.0 360 {}
T {fine[1]} -95.0 354 0 0 0.15 0.15 {}
B 5 -122.5 377.5 -117.5 382.5 {name=fine[0] dir=in}
L 4 -120.0 380 -100.0 380 {}
T {fine[0]} -95.0 374 0 0 0.15 0.15 {}
B 5 -122.5 397.5 -117.5 402.5 {name=vload dir=in}
L 4 -120.0 400 -100.0 400 {}
T {vload} -95.0 394 0 0 0.15 0.15 {}
B 5 -122.5 417.5 -117.5 422.5 {name=vbn dir=in}
L 4 -120.0 420 -100.0 420 {}
T {vbn} -95.0 414 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=t1p dir=out}
L 4 100.0 0 120.0 0 {}
T {t1p} 95.0 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=t1n dir=out}
L 4 100.0 20 120.0 20 {}
T {t1n} 95.0 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=t2p dir=out}
L 4 100.0 40 120.0 40 {}
T {t2p} 95.0 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=t2n dir=out}
L 4 100.0 60 120.0 60 {}
T {t2n} 95.0 54 0 1 0.15 0.15 {}
T {@symname} -95.0 465 0 0 0.2 0.2 {}
T {@name} -95.0 -40 0 0 0.2 0.2 {}
