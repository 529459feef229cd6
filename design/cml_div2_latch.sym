v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vcc dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=vbcml dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=d dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=dn dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=ck dir=in}
B 5 117.5 17.5 122.5 22.5 {name=ckn dir=in}
B 5 117.5 37.5 122.5 42.5 {name=qp dir=out}
B 5 117.5 57.5 122.5 62.5 {name=qn dir=out}
P 4 5 -100 -20 100 -20 100 80 -100 80 -100 -20 {}
T {@symname} -60 85 0 0 0.2 0.2 {}
T {@name} 105 -35 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {vcc} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
T {vbcml} -95 14 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
T {d} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
T {dn} -95 54 0 0 0.15 0.15 {}
L 4 100 0 120 0 {}
T {ck} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
T {ckn} 95 14 0 1 0.15 0.15 {}
L 4 100 40 120 40 {}
T {qp} 95 34 0 1 0.15 0.15 {}
L 4 100 60 120 60 {}
T {qn} 95 54 0 1 0.15 0.15 {}
