v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vcc}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=vbcml}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=cip}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=cin}
C {opin.sym} -600 -240 0 0 {name=p5 lab=qp}
C {opin.sym} -600 -200 0 0 {name=p6 lab=qn}
T {master latch, open while cip is high} -200 -420 0 0 0.3 0.3 {}
C {cml_div2_latch.sym} 0 -300 0 0 {name=xmaster}
C {lab_pin.sym} -120 -300 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -120 -280 0 0 {name=l2 sig_type=std_logic lab=vbcml}
C {lab_pin.sym} -120 -260 0 0 {name=l3 sig_type=std_logic lab=sn}
C {lab_pin.sym} -120 -240 0 0 {name=l4 sig_type=std_logic lab=sp}
C {lab_pin.sym} 120 -300 0 1 {name=l5 sig_type=std_logic lab=cip}
C {lab_pin.sym} 120 -280 0 1 {name=l6 sig_type=std_logic lab=cin}
C {lab_pin.sym} 120 -260 0 1 {name=l7 sig_type=std_logic lab=mp}
C {lab_pin.sym} 120 -240 0 1 {name=l8 sig_type=std_logic lab=mn}
T {slave latch, open while cin is high; its inverted output closes the loop} 400 -420 0 0 0.3 0.3 {}
C {cml_div2_latch.sym} 600 -300 0 0 {name=xslave}
C {lab_pin.sym} 480 -300 0 0 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 480 -280 0 0 {name=l10 sig_type=std_logic lab=vbcml}
C {lab_pin.sym} 480 -260 0 0 {name=l11 sig_type=std_logic lab=mp}
C {lab_pin.sym} 480 -240 0 0 {name=l12 sig_type=std_logic lab=mn}
C {lab_pin.sym} 720 -300 0 1 {name=l13 sig_type=std_logic lab=cin}
C {lab_pin.sym} 720 -280 0 1 {name=l14 sig_type=std_logic lab=cip}
C {lab_pin.sym} 720 -260 0 1 {name=l15 sig_type=std_logic lab=sp}
C {lab_pin.sym} 720 -240 0 1 {name=l16 sig_type=std_logic lab=sn}
T {no reset devices: the two-latch loop has one stable mode once the clock runs} -200 -160 0 0 0.2 0.2 {}
T {output followers} -200 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -100 60 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 30 0 1 {name=l17 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -120 60 0 0 {name=l18 sig_type=std_logic lab=sp}
C {lab_pin.sym} -80 90 0 1 {name=l19 sig_type=std_logic lab=qp}
C {lab_pin.sym} -80 60 0 1 {name=l20 sig_type=std_logic lab=GND}
T {follower shifts to the clock level of the next divider} -140 105 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 60 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 30 0 1 {name=l21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 280 60 0 0 {name=l22 sig_type=std_logic lab=sn}
C {lab_pin.sym} 320 90 0 1 {name=l23 sig_type=std_logic lab=qn}
C {lab_pin.sym} 320 60 0 1 {name=l24 sig_type=std_logic lab=GND}
T {follower} 260 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 60 0 0 {name=M1 w=2u l=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 30 0 1 {name=l25 sig_type=std_logic lab=qp}
C {lab_pin.sym} 680 60 0 0 {name=l26 sig_type=std_logic lab=vbcml}
C {lab_pin.sym} 720 90 0 1 {name=l27 sig_type=std_logic lab=GND}
C {lab_pin.sym} 720 60 0 1 {name=l28 sig_type=std_logic lab=GND}
T {m=2, 0.2 ma slews 35 ff at 6 v/ns} 660 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 60 0 0 {name=M2 w=2u l=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 30 0 1 {name=l29 sig_type=std_logic lab=qn}
C {lab_pin.sym} 980 60 0 0 {name=l30 sig_type=std_logic lab=vbcml}
C {lab_pin.sym} 1020 90 0 1 {name=l31 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1020 60 0 1 {name=l32 sig_type=std_logic lab=GND}
T {m=2} 960 105 0 0 0.2 0.2 {}
T {wire loads} -200 180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -100 280 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -100 250 0 1 {name=l33 sig_type=std_logic lab=qp}
C {lab_pin.sym} -100 310 0 1 {name=l34 sig_type=std_logic lab=GND}
T {200 um line to cml_div2_c2c} -140 325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 280 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 250 0 1 {name=l35 sig_type=std_logic lab=qn}
C {lab_pin.sym} 200 310 0 1 {name=l36 sig_type=std_logic lab=GND}
T {200 um line} 160 325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 280 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 250 0 1 {name=l37 sig_type=std_logic lab=vbcml}
C {lab_pin.sym} 500 310 0 1 {name=l38 sig_type=std_logic lab=GND}
T {bias line from the bias cell} 460 325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 280 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 250 0 1 {name=l39 sig_type=std_logic lab=cip}
C {lab_pin.sym} 800 310 0 1 {name=l40 sig_type=std_logic lab=GND}
T {100 um line from ring tap 1} 760 325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 280 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 250 0 1 {name=l41 sig_type=std_logic lab=cin}
C {lab_pin.sym} 1100 310 0 1 {name=l42 sig_type=std_logic lab=GND}
T {100 um line} 1060 325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 280 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 250 0 1 {name=l43 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1400 310 0 1 {name=l44 sig_type=std_logic lab=GND}
T {latch crossover} 1360 325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 280 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 250 0 1 {name=l45 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1600 310 0 1 {name=l46 sig_type=std_logic lab=GND}
T {latch crossover} 1560 325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 280 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 250 0 1 {name=l47 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1800 310 0 1 {name=l48 sig_type=std_logic lab=GND}
T {latch crossover} 1760 325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 280 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 250 0 1 {name=l49 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2000 310 0 1 {name=l50 sig_type=std_logic lab=GND}
T {latch crossover} 1960 325 0 0 0.2 0.2 {}
