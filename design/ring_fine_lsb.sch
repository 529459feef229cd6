v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=cp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=cn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=fineb8}
C {ipin.sym} -400 120 0 0 {name=p4 lab=fineb7}
C {ipin.sym} -400 160 0 0 {name=p5 lab=fineb6}
C {ipin.sym} -400 200 0 0 {name=p6 lab=fineb5}
C {ipin.sym} -400 240 0 0 {name=p7 lab=fineb4}
C {ipin.sym} -400 280 0 0 {name=p8 lab=fineb3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=fineb2}
C {ipin.sym} -400 360 0 0 {name=p10 lab=fineb1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=fineb0}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=1.55e-6 l=1.55e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=cp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=f8p}
T {4 units of bit 8} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M1 w=1u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 -30 0 1 {name=l3 sig_type=std_logic lab=f8p}
C {lab_pin.sym} 300 0 0 0 {name=l4 sig_type=std_logic lab=fineb8}
C {lab_pin.sym} 340 30 0 1 {name=l5 sig_type=std_logic lab=GND}
C {lab_pin.sym} 340 0 0 1 {name=l6 sig_type=std_logic lab=GND}
T {switch} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=4}
C {lab_pin.sym} 640 -30 0 0 {name=l7 sig_type=std_logic lab=f8p}
C {lab_pin.sym} 640 30 0 0 {name=l8 sig_type=std_logic lab=GND}
T {bleed} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C2 model=cap_cmim w=1.55e-6 l=1.55e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l9 sig_type=std_logic lab=cn}
C {lab_pin.sym} 960 30 0 0 {name=l10 sig_type=std_logic lab=f8n}
T {4 units of bit 8} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M2 w=1u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 -30 0 1 {name=l11 sig_type=std_logic lab=f8n}
C {lab_pin.sym} 1260 0 0 0 {name=l12 sig_type=std_logic lab=fineb8}
C {lab_pin.sym} 1300 30 0 1 {name=l13 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1300 0 0 1 {name=l14 sig_type=std_logic lab=GND}
T {switch} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R2 w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1600 -30 0 0 {name=l15 sig_type=std_logic lab=f8n}
C {lab_pin.sym} 1600 30 0 0 {name=l16 sig_type=std_logic lab=GND}
T {bleed} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 340 0 0 {name=C3 model=cap_cmim w=1.55e-6 l=1.55e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 0 310 0 0 {name=l17 sig_type=std_logic lab=cp}
C {lab_pin.sym} 0 370 0 0 {name=l18 sig_type=std_logic lab=f7p}
T {2 units of bit 7} -40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 340 0 0 {name=M3 w=1u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 310 0 1 {name=l19 sig_type=std_logic lab=f7p}
C {lab_pin.sym} 300 340 0 0 {name=l20 sig_type=std_logic lab=fineb7}
C {lab_pin.sym} 340 370 0 1 {name=l21 sig_type=std_logic lab=GND}
C {lab_pin.sym} 340 340 0 1 {name=l22 sig_type=std_logic lab=GND}
T {switch} 280 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 340 0 0 {name=R3 w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=2}
C {lab_pin.sym} 640 310 0 0 {name=l23 sig_type=std_logic lab=f7p}
C {lab_pin.sym} 640 370 0 0 {name=l24 sig_type=std_logic lab=GND}
T {bleed} 600 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 340 0 0 {name=C4 model=cap_cmim w=1.55e-6 l=1.55e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 960 310 0 0 {name=l25 sig_type=std_logic lab=cn}
C {lab_pin.sym} 960 370 0 0 {name=l26 sig_type=std_logic lab=f7n}
T {2 units of bit 7} 920 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 340 0 0 {name=M4 w=1u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 310 0 1 {name=l27 sig_type=std_logic lab=f7n}
C {lab_pin.sym} 1260 340 0 0 {name=l28 sig_type=std_logic lab=fineb7}
C {lab_pin.sym} 1300 370 0 1 {name=l29 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1300 340 0 1 {name=l30 sig_type=std_logic lab=GND}
T {switch} 1240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 340 0 0 {name=R4 w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1600 310 0 0 {name=l31 sig_type=std_logic lab=f7n}
C {lab_pin.sym} 1600 370 0 0 {name=l32 sig_type=std_logic lab=GND}
T {bleed} 1560 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 680 0 0 {name=C5 model=cap_cmim w=1.55e-6 l=1.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 650 0 0 {name=l33 sig_type=std_logic lab=cp}
C {lab_pin.sym} 0 710 0 0 {name=l34 sig_type=std_logic lab=f6p}
T {1 units of bit 6} -40 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 680 0 0 {name=M5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 650 0 1 {name=l35 sig_type=std_logic lab=f6p}
C {lab_pin.sym} 300 680 0 0 {name=l36 sig_type=std_logic lab=fineb6}
C {lab_pin.sym} 340 710 0 1 {name=l37 sig_type=std_logic lab=GND}
C {lab_pin.sym} 340 680 0 1 {name=l38 sig_type=std_logic lab=GND}
T {switch} 280 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 680 0 0 {name=R5 w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 650 0 0 {name=l39 sig_type=std_logic lab=f6p}
C {lab_pin.sym} 640 710 0 0 {name=l40 sig_type=std_logic lab=GND}
T {bleed} 600 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 680 0 0 {name=C6 model=cap_cmim w=1.55e-6 l=1.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 650 0 0 {name=l41 sig_type=std_logic lab=cn}
C {lab_pin.sym} 960 710 0 0 {name=l42 sig_type=std_logic lab=f6n}
T {1 units of bit 6} 920 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 680 0 0 {name=M6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 650 0 1 {name=l43 sig_type=std_logic lab=f6n}
C {lab_pin.sym} 1260 680 0 0 {name=l44 sig_type=std_logic lab=fineb6}
C {lab_pin.sym} 1300 710 0 1 {name=l45 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1300 680 0 1 {name=l46 sig_type=std_logic lab=GND}
T {switch} 1240 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 680 0 0 {name=R6 w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 650 0 0 {name=l47 sig_type=std_logic lab=f6n}
C {lab_pin.sym} 1600 710 0 0 {name=l48 sig_type=std_logic lab=GND}
T {bleed} 1560 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1020 0 0 {name=C7 model=cap_cmim w=1.55e-6 l=1.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 990 0 0 {name=l49 sig_type=std_logic lab=cp}
C {lab_pin.sym} 0 1050 0 0 {name=l50 sig_type=std_logic lab=f5p}
T {one unit, bit 5} -40 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1020 0 0 {name=M7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 990 0 1 {name=l51 sig_type=std_logic lab=f5p}
C {lab_pin.sym} 300 1020 0 0 {name=l52 sig_type=std_logic lab=fineb5}
C {lab_pin.sym} 340 1050 0 1 {name=l53 sig_type=std_logic lab=GND}
C {lab_pin.sym} 340 1020 0 1 {name=l54 sig_type=std_logic lab=GND}
T {switch} 280 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1020 0 0 {name=R7 w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 990 0 0 {name=l55 sig_type=std_logic lab=f5p}
C {lab_pin.sym} 640 1050 0 0 {name=l56 sig_type=std_logic lab=GND}
T {bleed} 600 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1360 0 0 {name=C8 model=cap_cmim w=1.55e-6 l=1.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1330 0 0 {name=l57 sig_type=std_logic lab=cn}
C {lab_pin.sym} 0 1390 0 0 {name=l58 sig_type=std_logic lab=f0n}
T {bit 0, unit cap into a divider} -40 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1360 0 0 {name=C9 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1330 0 0 {name=l59 sig_type=std_logic lab=f0n}
C {lab_pin.sym} 320 1390 0 0 {name=l60 sig_type=std_logic lab=GND}
T {sets bit 0 just under 1/32 of a unit} 280 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1360 0 0 {name=M8 w=12u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1330 0 1 {name=l61 sig_type=std_logic lab=f0n}
C {lab_pin.sym} 620 1360 0 0 {name=l62 sig_type=std_logic lab=fineb0}
C {lab_pin.sym} 660 1390 0 1 {name=l63 sig_type=std_logic lab=GND}
C {lab_pin.sym} 660 1360 0 1 {name=l64 sig_type=std_logic lab=GND}
T {wide, so ron adds no droop with f} 600 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1360 0 0 {name=R8 w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1330 0 0 {name=l65 sig_type=std_logic lab=f0n}
C {lab_pin.sym} 960 1390 0 0 {name=l66 sig_type=std_logic lab=GND}
T {bleed} 920 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1700 0 0 {name=C10 model=cap_cmim w=1.55e-6 l=1.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1670 0 0 {name=l67 sig_type=std_logic lab=cn}
C {lab_pin.sym} 0 1730 0 0 {name=l68 sig_type=std_logic lab=f1n}
T {bit 1, unit cap into a divider} -40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1700 0 0 {name=C11 model=cap_cmim w=9.7e-6 l=9.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1670 0 0 {name=l69 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 320 1730 0 0 {name=l70 sig_type=std_logic lab=GND}
T {sets bit 1 just under 2/32 of a unit} 280 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1700 0 0 {name=M9 w=12u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1670 0 1 {name=l71 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 620 1700 0 0 {name=l72 sig_type=std_logic lab=fineb1}
C {lab_pin.sym} 660 1730 0 1 {name=l73 sig_type=std_logic lab=GND}
C {lab_pin.sym} 660 1700 0 1 {name=l74 sig_type=std_logic lab=GND}
T {wide, so ron adds no droop with f} 600 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1700 0 0 {name=R9 w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1670 0 0 {name=l75 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 960 1730 0 0 {name=l76 sig_type=std_logic lab=GND}
T {bleed} 920 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2040 0 0 {name=C12 model=cap_cmim w=1.55e-6 l=1.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2010 0 0 {name=l77 sig_type=std_logic lab=cn}
C {lab_pin.sym} 0 2070 0 0 {name=l78 sig_type=std_logic lab=f2n}
T {bit 2, unit cap into a divider} -40 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 2040 0 0 {name=C13 model=cap_cmim w=6.35e-6 l=6.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 2010 0 0 {name=l79 sig_type=std_logic lab=f2n}
C {lab_pin.sym} 320 2070 0 0 {name=l80 sig_type=std_logic lab=GND}
T {sets bit 2 just under 4/32 of a unit} 280 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2040 0 0 {name=M10 w=12u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 2010 0 1 {name=l81 sig_type=std_logic lab=f2n}
C {lab_pin.sym} 620 2040 0 0 {name=l82 sig_type=std_logic lab=fineb2}
C {lab_pin.sym} 660 2070 0 1 {name=l83 sig_type=std_logic lab=GND}
C {lab_pin.sym} 660 2040 0 1 {name=l84 sig_type=std_logic lab=GND}
T {wide, so ron adds no droop with f} 600 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2040 0 0 {name=R10 w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2010 0 0 {name=l85 sig_type=std_logic lab=f2n}
C {lab_pin.sym} 960 2070 0 0 {name=l86 sig_type=std_logic lab=GND}
T {bleed} 920 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2380 0 0 {name=C14 model=cap_cmim w=1.55e-6 l=1.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2350 0 0 {name=l87 sig_type=std_logic lab=cn}
C {lab_pin.sym} 0 2410 0 0 {name=l88 sig_type=std_logic lab=f3n}
T {bit 3, unit cap into a divider} -40 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 2380 0 0 {name=C15 model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 2350 0 0 {name=l89 sig_type=std_logic lab=f3n}
C {lab_pin.sym} 320 2410 0 0 {name=l90 sig_type=std_logic lab=GND}
T {sets bit 3 just under 8/32 of a unit} 280 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2380 0 0 {name=M11 w=12u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 2350 0 1 {name=l91 sig_type=std_logic lab=f3n}
C {lab_pin.sym} 620 2380 0 0 {name=l92 sig_type=std_logic lab=fineb3}
C {lab_pin.sym} 660 2410 0 1 {name=l93 sig_type=std_logic lab=GND}
C {lab_pin.sym} 660 2380 0 1 {name=l94 sig_type=std_logic lab=GND}
T {wide, so ron adds no droop with f} 600 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2380 0 0 {name=R11 w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2350 0 0 {name=l95 sig_type=std_logic lab=f3n}
C {lab_pin.sym} 960 2410 0 0 {name=l96 sig_type=std_logic lab=GND}
T {bleed} 920 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2720 0 0 {name=C16 model=cap_cmim w=1.55e-6 l=1.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2690 0 0 {name=l97 sig_type=std_logic lab=cn}
C {lab_pin.sym} 0 2750 0 0 {name=l98 sig_type=std_logic lab=f4n}
T {bit 4, unit cap into a divider} -40 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 2720 0 0 {name=C17 model=cap_cmim w=1.92e-6 l=1.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 2690 0 0 {name=l99 sig_type=std_logic lab=f4n}
C {lab_pin.sym} 320 2750 0 0 {name=l100 sig_type=std_logic lab=GND}
T {sets bit 4 just under 16/32 of a unit} 280 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2720 0 0 {name=M12 w=6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 2690 0 1 {name=l101 sig_type=std_logic lab=f4n}
C {lab_pin.sym} 620 2720 0 0 {name=l102 sig_type=std_logic lab=fineb4}
C {lab_pin.sym} 660 2750 0 1 {name=l103 sig_type=std_logic lab=GND}
C {lab_pin.sym} 660 2720 0 1 {name=l104 sig_type=std_logic lab=GND}
T {wide, so ron adds no droop with f} 600 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2720 0 0 {name=R12 w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2690 0 0 {name=l105 sig_type=std_logic lab=f4n}
C {lab_pin.sym} 960 2750 0 0 {name=l106 sig_type=std_logic lab=GND}
T {bleed} 920 2770 0 0 0.2 0.2 {}
