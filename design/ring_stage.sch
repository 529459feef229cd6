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
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=cn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {pair, nx=1, under 1 ma at band 63, below the peak of ft} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=cp}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {pair} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=M1 w=22u l=0.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=7.48p ad=4.18p ps=45.36u pd=22.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 30 0 1 {name=l9 sig_type=std_logic lab=cn}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=gn}
C {lab_pin.sym} 660 -30 0 1 {name=l11 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vcc}
T {triode load, two 11 um fingers on one drain; sized for vload near 0.3 v at band 63, slow; the replica holds one finger} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M2 w=22u l=0.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=7.48p ad=4.18p ps=45.36u pd=22.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 30 0 1 {name=l13 sig_type=std_logic lab=cp}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=gp}
C {lab_pin.sym} 980 -30 0 1 {name=l15 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=vcc}
T {triode load} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R3 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l17 sig_type=std_logic lab=vload}
C {lab_pin.sym} 1280 30 0 0 {name=l18 sig_type=std_logic lab=gn}
T {10 kohm in the gate: at the ring's rate the gate rides on the drain, which halves the load's capacitance (+16 % at band 63, slow)} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R4 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l19 sig_type=std_logic lab=vload}
C {lab_pin.sym} 1600 30 0 0 {name=l20 sig_type=std_logic lab=gp}
T {gate resistor} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 340 0 0 {name=R1 w=1e-6 l=16.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 310 0 0 {name=l21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 370 0 0 {name=l22 sig_type=std_logic lab=cn}
T {4.3 kohm, 85 % of band 0; one short strip of about 2 ff, where 16 long fingers put 22 ff on the collector} -40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 340 0 0 {name=R2 w=1e-6 l=16.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 310 0 0 {name=l23 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 320 370 0 0 {name=l24 sig_type=std_logic lab=cp}
T {parallel load} 280 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 340 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 310 0 1 {name=l25 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 340 0 0 {name=l26 sig_type=std_logic lab=cp}
C {lab_pin.sym} 660 370 0 1 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 660 340 0 1 {name=l28 sig_type=std_logic lab=vss}
T {follower} 600 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 340 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 310 0 1 {name=l29 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 940 340 0 0 {name=l30 sig_type=std_logic lab=cn}
C {lab_pin.sym} 980 370 0 1 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 340 0 1 {name=l32 sig_type=std_logic lab=vss}
T {follower} 920 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 340 0 0 {name=M3 w=68u l=1u ng=68 m=1 model=sg13_hv_nmos spiceprefix=X as=0 ad=0 ps=0 pd=0 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 310 0 1 {name=l33 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1260 340 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 370 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 340 0 1 {name=l36 sig_type=std_logic lab=vss}
T {follower sink, about 0.17 ma; 68 fingers of the tail unit's 1u by 1u, so that it tracks the tail over temperature (wider fingers lost a third of their share cold at slow); diffusions from the kit} 1240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 340 0 0 {name=M4 w=68u l=1u ng=68 m=1 model=sg13_hv_nmos spiceprefix=X as=0 ad=0 ps=0 pd=0 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 310 0 1 {name=l37 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1580 340 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 370 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 340 0 1 {name=l40 sig_type=std_logic lab=vss}
T {follower sink} 1560 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 680 0 0 {name=M5 w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=0 ad=0 ps=0 pd=0 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 650 0 1 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1260 680 0 0 {name=l42 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1300 710 0 1 {name=l43 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1300 680 0 1 {name=l44 sig_type=std_logic lab=vss}
T {cascode: the sink's 27 ff of junction and overlap leave the output, which carries about 4 ff of this device instead (band 63 at slow +13 % extracted); one shared drain} 1240 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 680 0 0 {name=M6 w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=0 ad=0 ps=0 pd=0 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 650 0 1 {name=l45 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1580 680 0 0 {name=l46 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1620 710 0 1 {name=l47 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1620 680 0 1 {name=l48 sig_type=std_logic lab=vss}
T {cascode} 1560 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 680 0 0 {name=M7 w=10u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=0 ad=0 ps=0 pd=0 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 650 0 1 {name=l49 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 680 0 0 {name=l50 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 660 710 0 1 {name=l51 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 660 680 0 1 {name=l52 sig_type=std_logic lab=vcc}
T {cascode gate one pmos vgs below vcc, so it follows the outputs' levels with vcc: 1.49 v at slow} 600 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 680 0 0 {name=M8 w=4u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=0 ad=0 ps=0 pd=0 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 650 0 1 {name=l53 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 940 680 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 710 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 680 0 1 {name=l56 sig_type=std_logic lab=vss}
T {four tail units, about 11 ua} 920 730 0 0 0.2 0.2 {}
