v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {ipin.sym} -400 40 0 0 {name=p2 lab=b}
C {opin.sym} -400 80 0 0 {name=p3 lab=y}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 w=0.74u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.252p ad=0.252p ps=2.16u pd=2.16u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=GND}
T {as the kit nor2_1} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=M2 w=0.74u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.252p ad=0.252p ps=2.16u pd=2.16u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 170 0 1 {name=l5 sig_type=std_logic lab=y}
C {lab_pin.sym} 300 200 0 0 {name=l6 sig_type=std_logic lab=b}
C {lab_pin.sym} 340 230 0 1 {name=l7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 340 200 0 1 {name=l8 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 w=1.12u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.381p ad=0.381p ps=2.92u pd=2.92u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {as the kit nor2_1} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M4 w=1.12u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.381p ad=0.381p ps=2.92u pd=2.92u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 -30 0 1 {name=l13 sig_type=std_logic lab=s}
C {lab_pin.sym} 300 0 0 0 {name=l14 sig_type=std_logic lab=b}
C {lab_pin.sym} 340 30 0 1 {name=l15 sig_type=std_logic lab=y}
C {lab_pin.sym} 340 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=M5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 170 0 1 {name=l17 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 200 0 0 {name=l18 sig_type=std_logic lab=a}
C {lab_pin.sym} 660 230 0 1 {name=l19 sig_type=std_logic lab=GND}
C {lab_pin.sym} 660 200 0 1 {name=l20 sig_type=std_logic lab=GND}
T {holds s at ground while a is high, near minimum as it only discharges s} 600 250 0 0 0.2 0.2 {}
T {s follows the inverse of a. in the kit nor2 it floats while both pmos are off, and a rising a leaves it about 0.2 v above vdd for nanoseconds, more than 1.32 v above y} 0 380 0 0 0.3 0.3 {}
