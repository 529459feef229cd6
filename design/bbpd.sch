v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=vdd}
C {ipin.sym} -700 -460 0 0 {name=p2 lab=ref}
C {ipin.sym} -700 -420 0 0 {name=p3 lab=fb}
C {opin.sym} -700 -380 0 0 {name=p4 lab=early}
T {copy of fb's last stage in tspc_div: nand2_1 on pin a, buf_4, 15 fF inside the divider and 15 fF of wire} -400 -940 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -840 0 0 {name=x4 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} -440 -840 0 0 {name=l200 sig_type=std_logic lab=ref}
C {lab_pin.sym} -360 -840 0 1 {name=l201 sig_type=std_logic lab=ref_n}
T {falls as ref rises, like the tspc output f1} -440 -800 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -150 -840 0 0 {name=x5 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} -210 -860 0 0 {name=l202 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} -210 -820 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -90 -840 0 1 {name=l204 sig_type=std_logic lab=ref_int}
T {as x42 of tspc_div, pin b held high like stretch_n} -190 -800 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 100 -840 0 0 {name=x6 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 60 -840 0 0 {name=l205 sig_type=std_logic lab=ref_int}
C {lab_pin.sym} 140 -840 0 1 {name=l206 sig_type=std_logic lab=ref_matched}
T {as x43 of tspc_div} 60 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 -810 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 250 -840 0 1 {name=l207 sig_type=std_logic lab=ref_matched}
C {lab_pin.sym} 250 -780 0 1 {name=l208 sig_type=std_logic lab=GND}
T {as the divider's fb load} 290 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 -810 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 450 -840 0 1 {name=l209 sig_type=std_logic lab=ref_matched}
C {lab_pin.sym} 450 -780 0 1 {name=l210 sig_type=std_logic lab=GND}
T {as the fb wire of the top} 490 -820 0 0 0.2 0.2 {}
T {matched input buffers: same stages, same loads on both paths} -400 -640 0 0 0.3 0.3 {}
T {ref path} -400 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -540 0 0 {name=MR1P l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.255p ad=0.255p ps=2.18u pd=2.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -570 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -540 0 0 {name=l6 sig_type=std_logic lab=ref_matched}
C {lab_pin.sym} -380 -510 0 1 {name=l7 sig_type=std_logic lab=ref1}
C {lab_pin.sym} -380 -540 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {weak: a low trip for the rising edge, so the delay follows the input edge less} -340 -552 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -420 0 0 {name=MR1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -450 0 1 {name=l9 sig_type=std_logic lab=ref1}
C {lab_pin.sym} -420 -420 0 0 {name=l10 sig_type=std_logic lab=ref_matched}
C {lab_pin.sym} -380 -390 0 1 {name=l11 sig_type=std_logic lab=GND}
C {lab_pin.sym} -380 -420 0 1 {name=l12 sig_type=std_logic lab=GND}
T {strong and short: 0.33 ps of threshold per ps of edge difference, against 0.47 at 1.5u and l=0.2u} -340 -432 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -540 0 0 {name=MR2P l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.53p ad=1.53p ps=9.68u pd=9.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -570 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -540 0 0 {name=l14 sig_type=std_logic lab=ref1}
C {lab_pin.sym} 20 -510 0 1 {name=l15 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -540 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {1.5 x n} 60 -552 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -420 0 0 {name=MR2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -450 0 1 {name=l17 sig_type=std_logic lab=clk}
C {lab_pin.sym} -20 -420 0 0 {name=l18 sig_type=std_logic lab=ref1}
C {lab_pin.sym} 20 -390 0 1 {name=l19 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 -420 0 1 {name=l20 sig_type=std_logic lab=GND}
T {drives the sense-amplifier clock, sharp edge} 60 -432 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -540 0 0 {name=MR3P l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -570 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -540 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 -510 0 1 {name=l23 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 420 -540 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {1.5 x n} 460 -552 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -420 0 0 {name=MR3N l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -450 0 1 {name=l25 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 380 -420 0 0 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 -390 0 1 {name=l27 sig_type=std_logic lab=GND}
C {lab_pin.sym} 420 -420 0 1 {name=l28 sig_type=std_logic lab=GND}
T {retiming clock, same as the fb third stage} 460 -432 0 0 0.2 0.2 {}
T {fb path} -400 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -260 0 0 {name=MF1P l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.255p ad=0.255p ps=2.18u pd=2.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -290 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -260 0 0 {name=l30 sig_type=std_logic lab=fb}
C {lab_pin.sym} -380 -230 0 1 {name=l31 sig_type=std_logic lab=fb1}
C {lab_pin.sym} -380 -260 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {same as mr1} -340 -272 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -140 0 0 {name=MF1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -170 0 1 {name=l33 sig_type=std_logic lab=fb1}
C {lab_pin.sym} -420 -140 0 0 {name=l34 sig_type=std_logic lab=fb}
C {lab_pin.sym} -380 -110 0 1 {name=l35 sig_type=std_logic lab=GND}
C {lab_pin.sym} -380 -140 0 1 {name=l36 sig_type=std_logic lab=GND}
T {same as mr1} -340 -152 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=MF2P l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.53p ad=1.53p ps=9.68u pd=9.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -290 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -260 0 0 {name=l38 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 20 -230 0 1 {name=l39 sig_type=std_logic lab=fb_t}
C {lab_pin.sym} 20 -260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {same as mr2} 60 -272 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=MF2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -170 0 1 {name=l41 sig_type=std_logic lab=fb_t}
C {lab_pin.sym} -20 -140 0 0 {name=l42 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 20 -110 0 1 {name=l43 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 -140 0 1 {name=l44 sig_type=std_logic lab=GND}
T {same as mr2} 60 -152 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -260 0 0 {name=MF3P l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -290 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -260 0 0 {name=l46 sig_type=std_logic lab=fb_t}
C {lab_pin.sym} 420 -230 0 1 {name=l47 sig_type=std_logic lab=fb_c}
C {lab_pin.sym} 420 -260 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {same as mr3} 460 -272 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -140 0 0 {name=MF3N l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -170 0 1 {name=l49 sig_type=std_logic lab=fb_c}
C {lab_pin.sym} 380 -140 0 0 {name=l50 sig_type=std_logic lab=fb_t}
C {lab_pin.sym} 420 -110 0 1 {name=l51 sig_type=std_logic lab=GND}
C {lab_pin.sym} 420 -140 0 1 {name=l52 sig_type=std_logic lab=GND}
T {same as mr3} 460 -152 0 0 0.2 0.2 {}
T {load matching} 800 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -540 0 0 {name=MD1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 870 -570 0 1 {name=l53 sig_type=std_logic lab=GND}
C {lab_pin.sym} 830 -540 0 0 {name=l54 sig_type=std_logic lab=fb_t}
C {lab_pin.sym} 870 -510 0 1 {name=l55 sig_type=std_logic lab=GND}
C {lab_pin.sym} 870 -540 0 1 {name=l56 sig_type=std_logic lab=GND}
T {fb_t sees the tail gate less m1} 910 -552 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -420 0 0 {name=MD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 870 -450 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 830 -420 0 0 {name=l58 sig_type=std_logic lab=fb_t}
C {lab_pin.sym} 870 -390 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 870 -420 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {fb_t sees the four precharge gates} 910 -432 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -300 0 0 {name=MD3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 870 -330 0 1 {name=l61 sig_type=std_logic lab=GND}
C {lab_pin.sym} 830 -300 0 0 {name=l62 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 870 -270 0 1 {name=l63 sig_type=std_logic lab=GND}
C {lab_pin.sym} 870 -300 0 1 {name=l64 sig_type=std_logic lab=GND}
T {clk_b sees the m2 gate that fb_c drives} 910 -312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -180 0 0 {name=MD4P l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 870 -210 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 830 -180 0 0 {name=l66 sig_type=std_logic lab=fb_c}
C {lab_pin.sym} 870 -150 0 1 {name=l67 sig_type=std_logic lab=fb_c_dummy}
C {lab_pin.sym} 870 -180 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {kit flop clock inverter} 910 -192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -60 0 0 {name=MD4N l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 870 -90 0 1 {name=l69 sig_type=std_logic lab=fb_c_dummy}
C {lab_pin.sym} 830 -60 0 0 {name=l70 sig_type=std_logic lab=fb_c}
C {lab_pin.sym} 870 -30 0 1 {name=l71 sig_type=std_logic lab=GND}
C {lab_pin.sym} 870 -60 0 1 {name=l72 sig_type=std_logic lab=GND}
T {fb_c sees the flop clock input that clk_b drives} 910 -72 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -540 0 0 {name=MSK l=0.13u w=27.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=7.29p ad=5.23p ps=43.37u pd=29.02u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 -570 0 1 {name=l73 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 -540 0 0 {name=l74 sig_type=std_logic lab=fb_t}
C {lab_pin.sym} 1320 -510 0 1 {name=l75 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1320 -540 0 1 {name=l76 sig_type=std_logic lab=GND}
T {aperture skew: delays fb_t by the sense amplifier's sampling delay.
w set for a zero threshold at typ, 0.84 ps per um} 1360 -552 0 0 0.2 0.2 {}
T {strongarm sense amplifier, evaluates on clk high} -400 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 370 0 1 {name=l77 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l78 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 430 0 1 {name=l79 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 400 0 1 {name=l80 sig_type=std_logic lab=GND}
T {tail, 2 x the input pair for a fast start} 60 388 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 280 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.57p ad=1.02p ps=3.38u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 250 0 1 {name=l81 sig_type=std_logic lab=x_p}
C {lab_pin.sym} -220 280 0 0 {name=l82 sig_type=std_logic lab=fb_t}
C {lab_pin.sym} -180 310 0 1 {name=l83 sig_type=std_logic lab=tail}
C {lab_pin.sym} -180 280 0 1 {name=l84 sig_type=std_logic lab=GND}
T {input pair, 3u: offset well under 1 ps at the fb slope} -140 268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.57p ad=1.02p ps=3.38u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 250 0 1 {name=l85 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 180 280 0 0 {name=l86 sig_type=std_logic lab=fb_c}
C {lab_pin.sym} 220 310 0 1 {name=l87 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 280 0 1 {name=l88 sig_type=std_logic lab=GND}
T {same as m1} 260 268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 160 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.38p ad=0.68p ps=2.38u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 130 0 1 {name=l89 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -220 160 0 0 {name=l90 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -180 190 0 1 {name=l91 sig_type=std_logic lab=x_p}
C {lab_pin.sym} -180 160 0 1 {name=l92 sig_type=std_logic lab=GND}
T {latch pair, 2u for regeneration} -140 148 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.38p ad=0.68p ps=2.38u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 130 0 1 {name=l93 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 180 160 0 0 {name=l94 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 220 190 0 1 {name=l95 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 220 160 0 1 {name=l96 sig_type=std_logic lab=GND}
T {same as m3} 260 148 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 40 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 10 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 40 0 0 {name=l98 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -180 70 0 1 {name=l99 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -180 40 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {latch pmos} -140 28 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 40 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 10 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 40 0 0 {name=l102 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 220 70 0 1 {name=l103 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 220 40 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {same as m5} 260 28 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 40 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 10 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 40 0 0 {name=l106 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 70 0 1 {name=l107 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 620 40 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {precharge, small: less fight at the edge} 660 28 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 130 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 160 0 0 {name=l110 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 190 0 1 {name=l111 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 620 160 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {same as m7} 660 148 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 280 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 250 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 280 0 0 {name=l114 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 310 0 1 {name=l115 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 620 280 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {precharge of x nodes, no memory} 660 268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 370 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l118 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 430 0 1 {name=l119 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 620 400 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {same as m9} 660 388 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 490 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 520 0 0 {name=l151 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 550 0 1 {name=l152 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 520 0 1 {name=l153 sig_type=std_logic lab=vdd}
T {tail precharge: a floating tail kept the last cycle's level and moved the threshold by 2.7 ps} 660 508 0 0 0.2 0.2 {}
T {out_n falls when fb was high at the ref edge} -400 500 0 0 0.2 0.2 {}
T {sr latch and retiming on the falling ref edge} 1200 40 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1300 160 0 0 {name=x1 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 1240 140 0 0 {name=l121 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 1240 180 0 0 {name=l122 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1360 160 0 1 {name=l123 sig_type=std_logic lab=hold}
T {set and reset on pin a: equal loads} 1260 210 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1300 300 0 0 {name=x2 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 1240 280 0 0 {name=l124 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 1240 320 0 0 {name=l125 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1360 300 0 1 {name=l126 sig_type=std_logic lab=hold_n}
T {same as x1} 1260 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1600 220 0 0 {name=x3 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 1510 200 0 0 {name=l127 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1510 220 0 0 {name=l128 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1510 240 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1690 200 0 1 {name=l130 sig_type=std_logic lab=early}
C {lab_pin.sym} 1690 220 0 1 {name=l131 sig_type=std_logic lab=early_n}
T {5 ns for the sense amplifier to resolve} 1560 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 250 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 220 0 1 {name=l132 sig_type=std_logic lab=early}
C {lab_pin.sym} 1800 280 0 1 {name=l133 sig_type=std_logic lab=GND}
T {early to the logic, 150 um} 1840 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 460 0 0 {name=xi1 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 1060 460 0 0 {name=l140 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1140 460 0 1 {name=l141 sig_type=std_logic lab=s_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 560 0 0 {name=xi2 VDD=vdd VSS=GND prefix=sg13g2_}
C {lab_pin.sym} 1060 560 0 0 {name=l142 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1140 560 0 1 {name=l143 sig_type=std_logic lab=s_p}
T {same as xi1} 1060 600 0 0 0.2 0.2 {}
T {inverters keep the latch state off out_p and out_n.
a nand latch loaded them by its state, a 4 ps hysteresis} 1000 380 0 0 0.2 0.2 {}
