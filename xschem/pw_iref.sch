v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -1000 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} 60 -970 0 0 {name=p2 lab=KILL}
C {devices/ipin.sym} 60 -940 0 0 {name=p3 lab=RUN}
C {devices/opin.sym} 60 -910 0 0 {name=p4 lab=NG}
C {devices/opin.sym} 60 -880 0 0 {name=p5 lab=PG}
C {devices/opin.sym} 60 -850 0 0 {name=p6 lab=ISUP}
C {devices/iopin.sym} 60 -820 0 0 {name=p7 lab=VCC}
C {devices/iopin.sym} 60 -790 0 0 {name=p8 lab=GND}
T {reference input} 220 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -900 0 0 {name=MN0 l=2u w=20u ng=1 m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 -930 0 1 {name=lMN0d sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 240 -900 0 0 {name=lMN0g sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 280 -870 0 1 {name=lMN0s sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 280 -900 0 1 {name=lMN0b sig_type=std_logic lab=GND}
T {IREF diode, never switched} 300 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 -700 0 0 {name=RISO w=0.5e-6 l=4e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 -730 0 0 {name=lRISOp sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 260 -670 0 0 {name=lRISOm sig_type=std_logic lab=NG}
T {2k lets KILL pull NG down and settles NG in 20 ns} 300 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 140 -700 0 0 {name=RPD w=0.5e-6 l=330e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 140 -730 0 0 {name=lRPDp sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 140 -670 0 0 {name=lRPDm sig_type=std_logic lab=GND}
T {1 Mohm pull-down, so an open IREF pin is off and never floats} 20 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -500 0 0 {name=MKN l=0.5u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 -530 0 1 {name=lMKNd sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 240 -500 0 0 {name=lMKNg sig_type=std_logic lab=KILL}
C {devices/lab_pin.sym} 280 -470 0 1 {name=lMKNs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 280 -500 0 1 {name=lMKNb sig_type=std_logic lab=GND}
T {PMOS mirror} 540 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -900 0 0 {name=MN1 l=2u w=20u ng=1 m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -930 0 1 {name=lMN1d sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 560 -900 0 0 {name=lMN1g sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 600 -870 0 1 {name=lMN1s sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 600 -900 0 1 {name=lMN1b sig_type=std_logic lab=GND}
T {matched to MN0, short for a fast start from IREF} 620 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -700 0 0 {name=MP0 l=2u w=20u ng=1 m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -670 0 1 {name=lMP0d sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 560 -700 0 0 {name=lMP0g sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 600 -730 0 1 {name=lMP0s sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 600 -700 0 1 {name=lMP0b sig_type=std_logic lab=VCC}
T {25 uA a unit, low overdrive at VCC 3.0 V} 620 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -500 0 0 {name=MKP l=0.5u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -470 0 1 {name=lMKPd sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 560 -500 0 0 {name=lMKPg sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 600 -530 0 1 {name=lMKPs sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 600 -500 0 1 {name=lMKPb sig_type=std_logic lab=VCC}
T {collector supply current} 860 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 900 -900 0 0 {name=RSF w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -930 0 0 {name=lRSFp sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 900 -870 0 0 {name=lRSFm sig_type=std_logic lab=PGS}
C {sg13g2_pr/cap_cmim.sym} 900 -700 0 0 {name=CSF model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -730 0 0 {name=lCSFp sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 900 -670 0 0 {name=lCSFm sig_type=std_logic lab=PGS}
T {8 ns, the supply gate pull-down sets the line slew} 940 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -500 0 0 {name=MP2 l=2u w=20u ng=1 m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -470 0 1 {name=lMP2d sig_type=std_logic lab=ISUP}
C {devices/lab_pin.sym} 880 -500 0 0 {name=lMP2g sig_type=std_logic lab=PGS}
C {devices/lab_pin.sym} 920 -530 0 1 {name=lMP2s sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 920 -500 0 1 {name=lMP2b sig_type=std_logic lab=VCC}
T {50 uA to pw_csup} 940 -570 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 60 -100 0 0 {name=hints only_toplevel=false value=".nodeset v(pgs)=2.22 v(ng)=0.818 v(pg)=2.22 v(isup)=1.06"}
