v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vdd}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ba[3:0]}
C {ipin.sym} -400 120 0 0 {name=p4 lab=bb[3:0]}
C {ipin.sym} -400 160 0 0 {name=p5 lab=bc[3:0]}
C {ipin.sym} -400 200 0 0 {name=p6 lab=bd[3:0]}
C {ipin.sym} -400 240 0 0 {name=p7 lab=bt[2:0]}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vbn}
C {iopin.sym} -400 320 0 0 {name=p9 lab=tail1}
C {iopin.sym} -400 360 0 0 {name=p10 lab=tail2}
C {iopin.sym} -400 400 0 0 {name=p11 lab=tail3}
C {iopin.sym} -400 440 0 0 {name=p12 lab=tail4}
C {opin.sym} -400 480 0 0 {name=p13 lab=hold}
T {tail dac. the band code's two top bits pick a segment of 16 bands, whose step is 1, 2, 4 or 8 units: a stage draws 44, 60, 92 and 156 units at bands 0, 16, 32 and 48 and 276 at band 63, so that a step stays near 5 % of the current or below. A unit carries a sixteenth of the bias current} 0 -100 0 0 0.3 0.3 {}
T {each switch carries the four stages' units of its group, 1 um for every 4 units, so that every group sees the same 9 mV} 0 -60 0 0 0.3 0.3 {}
T {the switch gates take band lines that the logic decodes: ba is band[3:0], bb, bc and bd are band[3:0] from bands 16, 32 and 48, and bt[0], bt[1] and bt[2] switch the bases from bands 16, 32 and 48} 0 -140 0 0 0.3 0.3 {}
T {the always-on switch has its gate at vdd, so no tail current flows before vdd is up} 0 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M1[3:0] w=1u l=1u ng=1 m=44 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.19p ps=2.68u pd=1.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=tail1,tail2,tail3,tail4}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=sf}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=GND}
T {44 units a stage, fixed, band 0} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=M2 w=1u l=0.13u ng=1 m=44 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 310 0 1 {name=l5 lab=sf}
C {lab_pin.sym} -20 340 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 370 0 1 {name=l7 lab=GND}
C {lab_pin.sym} 20 340 0 1 {name=l8 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 200 0 0 {name=M3[3:0] w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.19p ps=2.68u pd=1.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 170 0 1 {name=l9 lab=tail1,tail2,tail3,tail4}
C {lab_pin.sym} 300 200 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 340 230 0 1 {name=l11 lab=s0a}
C {lab_pin.sym} 340 200 0 1 {name=l12 lab=GND}
T {1 units a stage, band bit 0, one step} 280 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 340 0 0 {name=M4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 310 0 1 {name=l13 lab=s0a}
C {lab_pin.sym} 300 340 0 0 {name=l14 lab=ba[0]}
C {lab_pin.sym} 340 370 0 1 {name=l15 lab=GND}
C {lab_pin.sym} 340 340 0 1 {name=l16 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 200 0 0 {name=M5[3:0] w=1u l=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.19p ps=2.68u pd=1.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 170 0 1 {name=l17 lab=tail1,tail2,tail3,tail4}
C {lab_pin.sym} 620 200 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 660 230 0 1 {name=l19 lab=s1a}
C {lab_pin.sym} 660 200 0 1 {name=l20 lab=GND}
T {2 units a stage, band bit 1, one step} 600 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 340 0 0 {name=M6 w=1u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 310 0 1 {name=l21 lab=s1a}
C {lab_pin.sym} 620 340 0 0 {name=l22 lab=ba[1]}
C {lab_pin.sym} 660 370 0 1 {name=l23 lab=GND}
C {lab_pin.sym} 660 340 0 1 {name=l24 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=M7[3:0] w=1u l=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.19p ps=2.68u pd=1.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 170 0 1 {name=l25 lab=tail1,tail2,tail3,tail4}
C {lab_pin.sym} 940 200 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 980 230 0 1 {name=l27 lab=s2a}
C {lab_pin.sym} 980 200 0 1 {name=l28 lab=GND}
T {4 units a stage, band bit 2, one step} 920 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 340 0 0 {name=M8 w=1u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 310 0 1 {name=l29 lab=s2a}
C {lab_pin.sym} 940 340 0 0 {name=l30 lab=ba[2]}
C {lab_pin.sym} 980 370 0 1 {name=l31 lab=GND}
C {lab_pin.sym} 980 340 0 1 {name=l32 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 200 0 0 {name=M9[3:0] w=1u l=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.19p ps=2.68u pd=1.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 170 0 1 {name=l33 lab=tail1,tail2,tail3,tail4}
C {lab_pin.sym} 1260 200 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 1300 230 0 1 {name=l35 lab=s3a}
C {lab_pin.sym} 1300 200 0 1 {name=l36 lab=GND}
T {8 units a stage, band bit 3, one step} 1240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 340 0 0 {name=M10 w=1u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 310 0 1 {name=l37 lab=s3a}
C {lab_pin.sym} 1260 340 0 0 {name=l38 lab=ba[3]}
C {lab_pin.sym} 1300 370 0 1 {name=l39 lab=GND}
C {lab_pin.sym} 1300 340 0 1 {name=l40 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=M11[3:0] w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.19p ps=2.68u pd=1.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 170 0 1 {name=l41 lab=tail1,tail2,tail3,tail4}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 1620 230 0 1 {name=l43 lab=s0b}
C {lab_pin.sym} 1620 200 0 1 {name=l44 lab=GND}
T {1 units a stage, band bit 0 from band 16, one more step} 1560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 340 0 0 {name=M12 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 310 0 1 {name=l45 lab=s0b}
C {lab_pin.sym} 1580 340 0 0 {name=l46 lab=bb[0]}
C {lab_pin.sym} 1620 370 0 1 {name=l47 lab=GND}
C {lab_pin.sym} 1620 340 0 1 {name=l48 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M13[3:0] w=1u l=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.19p ps=2.68u pd=1.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=tail1,tail2,tail3,tail4}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 20 530 0 1 {name=l51 lab=s1b}
C {lab_pin.sym} 20 500 0 1 {name=l52 lab=GND}
T {2 units a stage, band bit 1 from band 16, one more step} -40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M14 w=1u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 610 0 1 {name=l53 lab=s1b}
C {lab_pin.sym} -20 640 0 0 {name=l54 lab=bb[1]}
C {lab_pin.sym} 20 670 0 1 {name=l55 lab=GND}
C {lab_pin.sym} 20 640 0 1 {name=l56 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 500 0 0 {name=M15[3:0] w=1u l=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.19p ps=2.68u pd=1.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 470 0 1 {name=l57 lab=tail1,tail2,tail3,tail4}
C {lab_pin.sym} 300 500 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 340 530 0 1 {name=l59 lab=s2b}
C {lab_pin.sym} 340 500 0 1 {name=l60 lab=GND}
T {4 units a stage, band bit 2 from band 16, one more step} 280 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 640 0 0 {name=M16 w=1u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 610 0 1 {name=l61 lab=s2b}
C {lab_pin.sym} 300 640 0 0 {name=l62 lab=bb[2]}
C {lab_pin.sym} 340 670 0 1 {name=l63 lab=GND}
C {lab_pin.sym} 340 640 0 1 {name=l64 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 500 0 0 {name=M17[3:0] w=1u l=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.19p ps=2.68u pd=1.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 470 0 1 {name=l65 lab=tail1,tail2,tail3,tail4}
C {lab_pin.sym} 620 500 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 660 530 0 1 {name=l67 lab=s3b}
C {lab_pin.sym} 660 500 0 1 {name=l68 lab=GND}
T {8 units a stage, band bit 3 from band 16, one more step} 600 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 640 0 0 {name=M18 w=1u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 610 0 1 {name=l69 lab=s3b}
C {lab_pin.sym} 620 640 0 0 {name=l70 lab=bb[3]}
C {lab_pin.sym} 660 670 0 1 {name=l71 lab=GND}
C {lab_pin.sym} 660 640 0 1 {name=l72 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 500 0 0 {name=M19[3:0] w=1u l=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.19p ps=2.68u pd=1.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 470 0 1 {name=l73 lab=tail1,tail2,tail3,tail4}
C {lab_pin.sym} 940 500 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 980 530 0 1 {name=l75 lab=s0c}
C {lab_pin.sym} 980 500 0 1 {name=l76 lab=GND}
T {2 units a stage, band bit 0 from band 32, two more steps} 920 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 640 0 0 {name=M20 w=1u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 610 0 1 {name=l77 lab=s0c}
C {lab_pin.sym} 940 640 0 0 {name=l78 lab=bc[0]}
C {lab_pin.sym} 980 670 0 1 {name=l79 lab=GND}
C {lab_pin.sym} 980 640 0 1 {name=l80 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 500 0 0 {name=M21[3:0] w=1u l=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.19p ps=2.68u pd=1.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 470 0 1 {name=l81 lab=tail1,tail2,tail3,tail4}
C {lab_pin.sym} 1260 500 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 1300 530 0 1 {name=l83 lab=s1c}
C {lab_pin.sym} 1300 500 0 1 {name=l84 lab=GND}
T {4 units a stage, band bit 1 from band 32, two more steps} 1240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 640 0 0 {name=M22 w=1u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 610 0 1 {name=l85 lab=s1c}
C {lab_pin.sym} 1260 640 0 0 {name=l86 lab=bc[1]}
C {lab_pin.sym} 1300 670 0 1 {name=l87 lab=GND}
C {lab_pin.sym} 1300 640 0 1 {name=l88 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 500 0 0 {name=M23[3:0] w=1u l=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.19p ps=2.68u pd=1.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 470 0 1 {name=l89 lab=tail1,tail2,tail3,tail4}
C {lab_pin.sym} 1580 500 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 1620 530 0 1 {name=l91 lab=s2c}
C {lab_pin.sym} 1620 500 0 1 {name=l92 lab=GND}
T {8 units a stage, band bit 2 from band 32, two more steps} 1560 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 640 0 0 {name=M24 w=1u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 610 0 1 {name=l93 lab=s2c}
C {lab_pin.sym} 1580 640 0 0 {name=l94 lab=bc[2]}
C {lab_pin.sym} 1620 670 0 1 {name=l95 lab=GND}
C {lab_pin.sym} 1620 640 0 1 {name=l96 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M25[3:0] w=1u l=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.19p ps=2.68u pd=1.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=tail1,tail2,tail3,tail4}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=s3c}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=GND}
T {16 units a stage, band bit 3 from band 32, two more steps} -40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 940 0 0 {name=M26 w=1u l=0.13u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 910 0 1 {name=l101 lab=s3c}
C {lab_pin.sym} -20 940 0 0 {name=l102 lab=bc[3]}
C {lab_pin.sym} 20 970 0 1 {name=l103 lab=GND}
C {lab_pin.sym} 20 940 0 1 {name=l104 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 800 0 0 {name=M27[3:0] w=1u l=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.19p ps=2.68u pd=1.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 770 0 1 {name=l105 lab=tail1,tail2,tail3,tail4}
C {lab_pin.sym} 300 800 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 340 830 0 1 {name=l107 lab=s0d}
C {lab_pin.sym} 340 800 0 1 {name=l108 lab=GND}
T {4 units a stage, band bit 0 from band 48, four more steps} 280 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 940 0 0 {name=M28 w=1u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 910 0 1 {name=l109 lab=s0d}
C {lab_pin.sym} 300 940 0 0 {name=l110 lab=bd[0]}
C {lab_pin.sym} 340 970 0 1 {name=l111 lab=GND}
C {lab_pin.sym} 340 940 0 1 {name=l112 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 800 0 0 {name=M29[3:0] w=1u l=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.19p ps=2.68u pd=1.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 770 0 1 {name=l113 lab=tail1,tail2,tail3,tail4}
C {lab_pin.sym} 620 800 0 0 {name=l114 lab=vbn}
C {lab_pin.sym} 660 830 0 1 {name=l115 lab=s1d}
C {lab_pin.sym} 660 800 0 1 {name=l116 lab=GND}
T {8 units a stage, band bit 1 from band 48, four more steps} 600 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 940 0 0 {name=M30 w=1u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 910 0 1 {name=l117 lab=s1d}
C {lab_pin.sym} 620 940 0 0 {name=l118 lab=bd[1]}
C {lab_pin.sym} 660 970 0 1 {name=l119 lab=GND}
C {lab_pin.sym} 660 940 0 1 {name=l120 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 800 0 0 {name=M31[3:0] w=1u l=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.19p ps=2.68u pd=1.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 770 0 1 {name=l121 lab=tail1,tail2,tail3,tail4}
C {lab_pin.sym} 940 800 0 0 {name=l122 lab=vbn}
C {lab_pin.sym} 980 830 0 1 {name=l123 lab=s2d}
C {lab_pin.sym} 980 800 0 1 {name=l124 lab=GND}
T {16 units a stage, band bit 2 from band 48, four more steps} 920 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 940 0 0 {name=M32 w=1u l=0.13u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 910 0 1 {name=l125 lab=s2d}
C {lab_pin.sym} 940 940 0 0 {name=l126 lab=bd[2]}
C {lab_pin.sym} 980 970 0 1 {name=l127 lab=GND}
C {lab_pin.sym} 980 940 0 1 {name=l128 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 800 0 0 {name=M33[3:0] w=1u l=1u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.19p ps=2.68u pd=1.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 770 0 1 {name=l129 lab=tail1,tail2,tail3,tail4}
C {lab_pin.sym} 1260 800 0 0 {name=l130 lab=vbn}
C {lab_pin.sym} 1300 830 0 1 {name=l131 lab=s3d}
C {lab_pin.sym} 1300 800 0 1 {name=l132 lab=GND}
T {32 units a stage, band bit 3 from band 48, four more steps} 1240 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 940 0 0 {name=M34 w=1u l=0.13u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 910 0 1 {name=l133 lab=s3d}
C {lab_pin.sym} 1260 940 0 0 {name=l134 lab=bd[3]}
C {lab_pin.sym} 1300 970 0 1 {name=l135 lab=GND}
C {lab_pin.sym} 1300 940 0 1 {name=l136 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=M35[3:0] w=1u l=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.19p ps=2.68u pd=1.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 770 0 1 {name=l137 lab=tail1,tail2,tail3,tail4}
C {lab_pin.sym} 1580 800 0 0 {name=l138 lab=vbn}
C {lab_pin.sym} 1620 830 0 1 {name=l139 lab=st1}
C {lab_pin.sym} 1620 800 0 1 {name=l140 lab=GND}
T {16 units a stage, base from band 16} 1560 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 940 0 0 {name=M36 w=1u l=0.13u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 910 0 1 {name=l141 lab=st1}
C {lab_pin.sym} 1580 940 0 0 {name=l142 lab=bt[0]}
C {lab_pin.sym} 1620 970 0 1 {name=l143 lab=GND}
C {lab_pin.sym} 1620 940 0 1 {name=l144 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=M37[3:0] w=1u l=1u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.19p ps=2.68u pd=1.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1070 0 1 {name=l145 lab=tail1,tail2,tail3,tail4}
C {lab_pin.sym} -20 1100 0 0 {name=l146 lab=vbn}
C {lab_pin.sym} 20 1130 0 1 {name=l147 lab=st2}
C {lab_pin.sym} 20 1100 0 1 {name=l148 lab=GND}
T {32 units a stage, base from band 32} -40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1240 0 0 {name=M38 w=1u l=0.13u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1210 0 1 {name=l149 lab=st2}
C {lab_pin.sym} -20 1240 0 0 {name=l150 lab=bt[1]}
C {lab_pin.sym} 20 1270 0 1 {name=l151 lab=GND}
C {lab_pin.sym} 20 1240 0 1 {name=l152 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1100 0 0 {name=M39[3:0] w=1u l=1u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.19p ps=2.68u pd=1.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1070 0 1 {name=l153 lab=tail1,tail2,tail3,tail4}
C {lab_pin.sym} 300 1100 0 0 {name=l154 lab=vbn}
C {lab_pin.sym} 340 1130 0 1 {name=l155 lab=st3}
C {lab_pin.sym} 340 1100 0 1 {name=l156 lab=GND}
T {64 units a stage, base from band 48} 280 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1240 0 0 {name=M40 w=1u l=0.13u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1210 0 1 {name=l157 lab=st3}
C {lab_pin.sym} 300 1240 0 0 {name=l158 lab=bt[2]}
C {lab_pin.sym} 340 1270 0 1 {name=l159 lab=GND}
C {lab_pin.sym} 340 1240 0 1 {name=l160 lab=GND}
T {hold: high, and every fine switch node clamped to ground, until the bias runs. vbn needs both vdd (en) and vcc, so the clamps hold through either supply order} 0 2700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2800 0 0 {name=M41 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2830 0 1 {name=l1136 lab=hold}
C {lab_pin.sym} -20 2800 0 0 {name=l1137 lab=GND}
C {lab_pin.sym} 20 2770 0 1 {name=l1138 lab=vcc}
C {lab_pin.sym} 20 2800 0 1 {name=l1139 lab=vcc}
T {weak pull-up, a few ua} -40 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2800 0 0 {name=M42 w=1u l=1u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.19p ps=2.68u pd=1.38u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 2770 0 1 {name=l1140 lab=hold}
C {lab_pin.sym} 300 2800 0 0 {name=l1141 lab=vbn}
C {lab_pin.sym} 340 2830 0 1 {name=l1142 lab=GND}
C {lab_pin.sym} 340 2800 0 1 {name=l1143 lab=GND}
T {64 units, 120 ua, overpower the pull-up once vbn is up and clear the coupling capacitor in about 20 ns} 280 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 2800 0 0 {name=C4 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 2770 0 0 {name=l1150 lab=vcc}
C {lab_pin.sym} 640 2830 0 0 {name=l1151 lab=hold}
T {about 0.95 pf, several times the clamp gates: hold follows a fast vcc ramp, which the pull-up alone trails by some 100 ns while the collectors lift the open switch nodes past 1.32 v} 600 2850 0 0 0.2 0.2 {}
T {wire loads: dac to the core edge} 0 2940 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 3020 0 0 {name=C1[3:0] model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 2990 0 0 {name=l1144 lab=tail1,tail2,tail3,tail4}
C {lab_pin.sym} 0 3050 0 0 {name=l1145 lab=GND}
T {tail lines, 60 um} -40 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 3020 0 0 {name=C3[18:0] model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 800 2990 0 0 {name=l1148 lab=bt[2:0],bd[3:0],bc[3:0],bb[3:0],ba[3:0]}
C {lab_pin.sym} 800 3050 0 0 {name=l1149 lab=GND}
T {band lines to the switches} 760 3070 0 0 0.2 0.2 {}
