v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vdd}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ba[3:0]}
C {ipin.sym} -400 160 0 0 {name=p5 lab=bb[3:0]}
C {ipin.sym} -400 200 0 0 {name=p6 lab=bc[3:0]}
C {ipin.sym} -400 240 0 0 {name=p7 lab=bd[3:0]}
C {ipin.sym} -400 280 0 0 {name=p8 lab=bt[2:0]}
C {opin.sym} -400 360 0 0 {name=p9 lab=vload}
C {opin.sym} -400 400 0 0 {name=p10 lab=vbn}
C {opin.sym} -400 440 0 0 {name=p11 lab=vbcml}
C {iopin.sym} -400 480 0 0 {name=p12 lab=ibp_c2c}
C {opin.sym} -400 520 0 0 {name=p13 lab=bias_ok}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 w=10u l=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=cg}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=GND}
T {weak inversion at 120 ua} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=M2 w=10u l=1u ng=1 m=128 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=n2}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=ns}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=GND}
T {k = 8, so 120 ua = n vt ln k / rb} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1 w=0.5e-6 l=5.7e-6 model=rppd body=GND spiceprefix=X b=0 m=4}
C {lab_pin.sym} 640 -30 0 0 {name=l9 sig_type=std_logic lab=ns}
C {lab_pin.sym} 640 30 0 0 {name=l10 sig_type=std_logic lab=cg}
T {rb, four of 3.1 kohm in parallel set 120 ua, a quarter of the relative thermal noise power at 30 ua} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M3 w=10u l=0.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 -30 0 1 {name=l11 sig_type=std_logic lab=cg}
C {lab_pin.sym} 940 0 0 0 {name=l12 sig_type=std_logic lab=en}
C {lab_pin.sym} 980 30 0 1 {name=l13 sig_type=std_logic lab=GND}
C {lab_pin.sym} 980 0 0 1 {name=l14 sig_type=std_logic lab=GND}
T {en in series, so the core stays off while vdd is down; its drop is common to both branches, four units for 120 ua} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=M4 w=2u l=2u ng=1 m=12 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 30 0 1 {name=l15 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1260 0 0 0 {name=l16 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1300 0 0 1 {name=l18 sig_type=std_logic lab=vcc}
T {10 ua a unit, twelve units} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M5 w=2u l=2u ng=1 m=12 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1580 0 0 0 {name=l20 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1620 0 0 1 {name=l22 sig_type=std_logic lab=vcc}
T {mirror into the diode} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 340 0 0 {name=M6 w=0.3u l=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 370 0 1 {name=l23 sig_type=std_logic lab=su}
C {lab_pin.sym} -20 340 0 0 {name=l24 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 310 0 1 {name=l25 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 340 0 1 {name=l26 sig_type=std_logic lab=vcc}
T {pull-up of about 4 ua, so the larger core starts within 40 ns of en} -40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 340 0 0 {name=M7 w=1u l=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 310 0 1 {name=l27 sig_type=std_logic lab=su}
C {lab_pin.sym} 300 340 0 0 {name=l28 sig_type=std_logic lab=n1}
C {lab_pin.sym} 340 370 0 1 {name=l29 sig_type=std_logic lab=GND}
C {lab_pin.sym} 340 340 0 1 {name=l30 sig_type=std_logic lab=GND}
T {releases the start-up once the core runs} 280 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 340 0 0 {name=M8 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 310 0 1 {name=l31 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 340 0 0 {name=l32 sig_type=std_logic lab=su}
C {lab_pin.sym} 660 370 0 1 {name=l33 sig_type=std_logic lab=cg}
C {lab_pin.sym} 660 340 0 1 {name=l34 sig_type=std_logic lab=GND}
T {kick, pulls the mirror on, through the en switch; wide enough to start the 120 ua core at once} 600 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 960 340 0 0 {name=x1 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 920 340 0 0 {name=l35 sig_type=std_logic lab=en}
C {lab_pin.sym} 1000 340 0 1 {name=l36 sig_type=std_logic lab=enb}
T {en low clears every current} 920 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 340 0 0 {name=M9 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 310 0 1 {name=l37 sig_type=std_logic lab=su}
C {lab_pin.sym} 1260 340 0 0 {name=l38 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1300 370 0 1 {name=l39 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1300 340 0 1 {name=l40 sig_type=std_logic lab=GND}
T {start-up off} 1240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 340 0 0 {name=M10 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 310 0 1 {name=l41 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1580 340 0 0 {name=l42 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 370 0 1 {name=l43 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1620 340 0 1 {name=l44 sig_type=std_logic lab=GND}
T {core off} 1560 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M11 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 1 {name=l45 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 600 0 0 {name=l46 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 630 0 1 {name=l47 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 600 0 1 {name=l48 sig_type=std_logic lab=GND}
T {tails off} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 600 0 0 {name=M12 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 570 0 1 {name=l49 sig_type=std_logic lab=vload}
C {lab_pin.sym} 300 600 0 0 {name=l50 sig_type=std_logic lab=enb}
C {lab_pin.sym} 340 630 0 1 {name=l51 sig_type=std_logic lab=GND}
C {lab_pin.sym} 340 600 0 1 {name=l52 sig_type=std_logic lab=GND}
T {loads fully on, collectors at vcc} 280 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 940 0 0 {name=M13 w=2u l=2u ng=1 m=24 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 970 0 1 {name=l53 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 940 0 0 {name=l54 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 910 0 1 {name=l55 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 940 0 1 {name=l56 sig_type=std_logic lab=vcc}
T {240 ua into the vbn diode} -40 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 940 0 0 {name=M14 w=1u l=1u ng=1 m=128 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 910 0 1 {name=l57 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 300 940 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 970 0 1 {name=l59 sig_type=std_logic lab=sv}
C {lab_pin.sym} 340 940 0 1 {name=l60 sig_type=std_logic lab=GND}
T {128 units of the ring's 1.9 ua unit; the 1400 unit gates on vbn take its kick when the tails move (ring start, band step), and twice the earlier 120 ua halves its recovery to about 3 ns} 280 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 940 0 0 {name=M15 w=40u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 910 0 1 {name=l61 sig_type=std_logic lab=sv}
C {lab_pin.sym} 620 940 0 0 {name=l62 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 660 970 0 1 {name=l63 sig_type=std_logic lab=GND}
C {lab_pin.sym} 660 940 0 1 {name=l64 sig_type=std_logic lab=GND}
T {always on from vcc, 12 mv like a dac switch; an lv switch from vdd let vbn float to 2 v with vcc up first} 600 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 940 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 960 910 0 0 {name=l65 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 960 970 0 0 {name=l66 sig_type=std_logic lab=GND}
T {vbn to the ring} 920 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=R2 w=0.5e-6 l=16.8e-6 model=rppd body=GND spiceprefix=X b=0 m=4}
C {lab_pin.sym} 0 1250 0 0 {name=l67 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 1310 0 0 {name=l68 sig_type=std_logic lab=nref}
T {four of 10 kohm in parallel; swing is 120 ua times 2.5 kohm, with half the thermal noise voltage} -40 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1280 0 0 {name=M16 w=1u l=1u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1250 0 1 {name=l69 sig_type=std_logic lab=nref}
C {lab_pin.sym} 300 1280 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 1310 0 1 {name=l71 sig_type=std_logic lab=sr}
C {lab_pin.sym} 340 1280 0 1 {name=l72 sig_type=std_logic lab=GND}
T {120 ua copy of vbn, a quarter of the relative noise power of a 30 ua copy} 280 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1280 0 0 {name=M17 w=2u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1250 0 1 {name=l73 sig_type=std_logic lab=sr}
C {lab_pin.sym} 620 1280 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1310 0 1 {name=l75 sig_type=std_logic lab=GND}
C {lab_pin.sym} 660 1280 0 1 {name=l76 sig_type=std_logic lab=GND}
T {matches the vbn stack at 120 ua} 600 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1620 0 0 {name=M18 w=22u l=0.4u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X as=7.48p ad=4.18p ps=45.36u pd=22.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1650 0 1 {name=l77 sig_type=std_logic lab=nrep}
C {lab_pin.sym} -20 1620 0 0 {name=l78 sig_type=std_logic lab=vload}
C {lab_pin.sym} 20 1590 0 1 {name=l79 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 1620 0 1 {name=l80 sig_type=std_logic lab=vcc}
T {two copies of a ring load, which halves the replica's relative noise power} -40 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1620 0 0 {name=R3 w=1e-6 l=16.3e-6 model=rppd body=GND spiceprefix=X b=0 m=2}
C {lab_pin.sym} 320 1590 0 0 {name=l81 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 320 1650 0 0 {name=l82 sig_type=std_logic lab=nrep}
T {and its resistor} 280 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 1620 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 660 1590 0 1 {name=l83 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 620 1620 0 0 {name=l84 sig_type=std_logic lab=vrb}
C {lab_pin.sym} 660 1650 0 1 {name=l85 sig_type=std_logic lab=re}
C {lab_pin.sym} 660 1620 0 1 {name=l86 sig_type=std_logic lab=GND}
T {pair device, so the dac sees the ring's tail voltage. self-heating is off in Q1 and Q2: under 0.5 mw they warm by a few kelvin, and their thermal nodes stalled the operating point} 600 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 1620 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 980 1590 0 1 {name=l87 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 940 1620 0 0 {name=l88 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 980 1650 0 1 {name=l89 sig_type=std_logic lab=vrb}
C {lab_pin.sym} 980 1620 0 1 {name=l90 sig_type=std_logic lab=GND}
T {follower from a high collector} 920 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1620 0 0 {name=M19 w=1u l=1u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 1590 0 1 {name=l91 sig_type=std_logic lab=vrb}
C {lab_pin.sym} 1260 1620 0 0 {name=l92 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 1650 0 1 {name=l93 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1300 1620 0 1 {name=l94 sig_type=std_logic lab=GND}
T {9 ua, 1/16 of a ring follower} 1240 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1960 0 0 {name=M20 w=0.25u l=0.13u ng=1 m=88 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1930 0 1 {name=l95 sig_type=std_logic lab=rfix}
C {lab_pin.sym} -20 1960 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1990 0 1 {name=l97 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 1960 0 1 {name=l98 sig_type=std_logic lab=GND}
T {0.25 um a unit, the same 11 mv as a ring dac switch} -40 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1960 0 0 {name=M21 w=1u l=1u ng=1 m=88 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1930 0 1 {name=l99 sig_type=std_logic lab=re}
C {lab_pin.sym} 300 1960 0 0 {name=l100 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 1990 0 1 {name=l101 sig_type=std_logic lab=rfix}
C {lab_pin.sym} 340 1960 0 1 {name=l102 sig_type=std_logic lab=GND}
T {88 units; the replica is two stages' loads and tails in parallel} 280 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1960 0 0 {name=M22 w=0.25u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1930 0 1 {name=l103 sig_type=std_logic lab=rs0}
C {lab_pin.sym} 620 1960 0 0 {name=l104 sig_type=std_logic lab=ba[0]}
C {lab_pin.sym} 660 1990 0 1 {name=l105 sig_type=std_logic lab=GND}
C {lab_pin.sym} 660 1960 0 1 {name=l106 sig_type=std_logic lab=GND}
T {band bit 0} 600 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1960 0 0 {name=M23 w=1u l=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1930 0 1 {name=l107 sig_type=std_logic lab=re}
C {lab_pin.sym} 940 1960 0 0 {name=l108 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 1990 0 1 {name=l109 sig_type=std_logic lab=rs0}
C {lab_pin.sym} 980 1960 0 1 {name=l110 sig_type=std_logic lab=GND}
T {2 units} 920 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1960 0 0 {name=M24 w=0.25u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 1930 0 1 {name=l111 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 1260 1960 0 0 {name=l112 sig_type=std_logic lab=ba[1]}
C {lab_pin.sym} 1300 1990 0 1 {name=l113 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1300 1960 0 1 {name=l114 sig_type=std_logic lab=GND}
T {band bit 1} 1240 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1960 0 0 {name=M25 w=1u l=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1930 0 1 {name=l115 sig_type=std_logic lab=re}
C {lab_pin.sym} 1580 1960 0 0 {name=l116 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 1990 0 1 {name=l117 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 1620 1960 0 1 {name=l118 sig_type=std_logic lab=GND}
T {4 units} 1560 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2220 0 0 {name=M26 w=0.25u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2190 0 1 {name=l119 sig_type=std_logic lab=rs2}
C {lab_pin.sym} -20 2220 0 0 {name=l120 sig_type=std_logic lab=ba[2]}
C {lab_pin.sym} 20 2250 0 1 {name=l121 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 2220 0 1 {name=l122 sig_type=std_logic lab=GND}
T {band bit 2} -40 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2220 0 0 {name=M27 w=1u l=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 2190 0 1 {name=l123 sig_type=std_logic lab=re}
C {lab_pin.sym} 300 2220 0 0 {name=l124 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 2250 0 1 {name=l125 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 340 2220 0 1 {name=l126 sig_type=std_logic lab=GND}
T {8 units} 280 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2220 0 0 {name=M28 w=0.25u l=0.13u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 2190 0 1 {name=l127 sig_type=std_logic lab=rs3}
C {lab_pin.sym} 620 2220 0 0 {name=l128 sig_type=std_logic lab=ba[3]}
C {lab_pin.sym} 660 2250 0 1 {name=l129 sig_type=std_logic lab=GND}
C {lab_pin.sym} 660 2220 0 1 {name=l130 sig_type=std_logic lab=GND}
T {band bit 3} 600 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2220 0 0 {name=M29 w=1u l=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 2190 0 1 {name=l131 sig_type=std_logic lab=re}
C {lab_pin.sym} 940 2220 0 0 {name=l132 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 2250 0 1 {name=l133 sig_type=std_logic lab=rs3}
C {lab_pin.sym} 980 2220 0 1 {name=l134 sig_type=std_logic lab=GND}
T {16 units} 920 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2220 0 0 {name=M30 w=0.25u l=0.13u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 2190 0 1 {name=l135 sig_type=std_logic lab=rs4}
C {lab_pin.sym} 1260 2220 0 0 {name=l136 sig_type=std_logic lab=bt[0]}
C {lab_pin.sym} 1300 2250 0 1 {name=l137 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1300 2220 0 1 {name=l138 sig_type=std_logic lab=GND}
T {base from band 16} 1240 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2220 0 0 {name=M31 w=1u l=1u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 2190 0 1 {name=l139 sig_type=std_logic lab=re}
C {lab_pin.sym} 1580 2220 0 0 {name=l140 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 2250 0 1 {name=l141 sig_type=std_logic lab=rs4}
C {lab_pin.sym} 1620 2220 0 1 {name=l142 sig_type=std_logic lab=GND}
T {32 units} 1560 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2480 0 0 {name=M32 w=0.25u l=0.13u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2450 0 1 {name=l143 sig_type=std_logic lab=rs5}
C {lab_pin.sym} -20 2480 0 0 {name=l144 sig_type=std_logic lab=bt[1]}
C {lab_pin.sym} 20 2510 0 1 {name=l145 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 2480 0 1 {name=l146 sig_type=std_logic lab=GND}
T {band bit 5} -40 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2480 0 0 {name=M33 w=1u l=1u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 2450 0 1 {name=l147 sig_type=std_logic lab=re}
C {lab_pin.sym} 300 2480 0 0 {name=l148 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 2510 0 1 {name=l149 sig_type=std_logic lab=rs5}
C {lab_pin.sym} 340 2480 0 1 {name=l150 sig_type=std_logic lab=GND}
T {64 units} 280 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2820 0 0 {name=M34 w=2u l=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2790 0 1 {name=l151 sig_type=std_logic lab=o1m}
C {lab_pin.sym} -20 2820 0 0 {name=l152 sig_type=std_logic lab=nref}
C {lab_pin.sym} 20 2850 0 1 {name=l153 sig_type=std_logic lab=at}
C {lab_pin.sym} 20 2820 0 1 {name=l154 sig_type=std_logic lab=GND}
T {pair, inputs near vcc - 0.3 v, narrow so that its vgs leaves room for the mirror; a longer pair's gate capacitance made the replica loop ring} -40 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2820 0 0 {name=M35 w=2u l=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 2790 0 1 {name=l155 sig_type=std_logic lab=o1}
C {lab_pin.sym} 300 2820 0 0 {name=l156 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 340 2850 0 1 {name=l157 sig_type=std_logic lab=at}
C {lab_pin.sym} 340 2820 0 1 {name=l158 sig_type=std_logic lab=GND}
T {pair} 280 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2820 0 0 {name=M36 w=10u l=1u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 2850 0 1 {name=l159 sig_type=std_logic lab=o1m}
C {lab_pin.sym} 620 2820 0 0 {name=l160 sig_type=std_logic lab=o1m}
C {lab_pin.sym} 660 2790 0 1 {name=l161 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 660 2820 0 1 {name=l162 sig_type=std_logic lab=vcc}
T {mirror, wide for a small vsg} 600 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2820 0 0 {name=M37 w=10u l=1u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 2850 0 1 {name=l163 sig_type=std_logic lab=o1}
C {lab_pin.sym} 940 2820 0 0 {name=l164 sig_type=std_logic lab=o1m}
C {lab_pin.sym} 980 2790 0 1 {name=l165 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 980 2820 0 1 {name=l166 sig_type=std_logic lab=vcc}
T {mirror} 920 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2820 0 0 {name=M38 w=1u l=1u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 2790 0 1 {name=l167 sig_type=std_logic lab=at}
C {lab_pin.sym} 1260 2820 0 0 {name=l168 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 2850 0 1 {name=l169 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1300 2820 0 1 {name=l170 sig_type=std_logic lab=GND}
T {120 ua tail, which doubles the pair's gm and halves its thermal noise power} 1240 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3160 0 0 {name=M39 w=10u l=1u ng=1 m=20 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 3190 0 1 {name=l171 sig_type=std_logic lab=vload}
C {lab_pin.sym} -20 3160 0 0 {name=l172 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 3130 0 1 {name=l173 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 3160 0 1 {name=l174 sig_type=std_logic lab=vcc}
T {output stage at the mirror's current density, so o1 sits at o1m and the offset cancels} -40 3210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 3160 0 0 {name=M40 w=1u l=1u ng=1 m=160 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 3130 0 1 {name=l175 sig_type=std_logic lab=vload}
C {lab_pin.sym} 300 3160 0 0 {name=l176 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 3190 0 1 {name=l177 sig_type=std_logic lab=GND}
C {lab_pin.sym} 340 3160 0 1 {name=l178 sig_type=std_logic lab=GND}
T {300 ua, slews the 1.5 pf of load gates} 280 3210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 3160 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 640 3130 0 0 {name=l179 sig_type=std_logic lab=o1}
C {lab_pin.sym} 640 3190 0 0 {name=l180 sig_type=std_logic lab=oc}
T {miller, two of 0.6 pf for the amplifier at twice the current, against 1.5 pf on vload} 600 3210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 3160 0 0 {name=R4 w=0.5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=2}
C {lab_pin.sym} 960 3130 0 0 {name=l181 sig_type=std_logic lab=oc}
C {lab_pin.sym} 960 3190 0 0 {name=l182 sig_type=std_logic lab=vload}
T {two of 2 kohm in parallel for the output stage at twice the current, moves the miller zero out of band} 920 3210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 3160 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1280 3130 0 0 {name=l183 sig_type=std_logic lab=vload}
C {lab_pin.sym} 1280 3190 0 0 {name=l184 sig_type=std_logic lab=GND}
T {vload to the ring} 1240 3210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3500 0 0 {name=M41 w=2u l=2u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 3530 0 1 {name=l185 sig_type=std_logic lab=vbcml}
C {lab_pin.sym} -20 3500 0 0 {name=l186 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 3470 0 1 {name=l187 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 3500 0 1 {name=l188 sig_type=std_logic lab=vcc}
T {100 ua} -40 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 3500 0 0 {name=M42 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 3470 0 1 {name=l189 sig_type=std_logic lab=vbcml}
C {lab_pin.sym} 300 3500 0 0 {name=l190 sig_type=std_logic lab=vbcml}
C {lab_pin.sym} 340 3530 0 1 {name=l191 sig_type=std_logic lab=GND}
C {lab_pin.sym} 340 3500 0 1 {name=l192 sig_type=std_logic lab=GND}
T {the diode the cml cells mirror} 280 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 3500 0 0 {name=M43 w=1u l=1u ng=1 m=27 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 3470 0 1 {name=l193 sig_type=std_logic lab=ibp_c2c}
C {lab_pin.sym} 620 3500 0 0 {name=l194 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 3530 0 1 {name=l195 sig_type=std_logic lab=GND}
C {lab_pin.sym} 660 3500 0 1 {name=l196 sig_type=std_logic lab=GND}
T {sinks 50 ua from the c2c diode} 600 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 3500 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 960 3470 0 0 {name=l197 sig_type=std_logic lab=vbcml}
C {lab_pin.sym} 960 3530 0 0 {name=l198 sig_type=std_logic lab=GND}
T {vbcml to the dividers and buffer} 920 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 3500 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1280 3470 0 0 {name=l199 sig_type=std_logic lab=ibp_c2c}
C {lab_pin.sym} 1280 3530 0 0 {name=l200 sig_type=std_logic lab=GND}
T {line to the c2c cell} 1240 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3840 0 0 {name=M44 w=1u l=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 3810 0 1 {name=l201 sig_type=std_logic lab=okn}
C {lab_pin.sym} -20 3840 0 0 {name=l202 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 3870 0 1 {name=l203 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 3840 0 1 {name=l204 sig_type=std_logic lab=GND}
T {15 ua once the bias runs} -40 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 3840 0 0 {name=M45 w=0.15u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 3870 0 1 {name=l205 sig_type=std_logic lab=okn}
C {lab_pin.sym} 300 3840 0 0 {name=l206 sig_type=std_logic lab=GND}
C {lab_pin.sym} 340 3810 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 3840 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {weak pull-up, about 2 ua} 280 3890 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 640 3840 0 0 {name=x2 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 580 3820 0 0 {name=l209 sig_type=std_logic lab=okn}
C {lab_pin.sym} 580 3860 0 0 {name=l210 sig_type=std_logic lab=enb}
C {lab_pin.sym} 700 3840 0 1 {name=l211 sig_type=std_logic lab=bias_ok}
T {high with en and the sink pulling okn low} 600 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4140 0 0 {name=M50 w=0.25u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 4110 0 1 {name=l300 sig_type=std_logic lab=rg10}
C {lab_pin.sym} -20 4140 0 0 {name=l301 sig_type=std_logic lab=bb[0]}
C {lab_pin.sym} 20 4170 0 1 {name=l302 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 4140 0 1 {name=l303 sig_type=std_logic lab=GND}
T {band bit 0 from band 16} -40 4190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 4140 0 0 {name=M51 w=1u l=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 4110 0 1 {name=l304 sig_type=std_logic lab=re}
C {lab_pin.sym} 300 4140 0 0 {name=l305 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 4170 0 1 {name=l306 sig_type=std_logic lab=rg10}
C {lab_pin.sym} 340 4140 0 1 {name=l307 sig_type=std_logic lab=GND}
T {2 units} 280 4190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4140 0 0 {name=M52 w=0.25u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 4110 0 1 {name=l308 sig_type=std_logic lab=rg11}
C {lab_pin.sym} 620 4140 0 0 {name=l309 sig_type=std_logic lab=bb[1]}
C {lab_pin.sym} 660 4170 0 1 {name=l310 sig_type=std_logic lab=GND}
C {lab_pin.sym} 660 4140 0 1 {name=l311 sig_type=std_logic lab=GND}
T {band bit 1 from band 16} 600 4190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 4140 0 0 {name=M53 w=1u l=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 4110 0 1 {name=l312 sig_type=std_logic lab=re}
C {lab_pin.sym} 940 4140 0 0 {name=l313 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 4170 0 1 {name=l314 sig_type=std_logic lab=rg11}
C {lab_pin.sym} 980 4140 0 1 {name=l315 sig_type=std_logic lab=GND}
T {4 units} 920 4190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 4140 0 0 {name=M54 w=0.25u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 4110 0 1 {name=l316 sig_type=std_logic lab=rg12}
C {lab_pin.sym} 1260 4140 0 0 {name=l317 sig_type=std_logic lab=bb[2]}
C {lab_pin.sym} 1300 4170 0 1 {name=l318 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1300 4140 0 1 {name=l319 sig_type=std_logic lab=GND}
T {band bit 2 from band 16} 1240 4190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 4140 0 0 {name=M55 w=1u l=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 4110 0 1 {name=l320 sig_type=std_logic lab=re}
C {lab_pin.sym} 1580 4140 0 0 {name=l321 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 4170 0 1 {name=l322 sig_type=std_logic lab=rg12}
C {lab_pin.sym} 1620 4140 0 1 {name=l323 sig_type=std_logic lab=GND}
T {8 units} 1560 4190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4400 0 0 {name=M56 w=0.25u l=0.13u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 4370 0 1 {name=l324 sig_type=std_logic lab=rg13}
C {lab_pin.sym} -20 4400 0 0 {name=l325 sig_type=std_logic lab=bb[3]}
C {lab_pin.sym} 20 4430 0 1 {name=l326 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 4400 0 1 {name=l327 sig_type=std_logic lab=GND}
T {band bit 3 from band 16} -40 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 4400 0 0 {name=M57 w=1u l=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 4370 0 1 {name=l328 sig_type=std_logic lab=re}
C {lab_pin.sym} 300 4400 0 0 {name=l329 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 4430 0 1 {name=l330 sig_type=std_logic lab=rg13}
C {lab_pin.sym} 340 4400 0 1 {name=l331 sig_type=std_logic lab=GND}
T {16 units} 280 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4400 0 0 {name=M58 w=0.25u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 4370 0 1 {name=l332 sig_type=std_logic lab=rg20}
C {lab_pin.sym} 620 4400 0 0 {name=l333 sig_type=std_logic lab=bc[0]}
C {lab_pin.sym} 660 4430 0 1 {name=l334 sig_type=std_logic lab=GND}
C {lab_pin.sym} 660 4400 0 1 {name=l335 sig_type=std_logic lab=GND}
T {band bit 0 from band 32} 600 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 4400 0 0 {name=M59 w=1u l=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 4370 0 1 {name=l336 sig_type=std_logic lab=re}
C {lab_pin.sym} 940 4400 0 0 {name=l337 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 4430 0 1 {name=l338 sig_type=std_logic lab=rg20}
C {lab_pin.sym} 980 4400 0 1 {name=l339 sig_type=std_logic lab=GND}
T {4 units} 920 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 4400 0 0 {name=M60 w=0.25u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 4370 0 1 {name=l340 sig_type=std_logic lab=rg21}
C {lab_pin.sym} 1260 4400 0 0 {name=l341 sig_type=std_logic lab=bc[1]}
C {lab_pin.sym} 1300 4430 0 1 {name=l342 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1300 4400 0 1 {name=l343 sig_type=std_logic lab=GND}
T {band bit 1 from band 32} 1240 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 4400 0 0 {name=M61 w=1u l=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 4370 0 1 {name=l344 sig_type=std_logic lab=re}
C {lab_pin.sym} 1580 4400 0 0 {name=l345 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 4430 0 1 {name=l346 sig_type=std_logic lab=rg21}
C {lab_pin.sym} 1620 4400 0 1 {name=l347 sig_type=std_logic lab=GND}
T {8 units} 1560 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4660 0 0 {name=M62 w=0.25u l=0.13u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 4630 0 1 {name=l348 sig_type=std_logic lab=rg22}
C {lab_pin.sym} -20 4660 0 0 {name=l349 sig_type=std_logic lab=bc[2]}
C {lab_pin.sym} 20 4690 0 1 {name=l350 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 4660 0 1 {name=l351 sig_type=std_logic lab=GND}
T {band bit 2 from band 32} -40 4710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 4660 0 0 {name=M63 w=1u l=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 4630 0 1 {name=l352 sig_type=std_logic lab=re}
C {lab_pin.sym} 300 4660 0 0 {name=l353 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 4690 0 1 {name=l354 sig_type=std_logic lab=rg22}
C {lab_pin.sym} 340 4660 0 1 {name=l355 sig_type=std_logic lab=GND}
T {16 units} 280 4710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4660 0 0 {name=M64 w=0.25u l=0.13u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 4630 0 1 {name=l356 sig_type=std_logic lab=rg23}
C {lab_pin.sym} 620 4660 0 0 {name=l357 sig_type=std_logic lab=bc[3]}
C {lab_pin.sym} 660 4690 0 1 {name=l358 sig_type=std_logic lab=GND}
C {lab_pin.sym} 660 4660 0 1 {name=l359 sig_type=std_logic lab=GND}
T {band bit 3 from band 32} 600 4710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 4660 0 0 {name=M65 w=1u l=1u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 4630 0 1 {name=l360 sig_type=std_logic lab=re}
C {lab_pin.sym} 940 4660 0 0 {name=l361 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 4690 0 1 {name=l362 sig_type=std_logic lab=rg23}
C {lab_pin.sym} 980 4660 0 1 {name=l363 sig_type=std_logic lab=GND}
T {32 units} 920 4710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 4660 0 0 {name=M66 w=0.25u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 4630 0 1 {name=l364 sig_type=std_logic lab=rg30}
C {lab_pin.sym} 1260 4660 0 0 {name=l365 sig_type=std_logic lab=bd[0]}
C {lab_pin.sym} 1300 4690 0 1 {name=l366 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1300 4660 0 1 {name=l367 sig_type=std_logic lab=GND}
T {band bit 0 from band 48} 1240 4710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 4660 0 0 {name=M67 w=1u l=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 4630 0 1 {name=l368 sig_type=std_logic lab=re}
C {lab_pin.sym} 1580 4660 0 0 {name=l369 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 4690 0 1 {name=l370 sig_type=std_logic lab=rg30}
C {lab_pin.sym} 1620 4660 0 1 {name=l371 sig_type=std_logic lab=GND}
T {8 units} 1560 4710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4920 0 0 {name=M68 w=0.25u l=0.13u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 4890 0 1 {name=l372 sig_type=std_logic lab=rg31}
C {lab_pin.sym} -20 4920 0 0 {name=l373 sig_type=std_logic lab=bd[1]}
C {lab_pin.sym} 20 4950 0 1 {name=l374 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 4920 0 1 {name=l375 sig_type=std_logic lab=GND}
T {band bit 1 from band 48} -40 4970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 4920 0 0 {name=M69 w=1u l=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 4890 0 1 {name=l376 sig_type=std_logic lab=re}
C {lab_pin.sym} 300 4920 0 0 {name=l377 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 4950 0 1 {name=l378 sig_type=std_logic lab=rg31}
C {lab_pin.sym} 340 4920 0 1 {name=l379 sig_type=std_logic lab=GND}
T {16 units} 280 4970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4920 0 0 {name=M70 w=0.25u l=0.13u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 4890 0 1 {name=l380 sig_type=std_logic lab=rg32}
C {lab_pin.sym} 620 4920 0 0 {name=l381 sig_type=std_logic lab=bd[2]}
C {lab_pin.sym} 660 4950 0 1 {name=l382 sig_type=std_logic lab=GND}
C {lab_pin.sym} 660 4920 0 1 {name=l383 sig_type=std_logic lab=GND}
T {band bit 2 from band 48} 600 4970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 4920 0 0 {name=M71 w=1u l=1u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 4890 0 1 {name=l384 sig_type=std_logic lab=re}
C {lab_pin.sym} 940 4920 0 0 {name=l385 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 4950 0 1 {name=l386 sig_type=std_logic lab=rg32}
C {lab_pin.sym} 980 4920 0 1 {name=l387 sig_type=std_logic lab=GND}
T {32 units} 920 4970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 4920 0 0 {name=M72 w=0.25u l=0.13u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 4890 0 1 {name=l388 sig_type=std_logic lab=rg33}
C {lab_pin.sym} 1260 4920 0 0 {name=l389 sig_type=std_logic lab=bd[3]}
C {lab_pin.sym} 1300 4950 0 1 {name=l390 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1300 4920 0 1 {name=l391 sig_type=std_logic lab=GND}
T {band bit 3 from band 48} 1240 4970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 4920 0 0 {name=M73 w=1u l=1u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 4890 0 1 {name=l392 sig_type=std_logic lab=re}
C {lab_pin.sym} 1580 4920 0 0 {name=l393 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 4950 0 1 {name=l394 sig_type=std_logic lab=rg33}
C {lab_pin.sym} 1620 4920 0 1 {name=l395 sig_type=std_logic lab=GND}
T {64 units} 1560 4970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5180 0 0 {name=M74 w=0.25u l=0.13u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 5150 0 1 {name=l396 sig_type=std_logic lab=rt3}
C {lab_pin.sym} -20 5180 0 0 {name=l397 sig_type=std_logic lab=bt[2]}
C {lab_pin.sym} 20 5210 0 1 {name=l398 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 5180 0 1 {name=l399 sig_type=std_logic lab=GND}
T {base from band 48} -40 5230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 5180 0 0 {name=M75 w=1u l=1u ng=1 m=128 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 5150 0 1 {name=l400 sig_type=std_logic lab=re}
C {lab_pin.sym} 300 5180 0 0 {name=l401 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 5210 0 1 {name=l402 sig_type=std_logic lab=rt3}
C {lab_pin.sym} 340 5180 0 1 {name=l403 sig_type=std_logic lab=GND}
T {128 units} 280 5230 0 0 0.2 0.2 {}
