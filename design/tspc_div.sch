v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=ck}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=ratio[2:0]}
C {opin.sym} -600 -240 0 0 {name=p4 lab=fb}
C {opin.sym} -600 -200 0 0 {name=p5 lab=tap32}
T {clock buffer} -300 -560 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -250 -450 0 0 {name=x1 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} -290 -450 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} -210 -450 0 1 {name=l7 sig_type=std_logic lab=ckn}
T {light load on the c2c output} -290 -400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -100 -450 0 0 {name=x2 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} -140 -450 0 0 {name=l8 sig_type=std_logic lab=ckn}
C {lab_pin.sym} -60 -450 0 1 {name=l9 sig_type=std_logic lab=ckp}
T {drives five flops} -140 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 -420 0 0 {name=C1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 60 -450 0 1 {name=l10 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 60 -390 0 1 {name=l11 sig_type=std_logic lab=GND}
T {clock line along the flops, 60 um} 100 -430 0 0 0.2 0.2 {}
T {johnson register, k = 2, 3 or 4 stages by ratio} 300 -560 0 0 0.3 0.3 {}
C {tspc_div_dff.sym} 350 -450 0 0 {name=x10 }
C {lab_pin.sym} 330 -520 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 -470 0 0 {name=l13 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 270 -430 0 0 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 430 -470 0 1 {name=l15 sig_type=std_logic lab=f1}
T {stage 1, own tspc} 310 -400 0 0 0.2 0.2 {}
C {tspc_div_dff.sym} 610 -450 0 0 {name=x11 }
C {lab_pin.sym} 590 -520 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 530 -470 0 0 {name=l17 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 530 -430 0 0 {name=l18 sig_type=std_logic lab=f1}
C {lab_pin.sym} 690 -470 0 1 {name=l19 sig_type=std_logic lab=f2}
T {stage 2, own tspc} 570 -400 0 0 0.2 0.2 {}
C {tspc_div_dff.sym} 870 -450 0 0 {name=x12 }
C {lab_pin.sym} 850 -520 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 790 -470 0 0 {name=l21 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 790 -430 0 0 {name=l22 sig_type=std_logic lab=f2}
C {lab_pin.sym} 950 -470 0 1 {name=l23 sig_type=std_logic lab=f3}
T {stage 3, own tspc} 830 -400 0 0 0.2 0.2 {}
C {tspc_div_dff.sym} 1130 -450 0 0 {name=x13 }
C {lab_pin.sym} 1110 -520 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1050 -470 0 0 {name=l25 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1050 -430 0 0 {name=l26 sig_type=std_logic lab=f3}
C {lab_pin.sym} 1210 -470 0 1 {name=l27 sig_type=std_logic lab=f4}
T {stage 4, own tspc} 1090 -400 0 0 0.2 0.2 {}
T {qb inverts: f1 = !q1, f2 = q2, f3 = !q3, f4 = q4} 300 -370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 -450 0 0 {name=x14 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 1360 -450 0 0 {name=l28 sig_type=std_logic lab=f3}
C {lab_pin.sym} 1440 -450 0 1 {name=l29 sig_type=std_logic lab=q3}
T {q3 for the feedback} 1360 -400 0 0 0.2 0.2 {}
T {length decode (static, ratio changes at reference edges)} -300 -260 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} -200 -160 0 0 {name=x20 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} -260 -200 0 0 {name=l30 sig_type=std_logic lab=ratio[2]}
C {lab_pin.sym} -260 -160 0 0 {name=l31 sig_type=std_logic lab=ratio[1]}
C {lab_pin.sym} -260 -120 0 0 {name=l32 sig_type=std_logic lab=ratio[0]}
C {lab_pin.sym} -140 -160 0 1 {name=l33 sig_type=std_logic lab=len2}
T {p = 4} -240 -110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} -200 -20 0 0 {name=x21 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} -280 -60 0 0 {name=l34 sig_type=std_logic lab=ratio[1]}
C {lab_pin.sym} -280 -20 0 0 {name=l35 sig_type=std_logic lab=ratio[0]}
C {lab_pin.sym} -280 20 0 0 {name=l36 sig_type=std_logic lab=ratio[2]}
C {lab_pin.sym} -120 -20 0 1 {name=l37 sig_type=std_logic lab=len4}
T {p = 7, 8} -240 30 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -200 120 0 0 {name=x22 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} -260 100 0 0 {name=l38 sig_type=std_logic lab=len2}
C {lab_pin.sym} -260 140 0 0 {name=l39 sig_type=std_logic lab=len4}
C {lab_pin.sym} -140 120 0 1 {name=l40 sig_type=std_logic lab=len3}
T {p = 5, 6} -240 170 0 0 0.2 0.2 {}
T {feedback d1 = !(q[k] | q[k-1] & (odd | !q1)), self-correcting from any state} 200 -260 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 250 -150 0 0 {name=x30 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 170 -210 0 0 {name=l41 sig_type=std_logic lab=len2}
C {lab_pin.sym} 170 -170 0 0 {name=l42 sig_type=std_logic lab=f2}
C {lab_pin.sym} 170 -130 0 0 {name=l43 sig_type=std_logic lab=len3}
C {lab_pin.sym} 170 -90 0 0 {name=l44 sig_type=std_logic lab=q3}
C {lab_pin.sym} 330 -150 0 1 {name=l45 sig_type=std_logic lab=nk_a}
T {!q[k], k = 2, 3} 210 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 250 0 0 0 {name=x31 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 190 -20 0 0 {name=l46 sig_type=std_logic lab=len4}
C {lab_pin.sym} 190 20 0 0 {name=l47 sig_type=std_logic lab=f4}
C {lab_pin.sym} 310 0 0 1 {name=l48 sig_type=std_logic lab=nk_b}
T {!q[k], k = 4} 210 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 550 -150 0 0 {name=x32 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 470 -210 0 0 {name=l49 sig_type=std_logic lab=len3}
C {lab_pin.sym} 470 -170 0 0 {name=l50 sig_type=std_logic lab=f2}
C {lab_pin.sym} 470 -130 0 0 {name=l51 sig_type=std_logic lab=len4}
C {lab_pin.sym} 470 -90 0 0 {name=l52 sig_type=std_logic lab=q3}
C {lab_pin.sym} 630 -150 0 1 {name=l53 sig_type=std_logic lab=nkm1}
T {!q[k-1]} 510 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 550 0 0 0 {name=x33 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 490 -20 0 0 {name=l54 sig_type=std_logic lab=ratio[0]}
C {lab_pin.sym} 490 20 0 0 {name=l55 sig_type=std_logic lab=f1}
C {lab_pin.sym} 610 0 0 1 {name=l56 sig_type=std_logic lab=keep}
T {even p: blocks the 0101 loop} 510 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 850 -100 0 0 {name=x34 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 770 -140 0 0 {name=l57 sig_type=std_logic lab=nkm1}
C {lab_pin.sym} 770 -100 0 0 {name=l58 sig_type=std_logic lab=keep}
C {lab_pin.sym} 770 -60 0 0 {name=l59 sig_type=std_logic lab=nk_a}
C {lab_pin.sym} 930 -100 0 1 {name=l60 sig_type=std_logic lab=fbk}
T {minimum-size gates: 3 levels in 0.9 ns at slow} 810 -50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 1100 -100 0 0 {name=x35 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 1040 -120 0 0 {name=l61 sig_type=std_logic lab=fbk}
C {lab_pin.sym} 1040 -80 0 0 {name=l62 sig_type=std_logic lab=nk_b}
C {lab_pin.sym} 1160 -100 0 1 {name=l63 sig_type=std_logic lab=d1}
T {d1 into stage 1} 1060 -50 0 0 0.2 0.2 {}
T {half-cycle stretch for odd p: q1 retimed on the falling edge, ored in} 200 140 0 0 0.3 0.3 {}
C {tspc_div_dff.sym} 300 240 0 0 {name=x40 }
C {lab_pin.sym} 280 170 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 220 0 0 {name=l65 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 220 260 0 0 {name=l66 sig_type=std_logic lab=f1}
C {lab_pin.sym} 380 220 0 1 {name=l67 sig_type=std_logic lab=q1half}
T {same flip-flop on the inverted clock} 260 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 550 240 0 0 {name=x41 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 490 220 0 0 {name=l68 sig_type=std_logic lab=ratio[0]}
C {lab_pin.sym} 490 260 0 0 {name=l69 sig_type=std_logic lab=q1half}
C {lab_pin.sym} 610 240 0 1 {name=l70 sig_type=std_logic lab=stretch_n}
T {odd p only} 510 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 240 0 0 {name=x42 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 740 220 0 0 {name=l71 sig_type=std_logic lab=f1}
C {lab_pin.sym} 740 260 0 0 {name=l72 sig_type=std_logic lab=stretch_n}
C {lab_pin.sym} 860 240 0 1 {name=l73 sig_type=std_logic lab=fb_int}
T {fb rises from f1 alone at every p} 760 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1000 240 0 0 {name=x43 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 960 240 0 0 {name=l74 sig_type=std_logic lab=fb_int}
C {lab_pin.sym} 1040 240 0 1 {name=l75 sig_type=std_logic lab=fb}
T {sharp fb edge at the detector, about 30 ps} 960 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 270 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1100 240 0 1 {name=l76 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1100 300 0 1 {name=l77 sig_type=std_logic lab=GND}
T {fb to the detector, 100 um} 1140 260 0 0 0.2 0.2 {}
T {monitor tap, ripple divide by 8} 1200 140 0 0 0.3 0.3 {}
C {tspc_div_dff.sym} 1250 240 0 0 {name=x50 }
C {lab_pin.sym} 1230 170 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1170 220 0 0 {name=l79 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1170 260 0 0 {name=l80 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1330 220 0 1 {name=l81 sig_type=std_logic lab=t1}
T {toggle, f_ck / 2} 1210 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1420 240 0 0 {name=x51 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 1380 240 0 0 {name=l82 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1460 240 0 1 {name=l83 sig_type=std_logic lab=tck2}
T {static edge for the next clock} 1380 290 0 0 0.2 0.2 {}
C {tspc_div_dff.sym} 1600 240 0 0 {name=x52 }
C {lab_pin.sym} 1580 170 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 220 0 0 {name=l85 sig_type=std_logic lab=tck2}
C {lab_pin.sym} 1520 260 0 0 {name=l86 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1680 220 0 1 {name=l87 sig_type=std_logic lab=t2}
T {f_ck / 4} 1560 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1770 240 0 0 {name=x53 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 1730 240 0 0 {name=l88 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1810 240 0 1 {name=l89 sig_type=std_logic lab=tck3}
T {same as x51} 1730 290 0 0 0.2 0.2 {}
C {tspc_div_dff.sym} 1950 240 0 0 {name=x54 }
C {lab_pin.sym} 1930 170 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1870 220 0 0 {name=l91 sig_type=std_logic lab=tck3}
C {lab_pin.sym} 1870 260 0 0 {name=l92 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2030 220 0 1 {name=l93 sig_type=std_logic lab=t3}
T {f_ck / 8} 1910 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2120 240 0 0 {name=x55 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 2080 240 0 0 {name=l94 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2160 240 0 1 {name=l95 sig_type=std_logic lab=tap32}
T {drives the line to the logic} 2080 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2250 270 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2250 240 0 1 {name=l96 sig_type=std_logic lab=tap32}
C {lab_pin.sym} 2250 300 0 1 {name=l97 sig_type=std_logic lab=GND}
T {tap32 to the logic, 200 um} 2290 260 0 0 0.2 0.2 {}
