v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vcc}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vload}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vbn}
C {iopin.sym} -400 120 0 0 {name=p4 lab=tail1}
C {iopin.sym} -400 160 0 0 {name=p5 lab=tail2}
C {iopin.sym} -400 200 0 0 {name=p6 lab=tail3}
C {iopin.sym} -400 240 0 0 {name=p7 lab=tail4}
C {ipin.sym} -400 280 0 0 {name=p8 lab=hold}
C {ipin.sym} -400 320 0 0 {name=p9 lab=seg[30:0]}
C {ipin.sym} -400 360 0 0 {name=p10 lab=bit[6:0]}
C {opin.sym} -400 400 0 0 {name=p11 lab=t1p}
C {opin.sym} -400 440 0 0 {name=p12 lab=t1n}
C {opin.sym} -400 480 0 0 {name=p13 lab=t2p}
C {opin.sym} -400 520 0 0 {name=p14 lab=t2n}
T {stages} 0 -80 0 0 0.3 0.3 {}
C {ring_stage.sym} 0 0 0 0 {name=xstage1}
C {lab_pin.sym} 120 80 0 1 {name=lv1 lab=GND}
C {lab_pin.sym} -120 0 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -120 20 0 0 {name=l2 lab=o4n}
C {lab_pin.sym} -120 40 0 0 {name=l3 lab=o4p}
C {lab_pin.sym} -120 60 0 0 {name=l4 lab=t1p}
C {lab_pin.sym} -120 80 0 0 {name=l5 lab=t1n}
C {lab_pin.sym} -120 100 0 0 {name=l6 lab=c1p}
C {lab_pin.sym} 120 0 0 1 {name=l7 lab=c1n}
C {lab_pin.sym} 120 20 0 1 {name=l8 lab=tail1}
C {lab_pin.sym} 120 40 0 1 {name=l9 lab=vload}
C {lab_pin.sym} 120 60 0 1 {name=l10 lab=vbn}
T {inverting feedback from stage 4} -120 130 0 0 0.2 0.2 {}
C {ring_stage.sym} 400 0 0 0 {name=xstage2}
C {lab_pin.sym} 520 80 0 1 {name=lv2 lab=GND}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=vcc}
C {lab_pin.sym} 280 20 0 0 {name=l12 lab=t1p}
C {lab_pin.sym} 280 40 0 0 {name=l13 lab=t1n}
C {lab_pin.sym} 280 60 0 0 {name=l14 lab=t2p}
C {lab_pin.sym} 280 80 0 0 {name=l15 lab=t2n}
C {lab_pin.sym} 280 100 0 0 {name=l16 lab=c2p}
C {lab_pin.sym} 520 0 0 1 {name=l17 lab=c2n}
C {lab_pin.sym} 520 20 0 1 {name=l18 lab=tail2}
C {lab_pin.sym} 520 40 0 1 {name=l19 lab=vload}
C {lab_pin.sym} 520 60 0 1 {name=l20 lab=vbn}
C {ring_stage.sym} 800 0 0 0 {name=xstage3}
C {lab_pin.sym} 920 80 0 1 {name=lv3 lab=GND}
C {lab_pin.sym} 680 0 0 0 {name=l21 lab=vcc}
C {lab_pin.sym} 680 20 0 0 {name=l22 lab=t2p}
C {lab_pin.sym} 680 40 0 0 {name=l23 lab=t2n}
C {lab_pin.sym} 680 60 0 0 {name=l24 lab=o3p}
C {lab_pin.sym} 680 80 0 0 {name=l25 lab=o3n}
C {lab_pin.sym} 680 100 0 0 {name=l26 lab=c3p}
C {lab_pin.sym} 920 0 0 1 {name=l27 lab=c3n}
C {lab_pin.sym} 920 20 0 1 {name=l28 lab=tail3}
C {lab_pin.sym} 920 40 0 1 {name=l29 lab=vload}
C {lab_pin.sym} 920 60 0 1 {name=l30 lab=vbn}
C {ring_stage.sym} 1200 0 0 0 {name=xstage4}
C {lab_pin.sym} 1320 80 0 1 {name=lv4 lab=GND}
C {lab_pin.sym} 1080 0 0 0 {name=l31 lab=vcc}
C {lab_pin.sym} 1080 20 0 0 {name=l32 lab=o3p}
C {lab_pin.sym} 1080 40 0 0 {name=l33 lab=o3n}
C {lab_pin.sym} 1080 60 0 0 {name=l34 lab=o4p}
C {lab_pin.sym} 1080 80 0 0 {name=l35 lab=o4n}
C {lab_pin.sym} 1080 100 0 0 {name=l36 lab=c4p}
C {lab_pin.sym} 1320 0 0 1 {name=l37 lab=c4n}
C {lab_pin.sym} 1320 20 0 1 {name=l38 lab=tail4}
C {lab_pin.sym} 1320 40 0 1 {name=l39 lab=vload}
C {lab_pin.sym} 1320 60 0 1 {name=l40 lab=vbn}
T {fine segments, a pair of units on each segment line; segment j sits on stage (j mod 4) + 1} 0 220 0 0 0.3 0.3 {}
C {ring_unit.sym} 0 300 0 0 {name=xseg1p[7:0]}
C {lab_pin.sym} -80 380 0 0 {name=lv5 lab=GND}
C {lab_pin.sym} -80 300 0 0 {name=l41 lab=c1p}
C {lab_pin.sym} -80 320 0 0 {name=l42 lab=seg[28],seg[24],seg[20],seg[16],seg[12],seg[8],seg[4],seg[0]}
C {lab_pin.sym} -80 340 0 0 {name=l43 lab=hold}
C {lab_pin.sym} -80 360 0 0 {name=l44 lab=x1p[7:0]}
C {ring_unit.sym} 400 300 0 0 {name=xseg1n[7:0]}
C {lab_pin.sym} 320 380 0 0 {name=lv6 lab=GND}
C {lab_pin.sym} 320 300 0 0 {name=l45 lab=c1n}
C {lab_pin.sym} 320 320 0 0 {name=l46 lab=seg[28],seg[24],seg[20],seg[16],seg[12],seg[8],seg[4],seg[0]}
C {lab_pin.sym} 320 340 0 0 {name=l47 lab=hold}
C {lab_pin.sym} 320 360 0 0 {name=l48 lab=x1n[7:0]}
C {ring_unit.sym} 800 300 0 0 {name=xseg2p[7:0]}
C {lab_pin.sym} 720 380 0 0 {name=lv7 lab=GND}
C {lab_pin.sym} 720 300 0 0 {name=l49 lab=c2p}
C {lab_pin.sym} 720 320 0 0 {name=l50 lab=seg[29],seg[25],seg[21],seg[17],seg[13],seg[9],seg[5],seg[1]}
C {lab_pin.sym} 720 340 0 0 {name=l51 lab=hold}
C {lab_pin.sym} 720 360 0 0 {name=l52 lab=x2p[7:0]}
C {ring_unit.sym} 1200 300 0 0 {name=xseg2n[7:0]}
C {lab_pin.sym} 1120 380 0 0 {name=lv8 lab=GND}
C {lab_pin.sym} 1120 300 0 0 {name=l53 lab=c2n}
C {lab_pin.sym} 1120 320 0 0 {name=l54 lab=seg[29],seg[25],seg[21],seg[17],seg[13],seg[9],seg[5],seg[1]}
C {lab_pin.sym} 1120 340 0 0 {name=l55 lab=hold}
C {lab_pin.sym} 1120 360 0 0 {name=l56 lab=x2n[7:0]}
C {ring_unit.sym} 0 460 0 0 {name=xseg3p[7:0]}
C {lab_pin.sym} -80 540 0 0 {name=lv9 lab=GND}
C {lab_pin.sym} -80 460 0 0 {name=l57 lab=c3p}
C {lab_pin.sym} -80 480 0 0 {name=l58 lab=seg[30],seg[26],seg[22],seg[18],seg[14],seg[10],seg[6],seg[2]}
C {lab_pin.sym} -80 500 0 0 {name=l59 lab=hold}
C {lab_pin.sym} -80 520 0 0 {name=l60 lab=x3p[7:0]}
C {ring_unit.sym} 400 460 0 0 {name=xseg3n[7:0]}
C {lab_pin.sym} 320 540 0 0 {name=lv10 lab=GND}
C {lab_pin.sym} 320 460 0 0 {name=l61 lab=c3n}
C {lab_pin.sym} 320 480 0 0 {name=l62 lab=seg[30],seg[26],seg[22],seg[18],seg[14],seg[10],seg[6],seg[2]}
C {lab_pin.sym} 320 500 0 0 {name=l63 lab=hold}
C {lab_pin.sym} 320 520 0 0 {name=l64 lab=x3n[7:0]}
C {ring_unit.sym} 800 460 0 0 {name=xseg4p[6:0]}
C {lab_pin.sym} 720 540 0 0 {name=lv11 lab=GND}
C {lab_pin.sym} 720 460 0 0 {name=l65 lab=c4p}
C {lab_pin.sym} 720 480 0 0 {name=l66 lab=seg[27],seg[23],seg[19],seg[15],seg[11],seg[7],seg[3]}
C {lab_pin.sym} 720 500 0 0 {name=l67 lab=hold}
C {lab_pin.sym} 720 520 0 0 {name=l68 lab=x4p[6:0]}
C {ring_unit.sym} 1200 460 0 0 {name=xseg4n[6:0]}
C {lab_pin.sym} 1120 540 0 0 {name=lv12 lab=GND}
C {lab_pin.sym} 1120 460 0 0 {name=l69 lab=c4n}
C {lab_pin.sym} 1120 480 0 0 {name=l70 lab=seg[27],seg[23],seg[19],seg[15],seg[11],seg[7],seg[3]}
C {lab_pin.sym} 1120 500 0 0 {name=l71 lab=hold}
C {lab_pin.sym} 1120 520 0 0 {name=l72 lab=x4n[6:0]}
T {lower bits. bit 6 is one unit. bits 5 to 0 hang a cmim divider on a unit's switch node, and each switch is widened with its divider so that the switch's on resistance times the node stays near a unit's, which keeps the weights within 3 % from 1 to 6 GHz (bits 1 and 0, 4 lsb together, within 25 %). the dividers of bits 4 to 2 are sized for the drawn core, whose units switch about a third less than these schematic cells} 0 640 0 0 0.3 0.3 {}
C {ring_unit.sym} 0 720 0 0 {name=xbit6}
C {lab_pin.sym} -80 800 0 0 {name=lv13 lab=GND}
C {lab_pin.sym} -80 720 0 0 {name=l73 lab=c4p}
C {lab_pin.sym} -80 740 0 0 {name=l74 lab=bit[6]}
C {lab_pin.sym} -80 760 0 0 {name=l75 lab=hold}
C {lab_pin.sym} -80 780 0 0 {name=l76 lab=xb6}
T {bit 6, one unit} -80 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C1 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l400 lab=c4n}
C {lab_pin.sym} 0 930 0 0 {name=l401 lab=xb5}
T {bit 5, smallest cmim} -40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 900 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 870 0 1 {name=l402 lab=xb5}
C {lab_pin.sym} 300 900 0 0 {name=l403 lab=bit[5]}
C {lab_pin.sym} 340 930 0 1 {name=l404 lab=GND}
C {lab_pin.sym} 340 900 0 1 {name=l405 lab=GND}
T {switch, 1 um} 280 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 900 0 0 {name=M2 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 870 0 1 {name=l406 lab=xb5}
C {lab_pin.sym} 620 900 0 0 {name=l407 lab=hold}
C {lab_pin.sym} 660 930 0 1 {name=l408 lab=GND}
C {lab_pin.sym} 660 900 0 1 {name=l409 lab=GND}
T {clamp} 600 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 900 0 0 {name=C2 model=cap_cmim w=1.34e-6 l=1.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 870 0 0 {name=l410 lab=xb5}
C {lab_pin.sym} 960 930 0 0 {name=l411 lab=GND}
T {divider} 920 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=C4 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l414 lab=c1p}
C {lab_pin.sym} 0 1070 0 0 {name=l415 lab=xb4}
T {bit 4, smallest cmim} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1040 0 0 {name=M3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1010 0 1 {name=l416 lab=xb4}
C {lab_pin.sym} 300 1040 0 0 {name=l417 lab=bit[4]}
C {lab_pin.sym} 340 1070 0 1 {name=l418 lab=GND}
C {lab_pin.sym} 340 1040 0 1 {name=l419 lab=GND}
T {switch, 2 um} 280 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1040 0 0 {name=M4 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1010 0 1 {name=l420 lab=xb4}
C {lab_pin.sym} 620 1040 0 0 {name=l421 lab=hold}
C {lab_pin.sym} 660 1070 0 1 {name=l422 lab=GND}
C {lab_pin.sym} 660 1040 0 1 {name=l423 lab=GND}
T {clamp} 600 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1040 0 0 {name=C5 model=cap_cmim w=2.96e-6 l=2.96e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1010 0 0 {name=l424 lab=xb4}
C {lab_pin.sym} 960 1070 0 0 {name=l425 lab=GND}
T {divider} 920 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1180 0 0 {name=C7 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1150 0 0 {name=l428 lab=c1n}
C {lab_pin.sym} 0 1210 0 0 {name=l429 lab=xb3}
T {bit 3, smallest cmim} -40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1180 0 0 {name=M5 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1150 0 1 {name=l430 lab=xb3}
C {lab_pin.sym} 300 1180 0 0 {name=l431 lab=bit[3]}
C {lab_pin.sym} 340 1210 0 1 {name=l432 lab=GND}
C {lab_pin.sym} 340 1180 0 1 {name=l433 lab=GND}
T {switch, 4 um} 280 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1180 0 0 {name=M6 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1150 0 1 {name=l434 lab=xb3}
C {lab_pin.sym} 620 1180 0 0 {name=l435 lab=hold}
C {lab_pin.sym} 660 1210 0 1 {name=l436 lab=GND}
C {lab_pin.sym} 660 1180 0 1 {name=l437 lab=GND}
T {clamp} 600 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1180 0 0 {name=C8 model=cap_cmim w=4.31e-6 l=4.31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1150 0 0 {name=l438 lab=xb3}
C {lab_pin.sym} 960 1210 0 0 {name=l439 lab=GND}
T {divider} 920 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1320 0 0 {name=C10 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1290 0 0 {name=l442 lab=c2p}
C {lab_pin.sym} 0 1350 0 0 {name=l443 lab=xb2}
T {bit 2, smallest cmim} -40 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1320 0 0 {name=M7 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1290 0 1 {name=l444 lab=xb2}
C {lab_pin.sym} 300 1320 0 0 {name=l445 lab=bit[2]}
C {lab_pin.sym} 340 1350 0 1 {name=l446 lab=GND}
C {lab_pin.sym} 340 1320 0 1 {name=l447 lab=GND}
T {switch, 8 um} 280 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1320 0 0 {name=M8 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1290 0 1 {name=l448 lab=xb2}
C {lab_pin.sym} 620 1320 0 0 {name=l449 lab=hold}
C {lab_pin.sym} 660 1350 0 1 {name=l450 lab=GND}
C {lab_pin.sym} 660 1320 0 1 {name=l451 lab=GND}
T {clamp} 600 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1320 0 0 {name=C11 model=cap_cmim w=7.335e-6 l=7.335e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1290 0 0 {name=l452 lab=xb2}
C {lab_pin.sym} 960 1350 0 0 {name=l453 lab=GND}
T {divider} 920 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1460 0 0 {name=C13 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1430 0 0 {name=l456 lab=c2n}
C {lab_pin.sym} 0 1490 0 0 {name=l457 lab=xb1}
T {bit 1, smallest cmim} -40 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1460 0 0 {name=M9 w=16u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1430 0 1 {name=l458 lab=xb1}
C {lab_pin.sym} 300 1460 0 0 {name=l459 lab=bit[1]}
C {lab_pin.sym} 340 1490 0 1 {name=l460 lab=GND}
C {lab_pin.sym} 340 1460 0 1 {name=l461 lab=GND}
T {switch, 16 um} 280 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1460 0 0 {name=M10 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1430 0 1 {name=l462 lab=xb1}
C {lab_pin.sym} 620 1460 0 0 {name=l463 lab=hold}
C {lab_pin.sym} 660 1490 0 1 {name=l464 lab=GND}
C {lab_pin.sym} 660 1460 0 1 {name=l465 lab=GND}
T {clamp} 600 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1460 0 0 {name=C14 model=cap_cmim w=9.97e-6 l=9.97e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1430 0 0 {name=l466 lab=xb1}
C {lab_pin.sym} 960 1490 0 0 {name=l467 lab=GND}
T {divider} 920 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=C16 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l470 lab=c3p}
C {lab_pin.sym} 0 1630 0 0 {name=l471 lab=xb0}
T {bit 0, smallest cmim} -40 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1600 0 0 {name=M11 w=16u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1570 0 1 {name=l472 lab=xb0}
C {lab_pin.sym} 300 1600 0 0 {name=l473 lab=bit[0]}
C {lab_pin.sym} 340 1630 0 1 {name=l474 lab=GND}
C {lab_pin.sym} 340 1600 0 1 {name=l475 lab=GND}
T {switch, 16 um} 280 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1600 0 0 {name=M12 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1570 0 1 {name=l476 lab=xb0}
C {lab_pin.sym} 620 1600 0 0 {name=l477 lab=hold}
C {lab_pin.sym} 660 1630 0 1 {name=l478 lab=GND}
C {lab_pin.sym} 660 1600 0 1 {name=l479 lab=GND}
T {clamp} 600 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1600 0 0 {name=C17 model=cap_cmim w=16.64e-6 l=16.64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1570 0 0 {name=l480 lab=xb0}
C {lab_pin.sym} 960 1630 0 0 {name=l481 lab=GND}
T {divider} 920 1650 0 0 0.2 0.2 {}
T {tap dummies: stage 3 carries the input of cml_div2 and stage 4 that of outbuf, as measured at typ, each with the 15 ff of line that the real taps see outside the core} 0 1540 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1620 0 0 {name=C27[1:0] model=cap_cmim w=3.87e-6 l=3.87e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1590 0 0 {name=l113 lab=o3p,o3n}
C {lab_pin.sym} 0 1650 0 0 {name=l114 lab=GND}
T {23.1 ff: the divider's clock pair and its line, less the feed drawn to this capacitor} -40 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1620 0 0 {name=C28[1:0] model=cap_cmim w=3.325e-6 l=3.325e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1590 0 0 {name=l115 lab=o4p,o4n}
C {lab_pin.sym} 400 1650 0 0 {name=l116 lab=GND}
T {17.1 ff: the buffer's input pair and its line, less the feed drawn to this capacitor} 360 1670 0 0 0.2 0.2 {}
