v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vcc}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=vbcml}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=d}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=dn}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=ck}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=ckn}
C {opin.sym} -600 -160 0 0 {name=p7 lab=qp}
C {opin.sym} -600 -120 0 0 {name=p8 lab=qn}
T {loads} -200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -100 -300 0 0 {name=R1 w=0.5e-6 l=2.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -330 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -100 -270 0 1 {name=l2 sig_type=std_logic lab=qn}
T {rppd 1.58 kohm, 0.29 v swing at 0.19 ma} -140 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R2 w=0.5e-6 l=2.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 0 1 {name=l3 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 200 -270 0 1 {name=l4 sig_type=std_logic lab=qp}
T {load} 160 -255 0 0 0.2 0.2 {}
T {track and hold pairs} -200 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -100 -60 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 -90 0 1 {name=l5 sig_type=std_logic lab=qn}
C {lab_pin.sym} -120 -60 0 0 {name=l6 sig_type=std_logic lab=d}
C {lab_pin.sym} -80 -30 0 1 {name=l7 sig_type=std_logic lab=et}
C {lab_pin.sym} -80 -60 0 1 {name=l8 sig_type=std_logic lab=GND}
T {nx=1} -140 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -60 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -90 0 1 {name=l9 sig_type=std_logic lab=qp}
C {lab_pin.sym} 180 -60 0 0 {name=l10 sig_type=std_logic lab=dn}
C {lab_pin.sym} 220 -30 0 1 {name=l11 sig_type=std_logic lab=et}
C {lab_pin.sym} 220 -60 0 1 {name=l12 sig_type=std_logic lab=GND}
T {track} 160 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 -60 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -90 0 1 {name=l13 sig_type=std_logic lab=qn}
C {lab_pin.sym} 480 -60 0 0 {name=l14 sig_type=std_logic lab=qp}
C {lab_pin.sym} 520 -30 0 1 {name=l15 sig_type=std_logic lab=eh}
C {lab_pin.sym} 520 -60 0 1 {name=l16 sig_type=std_logic lab=GND}
T {hold, cross-coupled} 460 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -60 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -90 0 1 {name=l17 sig_type=std_logic lab=qp}
C {lab_pin.sym} 780 -60 0 0 {name=l18 sig_type=std_logic lab=qn}
C {lab_pin.sym} 820 -30 0 1 {name=l19 sig_type=std_logic lab=eh}
C {lab_pin.sym} 820 -60 0 1 {name=l20 sig_type=std_logic lab=GND}
T {hold} 760 -15 0 0 0.2 0.2 {}
T {clock pair and tail} -200 90 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -100 200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 170 0 1 {name=l21 sig_type=std_logic lab=et}
C {lab_pin.sym} -120 200 0 0 {name=l22 sig_type=std_logic lab=ck}
C {lab_pin.sym} -80 230 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} -80 200 0 1 {name=l24 sig_type=std_logic lab=GND}
T {clock pair, nx=1} -140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 170 0 1 {name=l25 sig_type=std_logic lab=eh}
C {lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 220 230 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 200 0 1 {name=l28 sig_type=std_logic lab=GND}
T {clock pair} 160 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=M1 w=2u l=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 170 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 200 0 0 {name=l30 sig_type=std_logic lab=vbcml}
C {lab_pin.sym} 520 230 0 1 {name=l31 sig_type=std_logic lab=GND}
C {lab_pin.sym} 520 200 0 1 {name=l32 sig_type=std_logic lab=GND}
T {tail m=2, 0.19 ma: input is f/2, at most 2.5 ghz} 460 245 0 0 0.2 0.2 {}
