v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -500 0 0 {name=p1 lab=A}
C {devices/opin.sym} 60 -470 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 60 -440 0 0 {name=p3 lab=VDDL}
C {devices/iopin.sym} 60 -410 0 0 {name=p4 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l1 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l3 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l4 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l5 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l6 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l7 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l8 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M4 l=0.13u w=40u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l9 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l10 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l11 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l12 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=M3 l=0.13u w=20u ng=8 m=1 as=4.55p ad=3.8p ps=28.64u pd=23.04u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l13 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l14 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l15 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l16 sig_type=std_logic lab=GND}
T {drives a few pF through rppd} 660 -450 0 0 0.2 0.2 {}
T {junction areas for even ng, drains inside} 260 -160 0 0 0.2 0.2 {}
