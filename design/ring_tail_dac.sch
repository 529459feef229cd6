v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 40 0 0 {name=p2 lab=band[5:0]}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vbn}
C {iopin.sym} -400 120 0 0 {name=p4 lab=tail1}
C {iopin.sym} -400 160 0 0 {name=p5 lab=tail2}
C {iopin.sym} -400 200 0 0 {name=p6 lab=tail3}
C {iopin.sym} -400 240 0 0 {name=p7 lab=tail4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=8u l=0.13u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=sfix}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=GND}
T {always on, 12 steps set the lowest band; grounded switch, 20 mv at 120 ua a unit} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=M2 w=1u l=1u ng=1 m=192 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=sfix}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=GND}
T {192 units of 1.9 ua, stage 1} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=M3 w=1u l=1u ng=1 m=192 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=sfix}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=GND}
T {192 units of 1.9 ua, stage 2} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M4 w=1u l=1u ng=1 m=192 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 -30 0 1 {name=l13 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 30 0 1 {name=l15 sig_type=std_logic lab=sfix}
C {lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=GND}
T {192 units of 1.9 ua, stage 3} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=M5 w=1u l=1u ng=1 m=192 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 30 0 1 {name=l19 sig_type=std_logic lab=sfix}
C {lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=GND}
T {192 units of 1.9 ua, stage 4} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=M6 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 310 0 1 {name=l21 sig_type=std_logic lab=s0}
C {lab_pin.sym} -20 340 0 0 {name=l22 sig_type=std_logic lab=band[0]}
C {lab_pin.sym} 20 370 0 1 {name=l23 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 340 0 1 {name=l24 sig_type=std_logic lab=GND}
T {bit 0; grounded switch, 20 mv at 120 ua a unit} -40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 340 0 0 {name=M7 w=1u l=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 310 0 1 {name=l25 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 300 340 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 370 0 1 {name=l27 sig_type=std_logic lab=s0}
C {lab_pin.sym} 340 340 0 1 {name=l28 sig_type=std_logic lab=GND}
T {16 units of 1.9 ua, stage 1} 280 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 340 0 0 {name=M8 w=1u l=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 310 0 1 {name=l29 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 620 340 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 370 0 1 {name=l31 sig_type=std_logic lab=s0}
C {lab_pin.sym} 660 340 0 1 {name=l32 sig_type=std_logic lab=GND}
T {16 units of 1.9 ua, stage 2} 600 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 340 0 0 {name=M9 w=1u l=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 310 0 1 {name=l33 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 940 340 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 370 0 1 {name=l35 sig_type=std_logic lab=s0}
C {lab_pin.sym} 980 340 0 1 {name=l36 sig_type=std_logic lab=GND}
T {16 units of 1.9 ua, stage 3} 920 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 340 0 0 {name=M10 w=1u l=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 310 0 1 {name=l37 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 1260 340 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 370 0 1 {name=l39 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1300 340 0 1 {name=l40 sig_type=std_logic lab=GND}
T {16 units of 1.9 ua, stage 4} 1240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=M11 w=8u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 650 0 1 {name=l41 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 680 0 0 {name=l42 sig_type=std_logic lab=band[1]}
C {lab_pin.sym} 20 710 0 1 {name=l43 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 680 0 1 {name=l44 sig_type=std_logic lab=GND}
T {bit 1; grounded switch, 20 mv at 120 ua a unit} -40 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 680 0 0 {name=M12 w=1u l=1u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 650 0 1 {name=l45 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 300 680 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 710 0 1 {name=l47 sig_type=std_logic lab=s1}
C {lab_pin.sym} 340 680 0 1 {name=l48 sig_type=std_logic lab=GND}
T {32 units of 1.9 ua, stage 1} 280 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 680 0 0 {name=M13 w=1u l=1u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 650 0 1 {name=l49 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 620 680 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 710 0 1 {name=l51 sig_type=std_logic lab=s1}
C {lab_pin.sym} 660 680 0 1 {name=l52 sig_type=std_logic lab=GND}
T {32 units of 1.9 ua, stage 2} 600 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 680 0 0 {name=M14 w=1u l=1u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 650 0 1 {name=l53 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 940 680 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 710 0 1 {name=l55 sig_type=std_logic lab=s1}
C {lab_pin.sym} 980 680 0 1 {name=l56 sig_type=std_logic lab=GND}
T {32 units of 1.9 ua, stage 3} 920 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 680 0 0 {name=M15 w=1u l=1u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 650 0 1 {name=l57 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 1260 680 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 710 0 1 {name=l59 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1300 680 0 1 {name=l60 sig_type=std_logic lab=GND}
T {32 units of 1.9 ua, stage 4} 1240 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=M16 w=8u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 990 0 1 {name=l61 sig_type=std_logic lab=s2}
C {lab_pin.sym} -20 1020 0 0 {name=l62 sig_type=std_logic lab=band[2]}
C {lab_pin.sym} 20 1050 0 1 {name=l63 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 1020 0 1 {name=l64 sig_type=std_logic lab=GND}
T {bit 2; grounded switch, 20 mv at 120 ua a unit} -40 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1020 0 0 {name=M17 w=1u l=1u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 990 0 1 {name=l65 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 300 1020 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 1050 0 1 {name=l67 sig_type=std_logic lab=s2}
C {lab_pin.sym} 340 1020 0 1 {name=l68 sig_type=std_logic lab=GND}
T {64 units of 1.9 ua, stage 1} 280 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1020 0 0 {name=M18 w=1u l=1u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 990 0 1 {name=l69 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 620 1020 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 1050 0 1 {name=l71 sig_type=std_logic lab=s2}
C {lab_pin.sym} 660 1020 0 1 {name=l72 sig_type=std_logic lab=GND}
T {64 units of 1.9 ua, stage 2} 600 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1020 0 0 {name=M19 w=1u l=1u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 990 0 1 {name=l73 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 940 1020 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 1050 0 1 {name=l75 sig_type=std_logic lab=s2}
C {lab_pin.sym} 980 1020 0 1 {name=l76 sig_type=std_logic lab=GND}
T {64 units of 1.9 ua, stage 3} 920 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1020 0 0 {name=M20 w=1u l=1u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 990 0 1 {name=l77 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 1260 1020 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 1050 0 1 {name=l79 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1300 1020 0 1 {name=l80 sig_type=std_logic lab=GND}
T {64 units of 1.9 ua, stage 4} 1240 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=M21 w=8u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1330 0 1 {name=l81 sig_type=std_logic lab=s3}
C {lab_pin.sym} -20 1360 0 0 {name=l82 sig_type=std_logic lab=band[3]}
C {lab_pin.sym} 20 1390 0 1 {name=l83 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 1360 0 1 {name=l84 sig_type=std_logic lab=GND}
T {bit 3; grounded switch, 20 mv at 120 ua a unit} -40 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1360 0 0 {name=M22 w=1u l=1u ng=1 m=128 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1330 0 1 {name=l85 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 300 1360 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 1390 0 1 {name=l87 sig_type=std_logic lab=s3}
C {lab_pin.sym} 340 1360 0 1 {name=l88 sig_type=std_logic lab=GND}
T {128 units of 1.9 ua, stage 1} 280 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1360 0 0 {name=M23 w=1u l=1u ng=1 m=128 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1330 0 1 {name=l89 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 620 1360 0 0 {name=l90 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 1390 0 1 {name=l91 sig_type=std_logic lab=s3}
C {lab_pin.sym} 660 1360 0 1 {name=l92 sig_type=std_logic lab=GND}
T {128 units of 1.9 ua, stage 2} 600 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1360 0 0 {name=M24 w=1u l=1u ng=1 m=128 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1330 0 1 {name=l93 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 940 1360 0 0 {name=l94 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 1390 0 1 {name=l95 sig_type=std_logic lab=s3}
C {lab_pin.sym} 980 1360 0 1 {name=l96 sig_type=std_logic lab=GND}
T {128 units of 1.9 ua, stage 3} 920 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1360 0 0 {name=M25 w=1u l=1u ng=1 m=128 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 1330 0 1 {name=l97 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 1260 1360 0 0 {name=l98 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 1390 0 1 {name=l99 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1300 1360 0 1 {name=l100 sig_type=std_logic lab=GND}
T {128 units of 1.9 ua, stage 4} 1240 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=M26 w=8u l=0.13u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1670 0 1 {name=l101 sig_type=std_logic lab=s4}
C {lab_pin.sym} -20 1700 0 0 {name=l102 sig_type=std_logic lab=band[4]}
C {lab_pin.sym} 20 1730 0 1 {name=l103 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 1700 0 1 {name=l104 sig_type=std_logic lab=GND}
T {bit 4; grounded switch, 20 mv at 120 ua a unit} -40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1700 0 0 {name=M27 w=1u l=1u ng=1 m=256 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1670 0 1 {name=l105 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 300 1700 0 0 {name=l106 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 1730 0 1 {name=l107 sig_type=std_logic lab=s4}
C {lab_pin.sym} 340 1700 0 1 {name=l108 sig_type=std_logic lab=GND}
T {256 units of 1.9 ua, stage 1} 280 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1700 0 0 {name=M28 w=1u l=1u ng=1 m=256 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1670 0 1 {name=l109 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 620 1700 0 0 {name=l110 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 1730 0 1 {name=l111 sig_type=std_logic lab=s4}
C {lab_pin.sym} 660 1700 0 1 {name=l112 sig_type=std_logic lab=GND}
T {256 units of 1.9 ua, stage 2} 600 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1700 0 0 {name=M29 w=1u l=1u ng=1 m=256 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1670 0 1 {name=l113 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 940 1700 0 0 {name=l114 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 1730 0 1 {name=l115 sig_type=std_logic lab=s4}
C {lab_pin.sym} 980 1700 0 1 {name=l116 sig_type=std_logic lab=GND}
T {256 units of 1.9 ua, stage 3} 920 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1700 0 0 {name=M30 w=1u l=1u ng=1 m=256 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 1670 0 1 {name=l117 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 1260 1700 0 0 {name=l118 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 1730 0 1 {name=l119 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1300 1700 0 1 {name=l120 sig_type=std_logic lab=GND}
T {256 units of 1.9 ua, stage 4} 1240 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2040 0 0 {name=M31 w=8u l=0.13u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2010 0 1 {name=l121 sig_type=std_logic lab=s5}
C {lab_pin.sym} -20 2040 0 0 {name=l122 sig_type=std_logic lab=band[5]}
C {lab_pin.sym} 20 2070 0 1 {name=l123 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 2040 0 1 {name=l124 sig_type=std_logic lab=GND}
T {bit 5; grounded switch, 20 mv at 120 ua a unit} -40 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2040 0 0 {name=M32 w=1u l=1u ng=1 m=512 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 2010 0 1 {name=l125 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 300 2040 0 0 {name=l126 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 2070 0 1 {name=l127 sig_type=std_logic lab=s5}
C {lab_pin.sym} 340 2040 0 1 {name=l128 sig_type=std_logic lab=GND}
T {512 units of 1.9 ua, stage 1} 280 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2040 0 0 {name=M33 w=1u l=1u ng=1 m=512 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 2010 0 1 {name=l129 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 620 2040 0 0 {name=l130 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 2070 0 1 {name=l131 sig_type=std_logic lab=s5}
C {lab_pin.sym} 660 2040 0 1 {name=l132 sig_type=std_logic lab=GND}
T {512 units of 1.9 ua, stage 2} 600 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2040 0 0 {name=M34 w=1u l=1u ng=1 m=512 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 2010 0 1 {name=l133 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 940 2040 0 0 {name=l134 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 2070 0 1 {name=l135 sig_type=std_logic lab=s5}
C {lab_pin.sym} 980 2040 0 1 {name=l136 sig_type=std_logic lab=GND}
T {512 units of 1.9 ua, stage 3} 920 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2040 0 0 {name=M35 w=1u l=1u ng=1 m=512 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 2010 0 1 {name=l137 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 1260 2040 0 0 {name=l138 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 2070 0 1 {name=l139 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1300 2040 0 1 {name=l140 sig_type=std_logic lab=GND}
T {512 units of 1.9 ua, stage 4} 1240 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2380 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2350 0 0 {name=l141 sig_type=std_logic lab=band[0]}
C {lab_pin.sym} 0 2410 0 0 {name=l142 sig_type=std_logic lab=GND}
T {band line} -40 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 2380 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 2350 0 0 {name=l143 sig_type=std_logic lab=band[1]}
C {lab_pin.sym} 320 2410 0 0 {name=l144 sig_type=std_logic lab=GND}
T {band line} 280 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 2380 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 2350 0 0 {name=l145 sig_type=std_logic lab=band[2]}
C {lab_pin.sym} 640 2410 0 0 {name=l146 sig_type=std_logic lab=GND}
T {band line} 600 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 2380 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 2350 0 0 {name=l147 sig_type=std_logic lab=band[3]}
C {lab_pin.sym} 960 2410 0 0 {name=l148 sig_type=std_logic lab=GND}
T {band line} 920 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 2380 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1280 2350 0 0 {name=l149 sig_type=std_logic lab=band[4]}
C {lab_pin.sym} 1280 2410 0 0 {name=l150 sig_type=std_logic lab=GND}
T {band line} 1240 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2640 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2610 0 0 {name=l151 sig_type=std_logic lab=band[5]}
C {lab_pin.sym} 0 2670 0 0 {name=l152 sig_type=std_logic lab=GND}
T {band line} -40 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 2640 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 2610 0 0 {name=l153 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 2670 0 0 {name=l154 sig_type=std_logic lab=GND}
T {vbn across the dac} 280 2690 0 0 0.2 0.2 {}
