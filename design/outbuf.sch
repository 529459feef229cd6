v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vcc}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=vbcml}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -240 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -200 0 0 {name=p6 lab=outn}
T {predriver: light load on the ring tap, common mode shifted down} -200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -100 -300 0 0 {name=R1 w=2e-6 l=2e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -330 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -100 -270 0 1 {name=l2 sig_type=std_logic lab=pc}
T {shared 290 ohm drops 0.16 v, so the output pair stays out of saturation} -140 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=R2 w=1e-6 l=2.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 1 {name=l3 sig_type=std_logic lab=pc}
C {lab_pin.sym} 300 -270 0 1 {name=l4 sig_type=std_logic lab=pn}
T {rppd 720 ohm, 0.39 v swing} 260 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=R3 w=1e-6 l=2.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 1 {name=l5 sig_type=std_logic lab=pc}
C {lab_pin.sym} 600 -270 0 1 {name=l6 sig_type=std_logic lab=pp}
T {load} 560 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -100 -60 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 -90 0 1 {name=l7 sig_type=std_logic lab=pn}
C {lab_pin.sym} -120 -60 0 0 {name=l8 sig_type=std_logic lab=inp}
C {lab_pin.sym} -80 -30 0 1 {name=l9 sig_type=std_logic lab=pe}
C {lab_pin.sym} -80 -60 0 1 {name=l10 sig_type=std_logic lab=GND}
T {nx=1, same tap load as the divider} -140 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -60 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -90 0 1 {name=l11 sig_type=std_logic lab=pp}
C {lab_pin.sym} 280 -60 0 0 {name=l12 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -30 0 1 {name=l13 sig_type=std_logic lab=pe}
C {lab_pin.sym} 320 -60 0 1 {name=l14 sig_type=std_logic lab=GND}
T {pair} 260 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -60 0 0 {name=M1 w=2u l=1u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -90 0 1 {name=l15 sig_type=std_logic lab=pe}
C {lab_pin.sym} 580 -60 0 0 {name=l16 sig_type=std_logic lab=vbcml}
C {lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=GND}
C {lab_pin.sym} 620 -60 0 1 {name=l18 sig_type=std_logic lab=GND}
T {tail m=6, 0.55 ma} 560 -15 0 0 0.2 0.2 {}
T {output stage} -200 90 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -100 200 0 0 {name=R4 w=6e-6 l=2.2e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 170 0 1 {name=l19 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -100 230 0 1 {name=l20 sig_type=std_logic lab=outn}
T {rppd 107 ohm, 6 um wide for 2.9 ma} -140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R5 w=6e-6 l=2.2e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 1 {name=l21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 300 230 0 1 {name=l22 sig_type=std_logic lab=outp}
T {load} 260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -100 440 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} -80 410 0 1 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} -120 440 0 0 {name=l24 sig_type=std_logic lab=pp}
C {lab_pin.sym} -80 470 0 1 {name=l25 sig_type=std_logic lab=oe}
C {lab_pin.sym} -80 440 0 1 {name=l26 sig_type=std_logic lab=GND}
T {nx=2, 1.5 ma per emitter near peak ft} -140 485 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 440 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 320 410 0 1 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 440 0 0 {name=l28 sig_type=std_logic lab=pn}
C {lab_pin.sym} 320 470 0 1 {name=l29 sig_type=std_logic lab=oe}
C {lab_pin.sym} 320 440 0 1 {name=l30 sig_type=std_logic lab=GND}
T {nx=2} 260 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 440 0 0 {name=M2 w=2u l=1u ng=1 m=30 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 410 0 1 {name=l31 sig_type=std_logic lab=oe}
C {lab_pin.sym} 580 440 0 0 {name=l32 sig_type=std_logic lab=vbcml}
C {lab_pin.sym} 620 470 0 1 {name=l33 sig_type=std_logic lab=GND}
C {lab_pin.sym} 620 440 0 1 {name=l34 sig_type=std_logic lab=GND}
T {tail m=30, 2.9 ma: 0.6 v differential into 100 ohm and 200 ff} 560 485 0 0 0.2 0.2 {}
T {wire loads} -200 590 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -100 690 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -100 660 0 1 {name=l35 sig_type=std_logic lab=outp}
C {lab_pin.sym} -100 720 0 1 {name=l36 sig_type=std_logic lab=GND}
T {line to the clock tree root} -140 735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 690 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 660 0 1 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 720 0 1 {name=l38 sig_type=std_logic lab=GND}
T {line to the clock tree root} 160 735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 690 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 660 0 1 {name=l39 sig_type=std_logic lab=vbcml}
C {lab_pin.sym} 500 720 0 1 {name=l40 sig_type=std_logic lab=GND}
T {bias line} 460 735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 690 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 660 0 1 {name=l41 sig_type=std_logic lab=inp}
C {lab_pin.sym} 800 720 0 1 {name=l42 sig_type=std_logic lab=GND}
T {100 um line from ring tap 2} 760 735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 690 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 660 0 1 {name=l43 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1100 720 0 1 {name=l44 sig_type=std_logic lab=GND}
T {100 um line} 1060 735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 690 0 0 {name=C6 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 660 0 1 {name=l45 sig_type=std_logic lab=vbcml}
C {lab_pin.sym} 1400 720 0 1 {name=l46 sig_type=std_logic lab=GND}
T {150 ff holds vbcml against the tail drain through cgd} 1360 735 0 0 0.2 0.2 {}
