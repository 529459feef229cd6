v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=col}
C {ipin.sym} -400 40 0 0 {name=p2 lab=on}
C {ipin.sym} -400 80 0 0 {name=p3 lab=hold}
C {iopin.sym} -400 120 0 0 {name=p4 lab=x}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=col}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=x}
T {least cmim that the kit draws, 1.32 um2 and 2.2 ff} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 -30 0 1 {name=l3 sig_type=std_logic lab=x}
C {lab_pin.sym} 300 0 0 0 {name=l4 sig_type=std_logic lab=on}
C {lab_pin.sym} 340 30 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l6 sig_type=std_logic lab=vss}
T {switch, 0.5 ff of drain against 2 kohm on} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=M2 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 -30 0 1 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=hold}
C {lab_pin.sym} 660 30 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {smallest hv clamp, holds x at ground while vcc rises; 0.23 ff, where a bleed would cost several} 600 50 0 0 0.2 0.2 {}
