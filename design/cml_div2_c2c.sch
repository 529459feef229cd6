v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vcc}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vdd}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=vbcml}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=ibp_c2c}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=cip}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=cin}
C {opin.sym} -600 -160 0 0 {name=p7 lab=d4}
T {divide by two, from vcc} -200 -420 0 0 0.3 0.3 {}
C {cml_div2_c2c_latch.sym} 0 -300 0 0 {name=xmaster}
C {lab_pin.sym} -120 -300 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -120 -280 0 0 {name=l2 sig_type=std_logic lab=vbcml}
C {lab_pin.sym} -120 -260 0 0 {name=l3 sig_type=std_logic lab=sn}
C {lab_pin.sym} -120 -240 0 0 {name=l4 sig_type=std_logic lab=sp}
C {lab_pin.sym} 120 -300 0 1 {name=l5 sig_type=std_logic lab=cip}
C {lab_pin.sym} 120 -280 0 1 {name=l6 sig_type=std_logic lab=cin}
C {lab_pin.sym} 120 -260 0 1 {name=l7 sig_type=std_logic lab=mp}
C {lab_pin.sym} 120 -240 0 1 {name=l8 sig_type=std_logic lab=mn}
C {cml_div2_c2c_latch.sym} 600 -300 0 0 {name=xslave}
C {lab_pin.sym} 480 -300 0 0 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 480 -280 0 0 {name=l10 sig_type=std_logic lab=vbcml}
C {lab_pin.sym} 480 -260 0 0 {name=l11 sig_type=std_logic lab=mp}
C {lab_pin.sym} 480 -240 0 0 {name=l12 sig_type=std_logic lab=mn}
C {lab_pin.sym} 720 -300 0 1 {name=l13 sig_type=std_logic lab=cin}
C {lab_pin.sym} 720 -280 0 1 {name=l14 sig_type=std_logic lab=cip}
C {lab_pin.sym} 720 -260 0 1 {name=l15 sig_type=std_logic lab=sp}
C {lab_pin.sym} 720 -240 0 1 {name=l16 sig_type=std_logic lab=sn}
T {level shift: followers, then ac coupling onto the trip point of the first inverters} -200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -100 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 -30 0 1 {name=l17 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -120 0 0 0 {name=l18 sig_type=std_logic lab=sp}
C {lab_pin.sym} -80 30 0 1 {name=l19 sig_type=std_logic lab=ep}
C {lab_pin.sym} -80 0 0 1 {name=l20 sig_type=std_logic lab=GND}
T {follower isolates the latch} -140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 1 {name=l21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 180 0 0 0 {name=l22 sig_type=std_logic lab=sn}
C {lab_pin.sym} 220 30 0 1 {name=l23 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 0 0 1 {name=l24 sig_type=std_logic lab=GND}
T {follower} 160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M1 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -30 0 1 {name=l25 sig_type=std_logic lab=ep}
C {lab_pin.sym} 480 0 0 0 {name=l26 sig_type=std_logic lab=vbcml}
C {lab_pin.sym} 520 30 0 1 {name=l27 sig_type=std_logic lab=GND}
C {lab_pin.sym} 520 0 0 1 {name=l28 sig_type=std_logic lab=GND}
T {m=1, 0.1 ma into a light load} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M2 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 1 {name=l29 sig_type=std_logic lab=en}
C {lab_pin.sym} 780 0 0 0 {name=l30 sig_type=std_logic lab=vbcml}
C {lab_pin.sym} 820 30 0 1 {name=l31 sig_type=std_logic lab=GND}
C {lab_pin.sym} 820 0 0 1 {name=l32 sig_type=std_logic lab=GND}
T {m=1} 760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l33 sig_type=std_logic lab=ep}
C {lab_pin.sym} 1100 30 0 1 {name=l34 sig_type=std_logic lab=xa}
T {150 ff, 25 times the gate load} 1060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l35 sig_type=std_logic lab=en}
C {lab_pin.sym} 1400 30 0 1 {name=l36 sig_type=std_logic lab=xb}
T {150 ff} 1360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -30 0 1 {name=l37 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1700 30 0 1 {name=l38 sig_type=std_logic lab=xa}
T {10 kohm: 1.6 ns with the coupling cap; the keepers hold d4 between edges} 1660 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l39 sig_type=std_logic lab=vm}
C {lab_pin.sym} 2000 30 0 1 {name=l40 sig_type=std_logic lab=xb}
T {10 kohm} 1960 45 0 0 0.2 0.2 {}
T {trip-point reference and the ibp_c2c holder, from vdd} -200 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 250 0 0 {name=M3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 220 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 250 0 0 {name=l42 sig_type=std_logic lab=vm}
C {lab_pin.sym} -80 280 0 1 {name=l43 sig_type=std_logic lab=vm}
C {lab_pin.sym} -80 250 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {replica of the first inverters, shorted} -140 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=M4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 220 0 1 {name=l45 sig_type=std_logic lab=vm}
C {lab_pin.sym} 180 250 0 0 {name=l46 sig_type=std_logic lab=vm}
C {lab_pin.sym} 220 280 0 1 {name=l47 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 250 0 1 {name=l48 sig_type=std_logic lab=GND}
T {replica} 160 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 250 0 0 {name=M5 w=8u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 220 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 250 0 0 {name=l50 sig_type=std_logic lab=ibp_c2c}
C {lab_pin.sym} 520 280 0 1 {name=l51 sig_type=std_logic lab=ibp_c2c}
C {lab_pin.sym} 520 250 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {holds the 50 ua sink near 0.55 v; no pmos current is needed here} 460 295 0 0 0.2 0.2 {}
T {cmos converter: self-biased first stage, complementary chains with weak keepers} -200 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 500 0 0 {name=M6 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 470 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 500 0 0 {name=l54 sig_type=std_logic lab=xa}
C {lab_pin.sym} -80 530 0 1 {name=l55 sig_type=std_logic lab=a1}
C {lab_pin.sym} -80 500 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {first stage, twice its load: fast edges at ss, -40 c and 1.14 v} -140 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 500 0 0 {name=M7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 170 470 0 1 {name=l57 sig_type=std_logic lab=a1}
C {lab_pin.sym} 130 500 0 0 {name=l58 sig_type=std_logic lab=xa}
C {lab_pin.sym} 170 530 0 1 {name=l59 sig_type=std_logic lab=GND}
C {lab_pin.sym} 170 500 0 1 {name=l60 sig_type=std_logic lab=GND}
T {half the pmos width} 110 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=M8 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 470 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 500 0 0 {name=l62 sig_type=std_logic lab=xb}
C {lab_pin.sym} 520 530 0 1 {name=l63 sig_type=std_logic lab=b1}
C {lab_pin.sym} 520 500 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {first stage} 460 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 500 0 0 {name=M9 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 770 470 0 1 {name=l65 sig_type=std_logic lab=b1}
C {lab_pin.sym} 730 500 0 0 {name=l66 sig_type=std_logic lab=xb}
C {lab_pin.sym} 770 530 0 1 {name=l67 sig_type=std_logic lab=GND}
C {lab_pin.sym} 770 500 0 1 {name=l68 sig_type=std_logic lab=GND}
T {half the pmos width} 710 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=M10 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 470 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 500 0 0 {name=l70 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1120 530 0 1 {name=l71 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1120 500 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {second stage} 1060 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 500 0 0 {name=M11 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1370 470 0 1 {name=l73 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1330 500 0 0 {name=l74 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1370 530 0 1 {name=l75 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1370 500 0 1 {name=l76 sig_type=std_logic lab=GND}
T {half the pmos width} 1310 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 500 0 0 {name=M12 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 470 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 500 0 0 {name=l78 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1720 530 0 1 {name=l79 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1720 500 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {second stage} 1660 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 500 0 0 {name=M13 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1970 470 0 1 {name=l81 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1930 500 0 0 {name=l82 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1970 530 0 1 {name=l83 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1970 500 0 1 {name=l84 sig_type=std_logic lab=GND}
T {half the pmos width} 1910 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 760 0 0 {name=M14 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 730 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 760 0 0 {name=l86 sig_type=std_logic lab=b2}
C {lab_pin.sym} -80 790 0 1 {name=l87 sig_type=std_logic lab=a2}
C {lab_pin.sym} -80 760 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {keeper, 0.6 of the second stage: evens out the two chains} -140 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 760 0 0 {name=M15 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 170 730 0 1 {name=l89 sig_type=std_logic lab=a2}
C {lab_pin.sym} 130 760 0 0 {name=l90 sig_type=std_logic lab=b2}
C {lab_pin.sym} 170 790 0 1 {name=l91 sig_type=std_logic lab=GND}
C {lab_pin.sym} 170 760 0 1 {name=l92 sig_type=std_logic lab=GND}
T {half the pmos width} 110 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 760 0 0 {name=M16 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 730 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 760 0 0 {name=l94 sig_type=std_logic lab=a2}
C {lab_pin.sym} 520 790 0 1 {name=l95 sig_type=std_logic lab=b2}
C {lab_pin.sym} 520 760 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {keeper} 460 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 760 0 0 {name=M17 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 770 730 0 1 {name=l97 sig_type=std_logic lab=b2}
C {lab_pin.sym} 730 760 0 0 {name=l98 sig_type=std_logic lab=a2}
C {lab_pin.sym} 770 790 0 1 {name=l99 sig_type=std_logic lab=GND}
C {lab_pin.sym} 770 760 0 1 {name=l100 sig_type=std_logic lab=GND}
T {half the pmos width} 710 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 760 0 0 {name=M18 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 730 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 760 0 0 {name=l102 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1120 790 0 1 {name=l103 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1120 760 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {output driver for the tspc clock} 1060 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 760 0 0 {name=M19 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1370 730 0 1 {name=l105 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1330 760 0 0 {name=l106 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1370 790 0 1 {name=l107 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1370 760 0 1 {name=l108 sig_type=std_logic lab=GND}
T {half the pmos width} 1310 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 760 0 0 {name=M20 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 730 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 760 0 0 {name=l110 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1720 790 0 1 {name=l111 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1720 760 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {dummy, balances the load on a2} 1660 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 760 0 0 {name=M21 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1970 730 0 1 {name=l113 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1930 760 0 0 {name=l114 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1970 790 0 1 {name=l115 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1970 760 0 1 {name=l116 sig_type=std_logic lab=GND}
T {half the pmos width} 1910 805 0 0 0.2 0.2 {}
T {wire loads} -200 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -100 1150 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -100 1120 0 1 {name=l117 sig_type=std_logic lab=d4}
C {lab_pin.sym} -100 1180 0 1 {name=l118 sig_type=std_logic lab=GND}
T {100 um line to the tspc clock} -140 1195 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1150 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 1120 0 1 {name=l119 sig_type=std_logic lab=vbcml}
C {lab_pin.sym} 200 1180 0 1 {name=l120 sig_type=std_logic lab=GND}
T {bias line} 160 1195 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1150 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 1120 0 1 {name=l121 sig_type=std_logic lab=mp}
C {lab_pin.sym} 500 1180 0 1 {name=l122 sig_type=std_logic lab=GND}
T {latch crossover} 460 1195 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1150 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 700 1120 0 1 {name=l123 sig_type=std_logic lab=mn}
C {lab_pin.sym} 700 1180 0 1 {name=l124 sig_type=std_logic lab=GND}
T {latch crossover} 660 1195 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1150 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 1120 0 1 {name=l125 sig_type=std_logic lab=sp}
C {lab_pin.sym} 900 1180 0 1 {name=l126 sig_type=std_logic lab=GND}
T {latch crossover} 860 1195 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 1150 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 1120 0 1 {name=l127 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1100 1180 0 1 {name=l128 sig_type=std_logic lab=GND}
T {latch crossover} 1060 1195 0 0 0.2 0.2 {}
