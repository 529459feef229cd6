v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vcc}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inn}
C {opin.sym} -400 120 0 0 {name=p4 lab=outp}
C {opin.sym} -400 160 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 200 0 0 {name=p6 lab=cp}
C {iopin.sym} -400 240 0 0 {name=p7 lab=cn}
C {iopin.sym} -400 280 0 0 {name=p8 lab=tail}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vload}
C {ipin.sym} -400 360 0 0 {name=p10 lab=vbn}
C {ipin.sym} -400 400 0 0 {name=p11 lab=fineb11}
C {ipin.sym} -400 440 0 0 {name=p12 lab=fineb10}
C {ipin.sym} -400 480 0 0 {name=p13 lab=fineb9}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=cn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=GND}
T {pair, nx=1, 2.1 ma at band 63, nx=2 was slower} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=cp}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=GND}
T {pair} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=M1 w=6u l=0.4u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 30 0 1 {name=l9 sig_type=std_logic lab=cn}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=vload}
C {lab_pin.sym} 660 -30 0 1 {name=l11 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vcc}
T {triode load, 1.8 ma of band 63 at 0.3 v with vload near 0.9 v; m=16, the replica is one finger} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M2 w=6u l=0.4u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 30 0 1 {name=l13 sig_type=std_logic lab=cp}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=vload}
C {lab_pin.sym} 980 -30 0 1 {name=l15 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=vcc}
T {triode load} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R1 w=0.5e-6 l=28e-6 model=rppd body=GND spiceprefix=X b=0 m=16}
C {lab_pin.sym} 1280 -30 0 0 {name=l17 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1280 30 0 0 {name=l18 sig_type=std_logic lab=cn}
T {0.32 ma at 0.3 v, most of band 0, so the load stays resistive} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R2 w=0.5e-6 l=28e-6 model=rppd body=GND spiceprefix=X b=0 m=16}
C {lab_pin.sym} 1600 -30 0 0 {name=l19 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1600 30 0 0 {name=l20 sig_type=std_logic lab=cp}
T {parallel load} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 340 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 310 0 1 {name=l21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 340 0 0 {name=l22 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 370 0 1 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 340 0 1 {name=l24 sig_type=std_logic lab=GND}
T {follower} -40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 340 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 310 0 1 {name=l25 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 300 340 0 0 {name=l26 sig_type=std_logic lab=cn}
C {lab_pin.sym} 340 370 0 1 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 340 340 0 1 {name=l28 sig_type=std_logic lab=GND}
T {follower} 280 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 340 0 0 {name=M3 w=1u l=1u ng=1 m=80 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 310 0 1 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 340 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 370 0 1 {name=l31 sig_type=std_logic lab=GND}
C {lab_pin.sym} 660 340 0 1 {name=l32 sig_type=std_logic lab=GND}
T {follower sink, 80 units of 1.9 ua, 0.15 ma, more bought no speed} 600 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 340 0 0 {name=M4 w=1u l=1u ng=1 m=80 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 310 0 1 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 940 340 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 370 0 1 {name=l35 sig_type=std_logic lab=GND}
C {lab_pin.sym} 980 340 0 1 {name=l36 sig_type=std_logic lab=GND}
T {follower sink} 920 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 680 0 0 {name=C1 model=cap_cmim w=1.55e-6 l=1.55e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 0 650 0 0 {name=l37 sig_type=std_logic lab=cp}
C {lab_pin.sym} 0 710 0 0 {name=l38 sig_type=std_logic lab=f11p}
T {fine unit, 8 of bit 11 on this node} -40 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 680 0 0 {name=M5 w=1u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 650 0 1 {name=l39 sig_type=std_logic lab=f11p}
C {lab_pin.sym} 300 680 0 0 {name=l40 sig_type=std_logic lab=fineb11}
C {lab_pin.sym} 340 710 0 1 {name=l41 sig_type=std_logic lab=GND}
C {lab_pin.sym} 340 680 0 1 {name=l42 sig_type=std_logic lab=GND}
T {switch, ron x cu well under a period} 280 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 680 0 0 {name=R3 w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=8}
C {lab_pin.sym} 640 650 0 0 {name=l43 sig_type=std_logic lab=f11p}
C {lab_pin.sym} 640 710 0 0 {name=l44 sig_type=std_logic lab=GND}
T {bleed, 52 kohm, long enough to stay capacitive at 1.3 ghz} 600 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 680 0 0 {name=C2 model=cap_cmim w=1.55e-6 l=1.55e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 960 650 0 0 {name=l45 sig_type=std_logic lab=cp}
C {lab_pin.sym} 960 710 0 0 {name=l46 sig_type=std_logic lab=f10p}
T {fine unit, 4 of bit 10 on this node} 920 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 680 0 0 {name=M6 w=1u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 650 0 1 {name=l47 sig_type=std_logic lab=f10p}
C {lab_pin.sym} 1260 680 0 0 {name=l48 sig_type=std_logic lab=fineb10}
C {lab_pin.sym} 1300 710 0 1 {name=l49 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1300 680 0 1 {name=l50 sig_type=std_logic lab=GND}
T {switch, ron x cu well under a period} 1240 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 680 0 0 {name=R4 w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1600 650 0 0 {name=l51 sig_type=std_logic lab=f10p}
C {lab_pin.sym} 1600 710 0 0 {name=l52 sig_type=std_logic lab=GND}
T {bleed, 52 kohm, long enough to stay capacitive at 1.3 ghz} 1560 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 940 0 0 {name=C3 model=cap_cmim w=1.55e-6 l=1.55e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 0 910 0 0 {name=l53 sig_type=std_logic lab=cp}
C {lab_pin.sym} 0 970 0 0 {name=l54 sig_type=std_logic lab=f9p}
T {fine unit, 2 of bit 9 on this node} -40 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 940 0 0 {name=M7 w=1u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 910 0 1 {name=l55 sig_type=std_logic lab=f9p}
C {lab_pin.sym} 300 940 0 0 {name=l56 sig_type=std_logic lab=fineb9}
C {lab_pin.sym} 340 970 0 1 {name=l57 sig_type=std_logic lab=GND}
C {lab_pin.sym} 340 940 0 1 {name=l58 sig_type=std_logic lab=GND}
T {switch, ron x cu well under a period} 280 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 940 0 0 {name=R5 w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=2}
C {lab_pin.sym} 640 910 0 0 {name=l59 sig_type=std_logic lab=f9p}
C {lab_pin.sym} 640 970 0 0 {name=l60 sig_type=std_logic lab=GND}
T {bleed, 52 kohm, long enough to stay capacitive at 1.3 ghz} 600 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1280 0 0 {name=C4 model=cap_cmim w=1.55e-6 l=1.55e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 0 {name=l61 sig_type=std_logic lab=cn}
C {lab_pin.sym} 0 1310 0 0 {name=l62 sig_type=std_logic lab=f11n}
T {fine unit, 8 of bit 11 on this node} -40 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1280 0 0 {name=M8 w=1u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1250 0 1 {name=l63 sig_type=std_logic lab=f11n}
C {lab_pin.sym} 300 1280 0 0 {name=l64 sig_type=std_logic lab=fineb11}
C {lab_pin.sym} 340 1310 0 1 {name=l65 sig_type=std_logic lab=GND}
C {lab_pin.sym} 340 1280 0 1 {name=l66 sig_type=std_logic lab=GND}
T {switch, ron x cu well under a period} 280 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1280 0 0 {name=R6 w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=8}
C {lab_pin.sym} 640 1250 0 0 {name=l67 sig_type=std_logic lab=f11n}
C {lab_pin.sym} 640 1310 0 0 {name=l68 sig_type=std_logic lab=GND}
T {bleed, 52 kohm, long enough to stay capacitive at 1.3 ghz} 600 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1280 0 0 {name=C5 model=cap_cmim w=1.55e-6 l=1.55e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 960 1250 0 0 {name=l69 sig_type=std_logic lab=cn}
C {lab_pin.sym} 960 1310 0 0 {name=l70 sig_type=std_logic lab=f10n}
T {fine unit, 4 of bit 10 on this node} 920 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1280 0 0 {name=M9 w=1u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 1250 0 1 {name=l71 sig_type=std_logic lab=f10n}
C {lab_pin.sym} 1260 1280 0 0 {name=l72 sig_type=std_logic lab=fineb10}
C {lab_pin.sym} 1300 1310 0 1 {name=l73 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1300 1280 0 1 {name=l74 sig_type=std_logic lab=GND}
T {switch, ron x cu well under a period} 1240 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1280 0 0 {name=R7 w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1600 1250 0 0 {name=l75 sig_type=std_logic lab=f10n}
C {lab_pin.sym} 1600 1310 0 0 {name=l76 sig_type=std_logic lab=GND}
T {bleed, 52 kohm, long enough to stay capacitive at 1.3 ghz} 1560 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1540 0 0 {name=C6 model=cap_cmim w=1.55e-6 l=1.55e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 0 1510 0 0 {name=l77 sig_type=std_logic lab=cn}
C {lab_pin.sym} 0 1570 0 0 {name=l78 sig_type=std_logic lab=f9n}
T {fine unit, 2 of bit 9 on this node} -40 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1540 0 0 {name=M10 w=1u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1510 0 1 {name=l79 sig_type=std_logic lab=f9n}
C {lab_pin.sym} 300 1540 0 0 {name=l80 sig_type=std_logic lab=fineb9}
C {lab_pin.sym} 340 1570 0 1 {name=l81 sig_type=std_logic lab=GND}
C {lab_pin.sym} 340 1540 0 1 {name=l82 sig_type=std_logic lab=GND}
T {switch, ron x cu well under a period} 280 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1540 0 0 {name=R8 w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=2}
C {lab_pin.sym} 640 1510 0 0 {name=l83 sig_type=std_logic lab=f9n}
C {lab_pin.sym} 640 1570 0 0 {name=l84 sig_type=std_logic lab=GND}
T {bleed, 52 kohm, long enough to stay capacitive at 1.3 ghz} 600 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1880 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1850 0 0 {name=l85 sig_type=std_logic lab=cp}
C {lab_pin.sym} 0 1910 0 0 {name=l86 sig_type=std_logic lab=GND}
T {collector line and fine array} -40 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1880 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 1850 0 0 {name=l87 sig_type=std_logic lab=cn}
C {lab_pin.sym} 320 1910 0 0 {name=l88 sig_type=std_logic lab=GND}
T {collector line and fine array} 280 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1880 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 1850 0 0 {name=l89 sig_type=std_logic lab=tail}
C {lab_pin.sym} 640 1910 0 0 {name=l90 sig_type=std_logic lab=GND}
T {tail line to the dac} 600 1930 0 0 0.2 0.2 {}
