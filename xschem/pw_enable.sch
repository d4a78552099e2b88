v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -1000 0 0 {name=p1 lab=ENH}
C {devices/ipin.sym} 60 -970 0 0 {name=p2 lab=C1}
C {devices/opin.sym} 60 -940 0 0 {name=p3 lab=KILL}
C {devices/opin.sym} 60 -910 0 0 {name=p4 lab=RUN}
C {devices/opin.sym} 60 -880 0 0 {name=p5 lab=LGB}
C {devices/iopin.sym} 60 -850 0 0 {name=p6 lab=VCC}
C {devices/iopin.sym} 60 -820 0 0 {name=p7 lab=GND}
T {delayed off} 220 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 260 -900 0 0 {name=RDL w=0.5e-6 l=17e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 -930 0 0 {name=lRDLp sig_type=std_logic lab=ENH}
C {devices/lab_pin.sym} 260 -870 0 0 {name=lRDLm sig_type=std_logic lab=ENHD}
T {50k, holds the cells on while the line drains} 300 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 -700 0 0 {name=CDL model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -730 0 0 {name=lCDLp sig_type=std_logic lab=ENHD}
C {devices/lab_pin.sym} 260 -670 0 0 {name=lCDLm sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -500 0 0 {name=MPN1 l=0.45u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 -470 0 1 {name=lMPN1d sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 240 -500 0 0 {name=lMPN1g sig_type=std_logic lab=ENH}
C {devices/lab_pin.sym} 280 -530 0 1 {name=lMPN1s sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 280 -500 0 1 {name=lMPN1b sig_type=std_logic lab=VCC}
T {KILL is NOR of ENH and ENHD} 300 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -300 0 0 {name=MPN2 l=0.45u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 -270 0 1 {name=lMPN2d sig_type=std_logic lab=KILL}
C {devices/lab_pin.sym} 240 -300 0 0 {name=lMPN2g sig_type=std_logic lab=ENHD}
C {devices/lab_pin.sym} 280 -330 0 1 {name=lMPN2s sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 280 -300 0 1 {name=lMPN2b sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -100 0 0 {name=MNN1 l=0.45u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 -130 0 1 {name=lMNN1d sig_type=std_logic lab=KILL}
C {devices/lab_pin.sym} 240 -100 0 0 {name=lMNN1g sig_type=std_logic lab=ENH}
C {devices/lab_pin.sym} 280 -70 0 1 {name=lMNN1s sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 280 -100 0 1 {name=lMNN1b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 100 0 0 {name=MNN2 l=0.45u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 70 0 1 {name=lMNN2d sig_type=std_logic lab=KILL}
C {devices/lab_pin.sym} 240 100 0 0 {name=lMNN2g sig_type=std_logic lab=ENHD}
C {devices/lab_pin.sym} 280 130 0 1 {name=lMNN2s sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 280 100 0 1 {name=lMNN2b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 300 0 0 {name=MPI l=0.45u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 330 0 1 {name=lMPId sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 240 300 0 0 {name=lMPIg sig_type=std_logic lab=KILL}
C {devices/lab_pin.sym} 280 270 0 1 {name=lMPIs sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 280 300 0 1 {name=lMPIb sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 500 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 470 0 1 {name=lMNId sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 240 500 0 0 {name=lMNIg sig_type=std_logic lab=KILL}
C {devices/lab_pin.sym} 280 530 0 1 {name=lMNIs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 280 500 0 1 {name=lMNIb sig_type=std_logic lab=GND}
T {line good} 540 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 580 -900 0 0 {name=RLG w=0.5e-6 l=68e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 -930 0 0 {name=lRLGp sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 580 -870 0 0 {name=lRLGm sig_type=std_logic lab=LGS}
T {100k, keeps RF out} 620 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 580 -700 0 0 {name=RLD w=0.5e-6 l=68e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 -730 0 0 {name=lRLDp sig_type=std_logic lab=LGS}
C {devices/lab_pin.sym} 580 -670 0 0 {name=lRLDm sig_type=std_logic lab=GND}
T {trips near two thresholds, about 1.4 V on C1} 620 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -500 0 0 {name=MLG l=1u w=10u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -530 0 1 {name=lMLGd sig_type=std_logic lab=LGB}
C {devices/lab_pin.sym} 560 -500 0 0 {name=lMLGg sig_type=std_logic lab=LGS}
C {devices/lab_pin.sym} 600 -470 0 1 {name=lMLGs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 600 -500 0 1 {name=lMLGb sig_type=std_logic lab=GND}
C {sg13g2_pr/rhigh.sym} 580 -300 0 0 {name=RLP w=0.5e-6 l=136e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 -330 0 0 {name=lRLPp sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 580 -270 0 0 {name=lRLPm sig_type=std_logic lab=LGB}
T {200k pull-up, only while enabled, and no load on ENH} 620 -370 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 60 100 0 0 {name=hints only_toplevel=false value=".nodeset v(enhd)=3.3 v(nx)=3.28 v(lgs)=0.98 v(kill)=0 v(run)=3.27 v(lgb)=0.016"}
