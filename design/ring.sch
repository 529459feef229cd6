v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vdd}
C {ipin.sym} -400 80 0 0 {name=p3 lab=band[5]}
C {ipin.sym} -400 120 0 0 {name=p4 lab=band[4]}
C {ipin.sym} -400 160 0 0 {name=p5 lab=band[3]}
C {ipin.sym} -400 200 0 0 {name=p6 lab=band[2]}
C {ipin.sym} -400 240 0 0 {name=p7 lab=band[1]}
C {ipin.sym} -400 280 0 0 {name=p8 lab=band[0]}
C {ipin.sym} -400 320 0 0 {name=p9 lab=fine[11]}
C {ipin.sym} -400 360 0 0 {name=p10 lab=fine[10]}
C {ipin.sym} -400 400 0 0 {name=p11 lab=fine[9]}
C {ipin.sym} -400 440 0 0 {name=p12 lab=fine[8]}
C {ipin.sym} -400 480 0 0 {name=p13 lab=fine[7]}
C {ipin.sym} -400 520 0 0 {name=p14 lab=fine[6]}
C {ipin.sym} -400 560 0 0 {name=p15 lab=fine[5]}
C {ipin.sym} -400 600 0 0 {name=p16 lab=fine[4]}
C {ipin.sym} -400 640 0 0 {name=p17 lab=fine[3]}
C {ipin.sym} -400 680 0 0 {name=p18 lab=fine[2]}
C {ipin.sym} -400 720 0 0 {name=p19 lab=fine[1]}
C {ipin.sym} -400 760 0 0 {name=p20 lab=fine[0]}
C {ipin.sym} -400 800 0 0 {name=p21 lab=vload}
C {ipin.sym} -400 840 0 0 {name=p22 lab=vbn}
C {opin.sym} -400 880 0 0 {name=p23 lab=t1p}
C {opin.sym} -400 920 0 0 {name=p24 lab=t1n}
C {opin.sym} -400 960 0 0 {name=p25 lab=t2p}
C {opin.sym} -400 1000 0 0 {name=p26 lab=t2n}
C {ring_stage.sym} 0 0 0 0 {name=xstage1}
C {lab_pin.sym} -120.0 0 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -120.0 20 0 0 {name=l2 sig_type=std_logic lab=o4n}
C {lab_pin.sym} -120.0 40 0 0 {name=l3 sig_type=std_logic lab=o4p}
C {lab_pin.sym} -120.0 60 0 0 {name=l4 sig_type=std_logic lab=t1p}
C {lab_pin.sym} -120.0 80 0 0 {name=l5 sig_type=std_logic lab=t1n}
C {lab_pin.sym} -120.0 100 0 0 {name=l6 sig_type=std_logic lab=c1p}
C {lab_pin.sym} 120.0 0 0 1 {name=l7 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 120.0 20 0 1 {name=l8 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 120.0 40 0 1 {name=l9 sig_type=std_logic lab=vload}
C {lab_pin.sym} 120.0 60 0 1 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120.0 80 0 1 {name=l11 sig_type=std_logic lab=fineb11}
C {lab_pin.sym} 120.0 100 0 1 {name=l12 sig_type=std_logic lab=fineb10}
C {lab_pin.sym} 120.0 120 0 1 {name=l13 sig_type=std_logic lab=fineb9}
T {stage 1} -40 50 0 0 0.2 0.2 {}
C {ring_stage.sym} 320 0 0 0 {name=xstage2}
C {lab_pin.sym} 200.0 0 0 0 {name=l14 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 200.0 20 0 0 {name=l15 sig_type=std_logic lab=t1p}
C {lab_pin.sym} 200.0 40 0 0 {name=l16 sig_type=std_logic lab=t1n}
C {lab_pin.sym} 200.0 60 0 0 {name=l17 sig_type=std_logic lab=t2p}
C {lab_pin.sym} 200.0 80 0 0 {name=l18 sig_type=std_logic lab=t2n}
C {lab_pin.sym} 200.0 100 0 0 {name=l19 sig_type=std_logic lab=c2p}
C {lab_pin.sym} 440.0 0 0 1 {name=l20 sig_type=std_logic lab=c2n}
C {lab_pin.sym} 440.0 20 0 1 {name=l21 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 440.0 40 0 1 {name=l22 sig_type=std_logic lab=vload}
C {lab_pin.sym} 440.0 60 0 1 {name=l23 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440.0 80 0 1 {name=l24 sig_type=std_logic lab=fineb11}
C {lab_pin.sym} 440.0 100 0 1 {name=l25 sig_type=std_logic lab=fineb10}
C {lab_pin.sym} 440.0 120 0 1 {name=l26 sig_type=std_logic lab=fineb9}
T {stage 2} 280 50 0 0 0.2 0.2 {}
C {ring_stage.sym} 640 0 0 0 {name=xstage3}
C {lab_pin.sym} 520.0 0 0 0 {name=l27 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 520.0 20 0 0 {name=l28 sig_type=std_logic lab=t2p}
C {lab_pin.sym} 520.0 40 0 0 {name=l29 sig_type=std_logic lab=t2n}
C {lab_pin.sym} 520.0 60 0 0 {name=l30 sig_type=std_logic lab=o3p}
C {lab_pin.sym} 520.0 80 0 0 {name=l31 sig_type=std_logic lab=o3n}
C {lab_pin.sym} 520.0 100 0 0 {name=l32 sig_type=std_logic lab=c3p}
C {lab_pin.sym} 760.0 0 0 1 {name=l33 sig_type=std_logic lab=c3n}
C {lab_pin.sym} 760.0 20 0 1 {name=l34 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 760.0 40 0 1 {name=l35 sig_type=std_logic lab=vload}
C {lab_pin.sym} 760.0 60 0 1 {name=l36 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 760.0 80 0 1 {name=l37 sig_type=std_logic lab=fineb11}
C {lab_pin.sym} 760.0 100 0 1 {name=l38 sig_type=std_logic lab=fineb10}
C {lab_pin.sym} 760.0 120 0 1 {name=l39 sig_type=std_logic lab=fineb9}
T {stage 3} 600 50 0 0 0.2 0.2 {}
C {ring_stage.sym} 960 0 0 0 {name=xstage4}
C {lab_pin.sym} 840.0 0 0 0 {name=l40 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 840.0 20 0 0 {name=l41 sig_type=std_logic lab=o3p}
C {lab_pin.sym} 840.0 40 0 0 {name=l42 sig_type=std_logic lab=o3n}
C {lab_pin.sym} 840.0 60 0 0 {name=l43 sig_type=std_logic lab=o4p}
C {lab_pin.sym} 840.0 80 0 0 {name=l44 sig_type=std_logic lab=o4n}
C {lab_pin.sym} 840.0 100 0 0 {name=l45 sig_type=std_logic lab=c4p}
C {lab_pin.sym} 1080.0 0 0 1 {name=l46 sig_type=std_logic lab=c4n}
C {lab_pin.sym} 1080.0 20 0 1 {name=l47 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 1080.0 40 0 1 {name=l48 sig_type=std_logic lab=vload}
C {lab_pin.sym} 1080.0 60 0 1 {name=l49 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1080.0 80 0 1 {name=l50 sig_type=std_logic lab=fineb11}
C {lab_pin.sym} 1080.0 100 0 1 {name=l51 sig_type=std_logic lab=fineb10}
C {lab_pin.sym} 1080.0 120 0 1 {name=l52 sig_type=std_logic lab=fineb9}
T {stage 4} 920 50 0 0 0.2 0.2 {}
C {ring_tail_dac.sym} 0 340 0 0 {name=xdac}
C {lab_pin.sym} -120.0 340 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120.0 360 0 0 {name=l54 sig_type=std_logic lab=band[5:0]}
C {lab_pin.sym} -120.0 380 0 0 {name=l55 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120.0 340 0 1 {name=l56 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 120.0 360 0 1 {name=l57 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 120.0 380 0 1 {name=l58 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 120.0 400 0 1 {name=l59 sig_type=std_logic lab=tail4}
T {tail dac} -40 390 0 0 0.2 0.2 {}
C {ring_fine_lsb.sym} 320 340 0 0 {name=xlsb}
C {lab_pin.sym} 200.0 340 0 0 {name=l60 sig_type=std_logic lab=c4p}
C {lab_pin.sym} 200.0 360 0 0 {name=l61 sig_type=std_logic lab=c4n}
C {lab_pin.sym} 440.0 500 0 1 {name=l62 sig_type=std_logic lab=fineb0}
C {lab_pin.sym} 440.0 480 0 1 {name=l63 sig_type=std_logic lab=fineb1}
C {lab_pin.sym} 440.0 460 0 1 {name=l64 sig_type=std_logic lab=fineb2}
C {lab_pin.sym} 440.0 440 0 1 {name=l65 sig_type=std_logic lab=fineb3}
C {lab_pin.sym} 440.0 420 0 1 {name=l66 sig_type=std_logic lab=fineb4}
C {lab_pin.sym} 440.0 400 0 1 {name=l67 sig_type=std_logic lab=fineb5}
C {lab_pin.sym} 440.0 380 0 1 {name=l68 sig_type=std_logic lab=fineb6}
C {lab_pin.sym} 440.0 360 0 1 {name=l69 sig_type=std_logic lab=fineb7}
C {lab_pin.sym} 440.0 340 0 1 {name=l70 sig_type=std_logic lab=fineb8}
T {fine bits 8 to 0 on stage 4} 280 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 680 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 650 0 0 {name=l71 sig_type=std_logic lab=t1p}
C {lab_pin.sym} 0 710 0 0 {name=l72 sig_type=std_logic lab=GND}
T {tap line to the next cell} -40 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 680 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 320 650 0 0 {name=l73 sig_type=std_logic lab=t1n}
C {lab_pin.sym} 320 710 0 0 {name=l74 sig_type=std_logic lab=GND}
T {tap line to the next cell} 280 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 680 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 640 650 0 0 {name=l75 sig_type=std_logic lab=t2p}
C {lab_pin.sym} 640 710 0 0 {name=l76 sig_type=std_logic lab=GND}
T {tap line to the next cell} 600 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 680 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 960 650 0 0 {name=l77 sig_type=std_logic lab=t2n}
C {lab_pin.sym} 960 710 0 0 {name=l78 sig_type=std_logic lab=GND}
T {tap line to the next cell} 920 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 680 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1280 650 0 0 {name=l79 sig_type=std_logic lab=o3p}
C {lab_pin.sym} 1280 710 0 0 {name=l80 sig_type=std_logic lab=GND}
T {dummy of a tap line} 1240 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 680 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1600 650 0 0 {name=l81 sig_type=std_logic lab=o3n}
C {lab_pin.sym} 1600 710 0 0 {name=l82 sig_type=std_logic lab=GND}
T {dummy of a tap line} 1560 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 940 0 0 {name=C7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 910 0 0 {name=l83 sig_type=std_logic lab=o4p}
C {lab_pin.sym} 0 970 0 0 {name=l84 sig_type=std_logic lab=GND}
T {dummy of a tap line} -40 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 940 0 0 {name=C8 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 320 910 0 0 {name=l85 sig_type=std_logic lab=o4n}
C {lab_pin.sym} 320 970 0 0 {name=l86 sig_type=std_logic lab=GND}
T {dummy of a tap line} 280 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 940 0 0 {name=C9 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 910 0 0 {name=l87 sig_type=std_logic lab=o3p}
C {lab_pin.sym} 640 970 0 0 {name=l88 sig_type=std_logic lab=GND}
T {dummy of a cml input, about 6 ff} 600 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 940 0 0 {name=C10 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 910 0 0 {name=l89 sig_type=std_logic lab=o3n}
C {lab_pin.sym} 960 970 0 0 {name=l90 sig_type=std_logic lab=GND}
T {dummy of a cml input, about 6 ff} 920 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 940 0 0 {name=C11 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 910 0 0 {name=l91 sig_type=std_logic lab=o4p}
C {lab_pin.sym} 1280 970 0 0 {name=l92 sig_type=std_logic lab=GND}
T {dummy of a cml input, about 6 ff} 1240 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 940 0 0 {name=C12 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 910 0 0 {name=l93 sig_type=std_logic lab=o4n}
C {lab_pin.sym} 1600 970 0 0 {name=l94 sig_type=std_logic lab=GND}
T {dummy of a cml input, about 6 ff} 1560 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1280 0 0 {name=C13 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 1250 0 0 {name=l95 sig_type=std_logic lab=vload}
C {lab_pin.sym} 0 1310 0 0 {name=l96 sig_type=std_logic lab=GND}
T {vload along four stages} -40 1330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1620 0 0 {name=x1 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} -40 1620 0 0 {name=l97 sig_type=std_logic lab=fine[11]}
C {lab_pin.sym} 40 1620 0 1 {name=l98 sig_type=std_logic lab=fineb11}
T {a set bit opens its switch, so a higher code raises f} -40 1670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 1620 0 0 {name=x2 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 280 1620 0 0 {name=l99 sig_type=std_logic lab=fine[10]}
C {lab_pin.sym} 360 1620 0 1 {name=l100 sig_type=std_logic lab=fineb10}
T {inverter, drives the bit's switch gates} 280 1670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 1620 0 0 {name=x3 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 600 1620 0 0 {name=l101 sig_type=std_logic lab=fine[9]}
C {lab_pin.sym} 680 1620 0 1 {name=l102 sig_type=std_logic lab=fineb9}
T {inverter, drives the bit's switch gates} 600 1670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 960 1620 0 0 {name=x4 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 920 1620 0 0 {name=l103 sig_type=std_logic lab=fine[8]}
C {lab_pin.sym} 1000 1620 0 1 {name=l104 sig_type=std_logic lab=fineb8}
T {inverter, drives the bit's switch gates} 920 1670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1280 1620 0 0 {name=x5 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 1240 1620 0 0 {name=l105 sig_type=std_logic lab=fine[7]}
C {lab_pin.sym} 1320 1620 0 1 {name=l106 sig_type=std_logic lab=fineb7}
T {inverter, drives the bit's switch gates} 1240 1670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 1620 0 0 {name=x6 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 1560 1620 0 0 {name=l107 sig_type=std_logic lab=fine[6]}
C {lab_pin.sym} 1640 1620 0 1 {name=l108 sig_type=std_logic lab=fineb6}
T {inverter, drives the bit's switch gates} 1560 1670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1880 0 0 {name=x7 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} -40 1880 0 0 {name=l109 sig_type=std_logic lab=fine[5]}
C {lab_pin.sym} 40 1880 0 1 {name=l110 sig_type=std_logic lab=fineb5}
T {inverter, drives the bit's switch gates} -40 1930 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 1880 0 0 {name=x8 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 280 1880 0 0 {name=l111 sig_type=std_logic lab=fine[4]}
C {lab_pin.sym} 360 1880 0 1 {name=l112 sig_type=std_logic lab=fineb4}
T {inverter, drives the bit's switch gates} 280 1930 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 1880 0 0 {name=x9 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 600 1880 0 0 {name=l113 sig_type=std_logic lab=fine[3]}
C {lab_pin.sym} 680 1880 0 1 {name=l114 sig_type=std_logic lab=fineb3}
T {inverter, drives the bit's switch gates} 600 1930 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 960 1880 0 0 {name=x10 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 920 1880 0 0 {name=l115 sig_type=std_logic lab=fine[2]}
C {lab_pin.sym} 1000 1880 0 1 {name=l116 sig_type=std_logic lab=fineb2}
T {inverter, drives the bit's switch gates} 920 1930 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1280 1880 0 0 {name=x11 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 1240 1880 0 0 {name=l117 sig_type=std_logic lab=fine[1]}
C {lab_pin.sym} 1320 1880 0 1 {name=l118 sig_type=std_logic lab=fineb1}
T {inverter, drives the bit's switch gates} 1240 1930 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 1880 0 0 {name=x12 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 1560 1880 0 0 {name=l119 sig_type=std_logic lab=fine[0]}
C {lab_pin.sym} 1640 1880 0 1 {name=l120 sig_type=std_logic lab=fineb0}
T {inverter, drives the bit's switch gates} 1560 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2220 0 0 {name=C14 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2190 0 0 {name=l121 sig_type=std_logic lab=fineb9}
C {lab_pin.sym} 0 2250 0 0 {name=l122 sig_type=std_logic lab=GND}
T {fine line along four stages} -40 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 2220 0 0 {name=C15 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 2190 0 0 {name=l123 sig_type=std_logic lab=fineb10}
C {lab_pin.sym} 320 2250 0 0 {name=l124 sig_type=std_logic lab=GND}
T {fine line along four stages} 280 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 2220 0 0 {name=C16 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 2190 0 0 {name=l125 sig_type=std_logic lab=fineb11}
C {lab_pin.sym} 640 2250 0 0 {name=l126 sig_type=std_logic lab=GND}
T {fine line along four stages} 600 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 2220 0 0 {name=C17 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 960 2190 0 0 {name=l127 sig_type=std_logic lab=fineb0}
C {lab_pin.sym} 960 2250 0 0 {name=l128 sig_type=std_logic lab=GND}
T {fine line in stage 4} 920 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 2220 0 0 {name=C18 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1280 2190 0 0 {name=l129 sig_type=std_logic lab=fineb1}
C {lab_pin.sym} 1280 2250 0 0 {name=l130 sig_type=std_logic lab=GND}
T {fine line in stage 4} 1240 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2220 0 0 {name=C19 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1600 2190 0 0 {name=l131 sig_type=std_logic lab=fineb2}
C {lab_pin.sym} 1600 2250 0 0 {name=l132 sig_type=std_logic lab=GND}
T {fine line in stage 4} 1560 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2480 0 0 {name=C20 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 2450 0 0 {name=l133 sig_type=std_logic lab=fineb3}
C {lab_pin.sym} 0 2510 0 0 {name=l134 sig_type=std_logic lab=GND}
T {fine line in stage 4} -40 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 2480 0 0 {name=C21 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 320 2450 0 0 {name=l135 sig_type=std_logic lab=fineb4}
C {lab_pin.sym} 320 2510 0 0 {name=l136 sig_type=std_logic lab=GND}
T {fine line in stage 4} 280 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 2480 0 0 {name=C22 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 640 2450 0 0 {name=l137 sig_type=std_logic lab=fineb5}
C {lab_pin.sym} 640 2510 0 0 {name=l138 sig_type=std_logic lab=GND}
T {fine line in stage 4} 600 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 2480 0 0 {name=C23 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 960 2450 0 0 {name=l139 sig_type=std_logic lab=fineb6}
C {lab_pin.sym} 960 2510 0 0 {name=l140 sig_type=std_logic lab=GND}
T {fine line in stage 4} 920 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 2480 0 0 {name=C24 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1280 2450 0 0 {name=l141 sig_type=std_logic lab=fineb7}
C {lab_pin.sym} 1280 2510 0 0 {name=l142 sig_type=std_logic lab=GND}
T {fine line in stage 4} 1240 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2480 0 0 {name=C25 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1600 2450 0 0 {name=l143 sig_type=std_logic lab=fineb8}
C {lab_pin.sym} 1600 2510 0 0 {name=l144 sig_type=std_logic lab=GND}
T {fine line in stage 4} 1560 2530 0 0 0.2 0.2 {}
