v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=ck}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=d}
C {opin.sym} -300 -180 0 0 {name=p4 lab=qb}
T {tspc flip-flop, rising edge, inverted output (qb = not d)} -300 -400 0 0 0.3 0.3 {}
T {p-latch} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.19p ps=2.68u pd=1.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -250 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -220 0 0 {name=l6 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 -190 0 1 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -220 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {series pair, 1u to pull x up inside half a period} 60 -232 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.19p ad=0.34p ps=1.38u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 -70 0 1 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 -100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {clock switch of the series pair} 60 -112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -10 0 1 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 20 0 0 {name=l14 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 50 0 1 {name=l15 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 20 0 1 {name=l16 sig_type=std_logic lab=GND}
T {half width: single device against two pmos} 60 8 0 0 0.2 0.2 {}
T {precharged n stage} 500 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -220 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -250 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -220 0 0 {name=l18 sig_type=std_logic lab=ck}
C {lab_pin.sym} 520 -190 0 1 {name=l19 sig_type=std_logic lab=y}
C {lab_pin.sym} 520 -220 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {precharge of y only, kept small} 560 -232 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.19p ad=0.34p ps=1.38u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -130 0 1 {name=l21 sig_type=std_logic lab=y}
C {lab_pin.sym} 480 -100 0 0 {name=l22 sig_type=std_logic lab=x}
C {lab_pin.sym} 520 -70 0 1 {name=l23 sig_type=std_logic lab=b}
C {lab_pin.sym} 520 -100 0 1 {name=l24 sig_type=std_logic lab=GND}
T {fast discharge of y keeps the qb glitch small} 560 -112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 20 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.19p ps=2.68u pd=1.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -10 0 1 {name=l25 sig_type=std_logic lab=b}
C {lab_pin.sym} 480 20 0 0 {name=l26 sig_type=std_logic lab=ck}
C {lab_pin.sym} 520 50 0 1 {name=l27 sig_type=std_logic lab=GND}
C {lab_pin.sym} 520 20 0 1 {name=l28 sig_type=std_logic lab=GND}
T {evaluate switch, same as m5} 560 8 0 0 0.2 0.2 {}
T {n-latch output} 1000 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -220 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -250 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -220 0 0 {name=l30 sig_type=std_logic lab=y}
C {lab_pin.sym} 1020 -190 0 1 {name=l31 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1020 -220 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {drives the next flop and a gate} 1060 -232 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.114p ad=0.204p ps=0.98u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -130 0 1 {name=l33 sig_type=std_logic lab=qb}
C {lab_pin.sym} 980 -100 0 0 {name=l34 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1020 -70 0 1 {name=l35 sig_type=std_logic lab=c}
C {lab_pin.sym} 1020 -100 0 1 {name=l36 sig_type=std_logic lab=GND}
T {weak pull-down: y still high at the edge} 1060 -112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 20 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.204p ad=0.114p ps=1.88u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -10 0 1 {name=l37 sig_type=std_logic lab=c}
C {lab_pin.sym} 980 20 0 0 {name=l38 sig_type=std_logic lab=y}
C {lab_pin.sym} 1020 50 0 1 {name=l39 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1020 20 0 1 {name=l40 sig_type=std_logic lab=GND}
T {same as m8} 1060 8 0 0 0.2 0.2 {}
