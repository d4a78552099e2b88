v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -1000 0 0 {name=p1 lab=PG}
C {devices/ipin.sym} 60 -970 0 0 {name=p2 lab=KILL}
C {devices/ipin.sym} 60 -940 0 0 {name=p3 lab=BREF}
C {devices/ipin.sym} 60 -910 0 0 {name=p4 lab=B1}
C {devices/ipin.sym} 60 -880 0 0 {name=p5 lab=B2}
C {devices/ipin.sym} 60 -850 0 0 {name=p6 lab=B3}
C {devices/ipin.sym} 60 -820 0 0 {name=p7 lab=B4}
C {devices/ipin.sym} 60 -790 0 0 {name=p8 lab=B5}
C {devices/ipin.sym} 60 -760 0 0 {name=p9 lab=B6}
C {devices/opin.sym} 60 -730 0 0 {name=p10 lab=VBB}
C {devices/iopin.sym} 60 -700 0 0 {name=p11 lab=VCC}
C {devices/iopin.sym} 60 -670 0 0 {name=p12 lab=GND}
T {tap sense} 220 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 260 -900 0 0 {name=RS1 w=0.5e-6 l=20e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 -930 0 0 {name=lRS1p sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 260 -870 0 0 {name=lRS1m sig_type=std_logic lab=TAPS}
T {60k from every tap, so the pair reads their mean through 10k} 300 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 -700 0 0 {name=RS2 w=0.5e-6 l=20e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 -730 0 0 {name=lRS2p sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 260 -670 0 0 {name=lRS2m sig_type=std_logic lab=TAPS}
C {sg13g2_pr/rhigh.sym} 260 -500 0 0 {name=RS3 w=0.5e-6 l=20e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 -530 0 0 {name=lRS3p sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 260 -470 0 0 {name=lRS3m sig_type=std_logic lab=TAPS}
C {sg13g2_pr/rhigh.sym} 260 -300 0 0 {name=RS4 w=0.5e-6 l=20e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 -330 0 0 {name=lRS4p sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 260 -270 0 0 {name=lRS4m sig_type=std_logic lab=TAPS}
C {sg13g2_pr/rhigh.sym} 260 -100 0 0 {name=RS5 w=0.5e-6 l=20e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 -130 0 0 {name=lRS5p sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} 260 -70 0 0 {name=lRS5m sig_type=std_logic lab=TAPS}
C {sg13g2_pr/rhigh.sym} 260 100 0 0 {name=RS6 w=0.5e-6 l=20e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 70 0 0 {name=lRS6p sig_type=std_logic lab=B6}
C {devices/lab_pin.sym} 260 130 0 0 {name=lRS6m sig_type=std_logic lab=TAPS}
C {sg13g2_pr/rhigh.sym} 260 300 0 0 {name=RSR w=0.5e-6 l=3.4e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 270 0 0 {name=lRSRp sig_type=std_logic lab=BREF}
C {devices/lab_pin.sym} 260 330 0 0 {name=lRSRm sig_type=std_logic lab=REFS}
T {10k, the same source resistance} 300 230 0 0 0.2 0.2 {}
T {error amplifier} 540 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -900 0 0 {name=MPT l=2u w=20u ng=1 m=2 as=6.80p ad=6.80p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -870 0 1 {name=lMPTd sig_type=std_logic lab=ETAIL}
C {devices/lab_pin.sym} 560 -900 0 0 {name=lMPTg sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 600 -930 0 1 {name=lMPTs sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 600 -900 0 1 {name=lMPTb sig_type=std_logic lab=VCC}
T {50 uA tail} 620 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -700 0 0 {name=MP1 l=4u w=80u ng=4 m=1 as=20.40p ad=13.60p ps=122.04u pd=81.36u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -670 0 1 {name=lMP1d sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 560 -700 0 0 {name=lMP1g sig_type=std_logic lab=TAPS}
C {devices/lab_pin.sym} 600 -730 0 1 {name=lMP1s sig_type=std_logic lab=ETAIL}
C {devices/lab_pin.sym} 600 -700 0 1 {name=lMP1b sig_type=std_logic lab=VCC}
T {the replica amplifier pair, for the same offset} 620 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -500 0 0 {name=MP2 l=4u w=80u ng=4 m=1 as=20.40p ad=13.60p ps=122.04u pd=81.36u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -470 0 1 {name=lMP2d sig_type=std_logic lab=DY}
C {devices/lab_pin.sym} 560 -500 0 0 {name=lMP2g sig_type=std_logic lab=REFS}
C {devices/lab_pin.sym} 600 -530 0 1 {name=lMP2s sig_type=std_logic lab=ETAIL}
C {devices/lab_pin.sym} 600 -500 0 1 {name=lMP2b sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -300 0 0 {name=MN1 l=4u w=40u ng=2 m=1 as=13.60p ad=6.80p ps=81.36u pd=40.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -330 0 1 {name=lMN1d sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 560 -300 0 0 {name=lMN1g sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 600 -270 0 1 {name=lMN1s sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 600 -300 0 1 {name=lMN1b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -100 0 0 {name=MN2 l=4u w=40u ng=2 m=1 as=13.60p ad=6.80p ps=81.36u pd=40.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -130 0 1 {name=lMN2d sig_type=std_logic lab=DY}
C {devices/lab_pin.sym} 560 -100 0 0 {name=lMN2g sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 600 -70 0 1 {name=lMN2s sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 600 -100 0 1 {name=lMN2b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 100 0 0 {name=MPS l=0.5u w=20u ng=1 m=2 as=6.80p ad=6.80p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 130 0 1 {name=lMPSd sig_type=std_logic lab=GX}
C {devices/lab_pin.sym} 560 100 0 0 {name=lMPSg sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 600 70 0 1 {name=lMPSs sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 600 100 0 1 {name=lMPSb sig_type=std_logic lab=VCC}
T {about 200 uA second stage} 620 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 300 0 0 {name=MNS l=1u w=20u ng=1 m=8 as=6.80p ad=6.80p ps=40.68u pd=40.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 270 0 1 {name=lMNSd sig_type=std_logic lab=GX}
C {devices/lab_pin.sym} 560 300 0 0 {name=lMNSg sig_type=std_logic lab=DY}
C {devices/lab_pin.sym} 600 330 0 1 {name=lMNSs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 600 300 0 1 {name=lMNSb sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 580 500 0 0 {name=CC model=cap_cmim w=57e-6 l=57e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 470 0 0 {name=lCCp sig_type=std_logic lab=GX}
C {devices/lab_pin.sym} 580 530 0 0 {name=lCCm sig_type=std_logic lab=CZ}
T {Miller, 4.8 pF, crossover near 4.5 MHz with 100 pF} 620 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 700 0 0 {name=RZ w=1e-6 l=20e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 670 0 0 {name=lRZp sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 580 730 0 0 {name=lRZm sig_type=std_logic lab=DY}
T {zero} 620 630 0 0 0.2 0.2 {}
T {push-pull output and holds} 860 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -900 0 0 {name=MNF l=0.5u w=10u ng=1 m=8 as=3.40p ad=3.40p ps=20.68u pd=20.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -930 0 1 {name=lMNFd sig_type=std_logic lab=FD}
C {devices/lab_pin.sym} 880 -900 0 0 {name=lMNFg sig_type=std_logic lab=GX}
C {devices/lab_pin.sym} 920 -870 0 1 {name=lMNFs sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 920 -900 0 1 {name=lMNFb sig_type=std_logic lab=GND}
T {source side, 2.4 mA at rest} 940 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -700 0 0 {name=MPL l=1u w=20u ng=1 m=90 as=6.80p ad=6.80p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -670 0 1 {name=lMPLd sig_type=std_logic lab=FD}
C {devices/lab_pin.sym} 880 -700 0 0 {name=lMPLg sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} 920 -730 0 1 {name=lMPLs sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 920 -700 0 1 {name=lMPLb sig_type=std_logic lab=VCC}
T {4.5 mA limit, so the follower sources about 2.1 mA above its rest} 940 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -500 0 0 {name=MPD l=1u w=20u ng=1 m=2 as=6.80p ad=6.80p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -470 0 1 {name=lMPDd sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} 880 -500 0 0 {name=lMPDg sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} 920 -530 0 1 {name=lMPDs sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 920 -500 0 1 {name=lMPDb sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -300 0 0 {name=MNP l=1u w=20u ng=1 m=2 as=6.80p ad=6.80p ps=40.68u pd=40.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -330 0 1 {name=lMNPd sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} 880 -300 0 0 {name=lMNPg sig_type=std_logic lab=NK}
C {devices/lab_pin.sym} 920 -270 0 1 {name=lMNPs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 920 -300 0 1 {name=lMNPb sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MPK l=2u w=20u ng=1 m=4 as=6.80p ad=6.80p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -70 0 1 {name=lMPKd sig_type=std_logic lab=NK}
C {devices/lab_pin.sym} 880 -100 0 0 {name=lMPKg sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 920 -130 0 1 {name=lMPKs sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 920 -100 0 1 {name=lMPKb sig_type=std_logic lab=VCC}
T {local mirrors keep the large gates off PG} 940 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MND l=1u w=20u ng=1 m=2 as=6.80p ad=6.80p ps=40.68u pd=40.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 70 0 1 {name=lMNDd sig_type=std_logic lab=NK}
C {devices/lab_pin.sym} 880 100 0 0 {name=lMNDg sig_type=std_logic lab=NK}
C {devices/lab_pin.sym} 920 130 0 1 {name=lMNDs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 920 100 0 1 {name=lMNDb sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MNK l=1u w=20u ng=1 m=45 as=6.80p ad=6.80p ps=40.68u pd=40.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 270 0 1 {name=lMNKd sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 880 300 0 0 {name=lMNKg sig_type=std_logic lab=NK}
C {devices/lab_pin.sym} 920 330 0 1 {name=lMNKs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 920 300 0 1 {name=lMNKb sig_type=std_logic lab=GND}
T {sink side, a constant 2.4 mA} 940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=MNC l=0.5u w=2.7u ng=1 m=1 as=0.92p ad=0.92p ps=6.08u pd=6.08u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 470 0 1 {name=lMNCd sig_type=std_logic lab=GX}
C {devices/lab_pin.sym} 880 500 0 0 {name=lMNCg sig_type=std_logic lab=GX}
C {devices/lab_pin.sym} 920 530 0 1 {name=lMNCs sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 920 500 0 1 {name=lMNCb sig_type=std_logic lab=GND}
T {GX clamp near 30 times the rest current while the follower is limited} 940 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 700 0 0 {name=MKB l=0.5u w=20u ng=2 m=1 as=6.80p ad=3.40p ps=41.36u pd=20.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 670 0 1 {name=lMKBd sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 880 700 0 0 {name=lMKBg sig_type=std_logic lab=KILL}
C {devices/lab_pin.sym} 920 730 0 1 {name=lMKBs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 920 700 0 1 {name=lMKBb sig_type=std_logic lab=GND}
T {VBB to ground when off} 940 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 900 0 0 {name=MKX l=0.5u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 870 0 1 {name=lMKXd sig_type=std_logic lab=GX}
C {devices/lab_pin.sym} 880 900 0 0 {name=lMKXg sig_type=std_logic lab=KILL}
C {devices/lab_pin.sym} 920 930 0 1 {name=lMKXs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 920 900 0 1 {name=lMKXb sig_type=std_logic lab=GND}
C {sg13g2_pr/rhigh.sym} 900 1100 0 0 {name=RBL w=0.5e-6 l=68e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1070 0 0 {name=lRBLp sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 900 1130 0 0 {name=lRBLm sig_type=std_logic lab=GND}
T {bleed for IREF open} 940 1030 0 0 0.2 0.2 {}
T {Values at tt, enabled. VBB and the taps sit between the two ranges' values, as in the top level.} 60 1500 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 60 1560 0 0 {name=hints only_toplevel=false value=".nodeset v(etail)=2.3 v(da)=0.77 v(dy)=0.76 v(cz)=0.76 v(gx)=2.24 v(nk)=0.84
.nodeset v(taps)=0.97 v(refs)=0.97 v(vbb)=0.97 v(bref)=0.97"}
