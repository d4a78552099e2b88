v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -1000 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} 60 -970 0 0 {name=p2 lab=ENH}
C {devices/ipin.sym} 60 -940 0 0 {name=p3 lab=RNG}
C {devices/opin.sym} 60 -910 0 0 {name=p4 lab=RNGS}
C {devices/opin.sym} 60 -880 0 0 {name=p5 lab=VBB}
C {devices/ipin.sym} 60 -850 0 0 {name=p6 lab=VBBSENSE}
C {devices/opin.sym} 60 -820 0 0 {name=p7 lab=VCAS}
C {devices/ipin.sym} 60 -790 0 0 {name=p8 lab=C1}
C {devices/opin.sym} 60 -760 0 0 {name=p9 lab=ISUP}
C {devices/iopin.sym} 60 -730 0 0 {name=p10 lab=VCC}
C {devices/iopin.sym} 60 -700 0 0 {name=p11 lab=GND}
T {reference input and mirror} 260 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -900 0 0 {name=MN0 l=4u w=40u ng=1 m=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l3 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l4 sig_type=std_logic lab=GND}
T {IREF diode, never switched} 340 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -700 0 0 {name=RISO w=0.5e-6 l=20e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -730 0 0 {name=l5 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 300 -670 0 0 {name=l6 sig_type=std_logic lab=NG}
T {10k lets KILL pull NG down} 340 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -500 0 0 {name=CKN model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l7 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l8 sig_type=std_logic lab=NG}
T {kicks NG up at enable} 340 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -300 0 0 {name=MN1 l=4u w=40u ng=1 m=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l9 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l10 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l11 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l12 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MP0 l=2u w=20u ng=1 m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l13 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l14 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l15 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l16 sig_type=std_logic lab=VCC}
T {25 uA per unit, low overdrive for VCC 3.0 V} 340 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MKN l=0.5u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 70 0 1 {name=l17 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 280 100 0 0 {name=l18 sig_type=std_logic lab=KILL}
C {devices/lab_pin.sym} 320 130 0 1 {name=l19 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 320 100 0 1 {name=l20 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CK model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l21 sig_type=std_logic lab=KILL}
C {devices/lab_pin.sym} 300 330 0 0 {name=l22 sig_type=std_logic lab=PG}
T {kicks PG down at enable} 340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=MKP l=0.5u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 470 0 1 {name=l23 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 280 500 0 0 {name=l24 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 320 530 0 1 {name=l25 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 320 500 0 1 {name=l26 sig_type=std_logic lab=VCC}
C {sg13g2_pr/rppd.sym} 560 -900 0 0 {name=RSF w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 -930 0 0 {name=l27 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 560 -870 0 0 {name=l28 sig_type=std_logic lab=PGS}
T {ISUP, and so the line ceiling, ramps behind VCAS} 600 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 -700 0 0 {name=CSF model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -730 0 0 {name=l29 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 560 -670 0 0 {name=l30 sig_type=std_logic lab=PGS}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -500 0 0 {name=MP2 l=2u w=20u ng=1 m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 580 -530 0 1 {name=l31 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 540 -500 0 0 {name=l32 sig_type=std_logic lab=PGS}
C {devices/lab_pin.sym} 580 -470 0 1 {name=l33 sig_type=std_logic lab=ISUP}
C {devices/lab_pin.sym} 580 -500 0 1 {name=l34 sig_type=std_logic lab=VCC}
T {50 uA to pw_csup} 600 -570 0 0 0.2 0.2 {}
T {replica} 780 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -900 0 0 {name=MP1 l=2u w=20u ng=1 m=30 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 840 -930 0 1 {name=l35 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 800 -900 0 0 {name=l36 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 840 -870 0 1 {name=l37 sig_type=std_logic lab=REPC}
C {devices/lab_pin.sym} 840 -900 0 1 {name=l38 sig_type=std_logic lab=VCC}
T {750 uA, a quarter of a cell} 860 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -700 0 0 {name=MNC l=0.5u w=40u ng=4 m=1 as=10.6p ad=7.6p ps=62.12u pd=41.52u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 840 -730 0 1 {name=l39 sig_type=std_logic lab=REPC}
C {devices/lab_pin.sym} 800 -700 0 0 {name=l40 sig_type=std_logic lab=NCG}
C {devices/lab_pin.sym} 840 -670 0 1 {name=l41 sig_type=std_logic lab=RC2}
C {devices/lab_pin.sym} 840 -700 0 1 {name=l42 sig_type=std_logic lab=GND}
T {caps RC2 near VCAS at start-up} 860 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 820 -500 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 840 -530 0 1 {name=l43 sig_type=std_logic lab=RC2}
C {devices/lab_pin.sym} 800 -500 0 0 {name=l44 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 840 -470 0 1 {name=l45 sig_type=std_logic lab=REPM}
C {devices/lab_pin.sym} 840 -500 0 1 {name=l46 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 820 -300 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 840 -330 0 1 {name=l47 sig_type=std_logic lab=REPM}
C {devices/lab_pin.sym} 800 -300 0 0 {name=l48 sig_type=std_logic lab=RBASE}
C {devices/lab_pin.sym} 840 -270 0 1 {name=l49 sig_type=std_logic lab=REPE}
C {devices/lab_pin.sym} 840 -300 0 1 {name=l50 sig_type=std_logic lab=GND}
T {Nx=1 at 0.75 mA, the cell's density} 860 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 -100 0 0 {name=RT w=1e-6 l=4.4e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l51 sig_type=std_logic lab=VBBSENSE}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l52 sig_type=std_logic lab=RS0}
T {six base currents in the 46 ohm termination, times four} 860 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 100 0 0 {name=RB1 w=2.86e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 70 0 0 {name=l53 sig_type=std_logic lab=RS0}
C {devices/lab_pin.sym} 820 130 0 0 {name=l54 sig_type=std_logic lab=RS1}
T {four cell base resistors} 860 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 300 0 0 {name=RB2 w=2.86e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 270 0 0 {name=l55 sig_type=std_logic lab=RS1}
C {devices/lab_pin.sym} 820 330 0 0 {name=l56 sig_type=std_logic lab=RS2}
C {sg13g2_pr/rppd.sym} 820 500 0 0 {name=RB3 w=2.86e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 470 0 0 {name=l57 sig_type=std_logic lab=RS2}
C {devices/lab_pin.sym} 820 530 0 0 {name=l58 sig_type=std_logic lab=RS3}
C {sg13g2_pr/rppd.sym} 1080 -900 0 0 {name=RB4 w=2.86e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 -930 0 0 {name=l59 sig_type=std_logic lab=RS3}
C {devices/lab_pin.sym} 1080 -870 0 0 {name=l60 sig_type=std_logic lab=RBASE}
C {sg13g2_pr/rppd.sym} 1080 -700 0 0 {name=RE1 w=18e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 -730 0 0 {name=l61 sig_type=std_logic lab=REPE}
C {devices/lab_pin.sym} 1080 -670 0 0 {name=l62 sig_type=std_logic lab=RE0}
T {four times R1} 1120 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 -500 0 0 {name=RE2 w=18e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 -530 0 0 {name=l63 sig_type=std_logic lab=RE0}
C {devices/lab_pin.sym} 1080 -470 0 0 {name=l64 sig_type=std_logic lab=RTAP}
C {sg13g2_pr/rppd.sym} 1080 -300 0 0 {name=RF1 w=3.6e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 -330 0 0 {name=l65 sig_type=std_logic lab=RTAP}
C {devices/lab_pin.sym} 1080 -270 0 0 {name=l66 sig_type=std_logic lab=RF0}
T {four times R2} 1120 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 -100 0 0 {name=RF2 w=3.6e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 -130 0 0 {name=l67 sig_type=std_logic lab=RF0}
C {devices/lab_pin.sym} 1080 -70 0 0 {name=l68 sig_type=std_logic lab=RF1}
C {sg13g2_pr/rppd.sym} 1080 100 0 0 {name=RF3 w=3.6e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 70 0 0 {name=l69 sig_type=std_logic lab=RF1}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l70 sig_type=std_logic lab=RF2}
C {sg13g2_pr/rppd.sym} 1080 300 0 0 {name=RF4 w=3.6e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 270 0 0 {name=l71 sig_type=std_logic lab=RF2}
C {devices/lab_pin.sym} 1080 330 0 0 {name=l72 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 500 0 0 {name=MS l=0.13u w=12.5u ng=2 m=1 as=4.25p ad=2.38p ps=26.36u pd=13.26u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l73 sig_type=std_logic lab=RTAP}
C {devices/lab_pin.sym} 1060 500 0 0 {name=l74 sig_type=std_logic lab=RGATE}
C {devices/lab_pin.sym} 1100 530 0 1 {name=l75 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1100 500 0 1 {name=l76 sig_type=std_logic lab=GND}
T {quarter of the cell switch} 1120 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1340 -900 0 0 {name=RGS w=0.5e-6 l=80e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 -930 0 0 {name=l77 sig_type=std_logic lab=RNGS}
C {devices/lab_pin.sym} 1340 -870 0 0 {name=l78 sig_type=std_logic lab=RGATE}
T {40k, same gate RC as a cell} 1380 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1340 -700 0 0 {name=CC model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -730 0 0 {name=l79 sig_type=std_logic lab=REPC}
C {devices/lab_pin.sym} 1340 -670 0 0 {name=l80 sig_type=std_logic lab=CZ}
T {dominant pole} 1380 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1340 -500 0 0 {name=RZ w=1e-6 l=2e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 -530 0 0 {name=l81 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 1340 -470 0 0 {name=l82 sig_type=std_logic lab=GND}
T {zero} 1380 -570 0 0 0.2 0.2 {}
T {base drive} 1560 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1600 -900 0 0 {name=RPF w=0.5e-6 l=20e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -930 0 0 {name=l83 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1600 -870 0 0 {name=l84 sig_type=std_logic lab=PGF}
T {isolates PG from the follower's drain} 1640 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -700 0 0 {name=CPF model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -730 0 0 {name=l85 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1600 -670 0 0 {name=l86 sig_type=std_logic lab=PGF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -500 0 0 {name=MP3 l=0.5u w=20u ng=1 m=16 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l87 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l88 sig_type=std_logic lab=PGF}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l89 sig_type=std_logic lab=FD}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l90 sig_type=std_logic lab=VCC}
T {current limit for a grounded RFIN} 1640 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -300 0 0 {name=MNF l=0.5u w=40u ng=4 m=1 as=10.6p ad=7.6p ps=62.12u pd=41.52u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l91 sig_type=std_logic lab=FD}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l92 sig_type=std_logic lab=REPC}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l93 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l94 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 0 {name=MN2 l=4u w=40u ng=1 m=8 as=13.6p ad=13.6p ps=80.68u pd=80.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l95 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l96 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l97 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l98 sig_type=std_logic lab=GND}
T {200 uA pull-down} 1640 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=MKB l=0.5u w=20u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l99 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l100 sig_type=std_logic lab=KILL}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l101 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l102 sig_type=std_logic lab=GND}
T {VBB to ground when off} 1640 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MKR l=0.5u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l103 sig_type=std_logic lab=REPC}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l104 sig_type=std_logic lab=KILL}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l105 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l106 sig_type=std_logic lab=GND}
C {sg13g2_pr/rhigh.sym} 1600 500 0 0 {name=RBL w=0.5e-6 l=68e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l107 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l108 sig_type=std_logic lab=GND}
T {bleed for IREF open} 1640 430 0 0 0.2 0.2 {}
T {cascode bias} 1820 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1860 -900 0 0 {name=RDT w=0.5e-6 l=136e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1860 -930 0 0 {name=l109 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 1860 -870 0 0 {name=l110 sig_type=std_logic lab=MIDS}
T {200k, keeps RF out} 1900 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1860 -700 0 0 {name=RDB w=0.5e-6 l=136e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1860 -730 0 0 {name=l111 sig_type=std_logic lab=MIDS}
C {devices/lab_pin.sym} 1860 -670 0 0 {name=l112 sig_type=std_logic lab=REPE}
T {ends on the replica emitter, the cells' emitter level} 1900 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -500 0 0 {name=MP4 l=2u w=20u ng=1 m=3 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1880 -530 0 1 {name=l113 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1840 -500 0 0 {name=l114 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1880 -470 0 1 {name=l115 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1880 -500 0 1 {name=l116 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -300 0 0 {name=MPA l=2u w=20u ng=1 m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1880 -330 0 1 {name=l117 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1840 -300 0 0 {name=l118 sig_type=std_logic lab=MIDS}
C {devices/lab_pin.sym} 1880 -270 0 1 {name=l119 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 1880 -300 0 1 {name=l120 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -100 0 0 {name=MPB l=2u w=20u ng=1 m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1880 -130 0 1 {name=l121 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1840 -100 0 0 {name=l122 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1880 -70 0 1 {name=l123 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 1880 -100 0 1 {name=l124 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 100 0 0 {name=MNA l=4u w=40u ng=1 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1880 70 0 1 {name=l125 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 1840 100 0 0 {name=l126 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 1880 130 0 1 {name=l127 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1880 100 0 1 {name=l128 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 300 0 0 {name=MNB l=4u w=40u ng=1 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1880 270 0 1 {name=l129 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l130 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 1880 330 0 1 {name=l131 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1880 300 0 1 {name=l132 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 500 0 0 {name=MNB2 l=4u w=40u ng=1 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1880 470 0 1 {name=l133 sig_type=std_logic lab=PO}
C {devices/lab_pin.sym} 1840 500 0 0 {name=l134 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 1880 530 0 1 {name=l135 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1880 500 0 1 {name=l136 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 -900 0 0 {name=MPD l=2u w=20u ng=1 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2140 -930 0 1 {name=l137 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 2100 -900 0 0 {name=l138 sig_type=std_logic lab=PO}
C {devices/lab_pin.sym} 2140 -870 0 1 {name=l139 sig_type=std_logic lab=PO}
C {devices/lab_pin.sym} 2140 -900 0 1 {name=l140 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 -700 0 0 {name=MPO l=2u w=20u ng=1 m=8 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2140 -730 0 1 {name=l141 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 2100 -700 0 0 {name=l142 sig_type=std_logic lab=PO}
C {devices/lab_pin.sym} 2140 -670 0 1 {name=l143 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 2140 -700 0 1 {name=l144 sig_type=std_logic lab=VCC}
T {eight units each way, slews VCAS behind the line} 2160 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 -500 0 0 {name=MNO l=4u w=40u ng=1 m=8 as=13.6p ad=13.6p ps=80.68u pd=80.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2140 -530 0 1 {name=l145 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 2100 -500 0 0 {name=l146 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 2140 -470 0 1 {name=l147 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2140 -500 0 1 {name=l148 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 2120 -300 0 0 {name=QL model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2140 -330 0 1 {name=l149 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 2100 -300 0 0 {name=l150 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 2140 -270 0 1 {name=l151 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 2140 -300 0 1 {name=l152 sig_type=std_logic lab=GND}
T {Vbe at 25 uA, 0.1 V under a cell's} 2160 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 -100 0 0 {name=MN3 l=4u w=40u ng=1 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2140 -130 0 1 {name=l153 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 2100 -100 0 0 {name=l154 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2140 -70 0 1 {name=l155 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2140 -100 0 1 {name=l156 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 100 0 0 {name=MKC l=0.5u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2140 70 0 1 {name=l157 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 2100 100 0 0 {name=l158 sig_type=std_logic lab=KILL}
C {devices/lab_pin.sym} 2140 130 0 1 {name=l159 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2140 100 0 1 {name=l160 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 300 0 0 {name=MP5 l=2u w=20u ng=1 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2140 270 0 1 {name=l161 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l162 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2140 330 0 1 {name=l163 sig_type=std_logic lab=NCG}
C {devices/lab_pin.sym} 2140 300 0 1 {name=l164 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 500 0 0 {name=MND l=1u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2140 470 0 1 {name=l165 sig_type=std_logic lab=NCG}
C {devices/lab_pin.sym} 2100 500 0 0 {name=l166 sig_type=std_logic lab=NCG}
C {devices/lab_pin.sym} 2140 530 0 1 {name=l167 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 2140 500 0 1 {name=l168 sig_type=std_logic lab=GND}
T {holds QR2 under 1.5 V while VCAS is low} 2160 430 0 0 0.2 0.2 {}
T {enable, prompt on and delayed off} 2340 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 2380 -900 0 0 {name=RDL w=0.5e-6 l=17e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2380 -930 0 0 {name=l169 sig_type=std_logic lab=ENH}
C {devices/lab_pin.sym} 2380 -870 0 0 {name=l170 sig_type=std_logic lab=ENHD}
T {50k, holds the cells on while the line drains} 2420 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2380 -700 0 0 {name=CDL model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -730 0 0 {name=l171 sig_type=std_logic lab=ENHD}
C {devices/lab_pin.sym} 2380 -670 0 0 {name=l172 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -500 0 0 {name=MPN1 l=0.45u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2400 -530 0 1 {name=l173 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 2360 -500 0 0 {name=l174 sig_type=std_logic lab=ENH}
C {devices/lab_pin.sym} 2400 -470 0 1 {name=l175 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 2400 -500 0 1 {name=l176 sig_type=std_logic lab=VCC}
T {KILL is NOR of ENH and ENHD} 2420 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -300 0 0 {name=MPN2 l=0.45u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2400 -330 0 1 {name=l177 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 2360 -300 0 0 {name=l178 sig_type=std_logic lab=ENHD}
C {devices/lab_pin.sym} 2400 -270 0 1 {name=l179 sig_type=std_logic lab=KILL}
C {devices/lab_pin.sym} 2400 -300 0 1 {name=l180 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 -100 0 0 {name=MNN1 l=0.45u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2400 -130 0 1 {name=l181 sig_type=std_logic lab=KILL}
C {devices/lab_pin.sym} 2360 -100 0 0 {name=l182 sig_type=std_logic lab=ENH}
C {devices/lab_pin.sym} 2400 -70 0 1 {name=l183 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2400 -100 0 1 {name=l184 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 100 0 0 {name=MNN2 l=0.45u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2400 70 0 1 {name=l185 sig_type=std_logic lab=KILL}
C {devices/lab_pin.sym} 2360 100 0 0 {name=l186 sig_type=std_logic lab=ENHD}
C {devices/lab_pin.sym} 2400 130 0 1 {name=l187 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2400 100 0 1 {name=l188 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 300 0 0 {name=MPI l=0.45u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2400 270 0 1 {name=l189 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 2360 300 0 0 {name=l190 sig_type=std_logic lab=KILL}
C {devices/lab_pin.sym} 2400 330 0 1 {name=l191 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 2400 300 0 1 {name=l192 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 500 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2400 470 0 1 {name=l193 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 2360 500 0 0 {name=l194 sig_type=std_logic lab=KILL}
C {devices/lab_pin.sym} 2400 530 0 1 {name=l195 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2400 500 0 1 {name=l196 sig_type=std_logic lab=GND}
T {slowed range select} 2600 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2640 -900 0 0 {name=RRS w=0.5e-6 l=120e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2640 -930 0 0 {name=l197 sig_type=std_logic lab=RNG}
C {devices/lab_pin.sym} 2640 -870 0 0 {name=l198 sig_type=std_logic lab=RNGS}
T {60k} 2680 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2640 -700 0 0 {name=CRS model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2640 -730 0 0 {name=l199 sig_type=std_logic lab=RNGS}
C {devices/lab_pin.sym} 2640 -670 0 0 {name=l200 sig_type=std_logic lab=GND}
T {1 pF} 2680 -770 0 0 0.2 0.2 {}
T {line good} 2900 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 2940 -900 0 0 {name=RLG w=0.5e-6 l=68e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2940 -930 0 0 {name=lRLGa sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 2940 -870 0 0 {name=lRLGb sig_type=std_logic lab=LGS}
T {100k, keeps RF out} 2980 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 -700 0 0 {name=MLG l=1u w=10u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2960 -730 0 1 {name=lMLGd sig_type=std_logic lab=LGB}
C {devices/lab_pin.sym} 2920 -700 0 0 {name=lMLGg sig_type=std_logic lab=LGS}
C {devices/lab_pin.sym} 2960 -670 0 1 {name=lMLGs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2960 -700 0 1 {name=lMLGb sig_type=std_logic lab=GND}
T {trips near a Vt on C1} 2980 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2940 -500 0 0 {name=RLP w=0.5e-6 l=136e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2940 -530 0 0 {name=lRLPa sig_type=std_logic lab=ENH}
C {devices/lab_pin.sym} 2940 -470 0 0 {name=lRLPb sig_type=std_logic lab=LGB}
T {200k pull-up, only while enabled} 2980 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 -300 0 0 {name=MLR l=0.5u w=10u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2960 -330 0 1 {name=lMLRd sig_type=std_logic lab=REPC}
C {devices/lab_pin.sym} 2920 -300 0 0 {name=lMLRg sig_type=std_logic lab=LGB}
C {devices/lab_pin.sym} 2960 -270 0 1 {name=lMLRs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2960 -300 0 1 {name=lMLRb sig_type=std_logic lab=GND}
T {holds the replica loop, and so VBB, low until the collector line is up} 2980 -370 0 0 0.2 0.2 {}
T {with IREF open the line never comes up, so the cells stay off} 2980 -345 0 0 0.2 0.2 {}
