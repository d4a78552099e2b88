v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -700 0 0 {name=p1 lab=A}
C {devices/opin.sym} 60 -670 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 60 -640 0 0 {name=p3 lab=VDDL}
C {devices/iopin.sym} 60 -610 0 0 {name=p4 lab=VCC}
C {devices/iopin.sym} 60 -580 0 0 {name=p5 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -530 0 1 {name=lM2s sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 180 -500 0 0 {name=lM2g sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 -470 0 1 {name=lM2d sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 220 -500 0 1 {name=lM2b sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -350 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -380 0 1 {name=lM1d sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 180 -350 0 0 {name=lM1g sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 -320 0 1 {name=lM1s sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 220 -350 0 1 {name=lM1b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=M5 l=2u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -530 0 1 {name=lM5s sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 380 -500 0 0 {name=lM5g sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 420 -470 0 1 {name=lM5d sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 420 -500 0 1 {name=lM5b sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -500 0 0 {name=M6 l=2u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -530 0 1 {name=lM6s sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 580 -500 0 0 {name=lM6g sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 620 -470 0 1 {name=lM6d sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 620 -500 0 1 {name=lM6b sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -350 0 0 {name=M3 l=0.45u w=10u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -380 0 1 {name=lM3d sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 380 -350 0 0 {name=lM3g sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 -320 0 1 {name=lM3s sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 420 -350 0 1 {name=lM3b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -350 0 0 {name=M4 l=0.45u w=10u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -380 0 1 {name=lM4d sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 580 -350 0 0 {name=lM4g sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 620 -320 0 1 {name=lM4s sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 620 -350 0 1 {name=lM4b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -350 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -380 0 1 {name=lM7d sig_type=std_logic lab=DOWN}
C {devices/lab_pin.sym} 780 -350 0 0 {name=lM7g sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 820 -320 0 1 {name=lM7s sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 820 -350 0 1 {name=lM7b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -230 0 1 {name=lM8d sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 780 -200 0 0 {name=lM8g sig_type=std_logic lab=DOWN}
C {devices/lab_pin.sym} 820 -170 0 1 {name=lM8s sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 820 -200 0 1 {name=lM8b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -500 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=lM10s sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 980 -500 0 0 {name=lM10g sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=lM10d sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=lM10b sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -350 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -380 0 1 {name=lM9d sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 980 -350 0 0 {name=lM9g sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1020 -320 0 1 {name=lM9s sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=lM9b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -500 0 0 {name=M12 l=0.45u w=6u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=lM12s sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=lM12g sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=lM12d sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=lM12b sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -350 0 0 {name=M11 l=0.45u w=4u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=lM11d sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=lM11g sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=lM11s sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=lM11b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=M13 l=0.45u w=4u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=lM13d sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=lM13g sig_type=std_logic lab=DOWN}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=lM13s sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=lM13b sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 950 -550 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 950 -580 0 0 {name=lC1a sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 950 -520 0 0 {name=lC1b sig_type=std_logic lab=DOWN}
T {C1 lifts DOWN with a fast VCC ramp, before R1 can} 900 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 -550 0 0 {name=R1 w=0.5e-6 l=340e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -580 0 0 {name=lR1a sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 800 -520 0 0 {name=lR1b sig_type=std_logic lab=DOWN}
T {weak pull-ups, 0.5u/2u} 380 -560 0 0 0.2 0.2 {}
T {pull-downs sized for VDDL 1.08 V at ss, -20 C} 380 -290 0 0 0.2 0.2 {}
T {1 Meg, 3.6 uA while VDDL is up} 840 -570 0 0 0.2 0.2 {}
T {DOWN is high while VDDL is down. It holds N2 low and Y low, so Y reads off whatever state the latch powered up in} 760 -150 0 0 0.2 0.2 {}
T {junction areas as the kit computes them for ng, drains inside} 160 -100 0 0 0.2 0.2 {}
