v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -1000 0 0 {name=p1 lab=RNG}
C {devices/ipin.sym} 60 -970 0 0 {name=p2 lab=RUN}
C {devices/opin.sym} 60 -940 0 0 {name=p3 lab=RNGS}
C {devices/opin.sym} 60 -850 0 0 {name=p6 lab=RNGSN}
C {devices/iopin.sym} 60 -910 0 0 {name=p4 lab=VCC}
C {devices/iopin.sym} 60 -880 0 0 {name=p5 lab=GND}
T {gate level reference} 220 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -900 0 0 {name=MPA l=2u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 -870 0 1 {name=lMPAd sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 240 -900 0 0 {name=lMPAg sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 280 -930 0 1 {name=lMPAs sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 280 -900 0 1 {name=lMPAb sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -700 0 0 {name=MPB l=2u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 -670 0 1 {name=lMPBd sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 240 -700 0 0 {name=lMPBg sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 280 -730 0 1 {name=lMPBs sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 280 -700 0 1 {name=lMPBb sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -500 0 0 {name=MNA l=2u w=10u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 -530 0 1 {name=lMNAd sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 240 -500 0 0 {name=lMNAg sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 280 -470 0 1 {name=lMNAs sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 280 -500 0 1 {name=lMNAb sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -300 0 0 {name=MNB l=2u w=10u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 -330 0 1 {name=lMNBd sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 240 -300 0 0 {name=lMNBg sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 280 -270 0 1 {name=lMNBs sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} 280 -300 0 1 {name=lMNBb sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 260 -100 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 280 -130 0 1 {name=lQAc sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 240 -100 0 0 {name=lQAb sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 280 -70 0 1 {name=lQAe sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 280 -100 0 1 {name=lQAbn sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 260 100 0 0 {name=R1 w=1e-6 l=10e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 70 0 0 {name=lR1p sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} 260 130 0 0 {name=lR1m sig_type=std_logic lab=SB}
T {sets 20 uA from the Vbe difference} 300 30 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 300 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 280 270 0 1 {name=lQBc sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 240 300 0 0 {name=lQBb sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 280 330 0 1 {name=lQBe sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 280 300 0 1 {name=lQBbn sig_type=std_logic lab=GND}
T {eight times QA's emitter} 300 230 0 0 0.2 0.2 {}
T {level output} 540 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -900 0 0 {name=MPC l=2u w=4u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -870 0 1 {name=lMPCd sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 560 -900 0 0 {name=lMPCg sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 600 -930 0 1 {name=lMPCs sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 600 -900 0 1 {name=lMPCb sig_type=std_logic lab=VCC}
C {sg13g2_pr/rppd.sym} 580 -700 0 0 {name=R2 w=1e-6 l=30e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 -730 0 0 {name=lR2p sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 580 -670 0 0 {name=lR2m sig_type=std_logic lab=SC}
T {sets the level and its temperature drift} 620 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 580 -500 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 600 -530 0 1 {name=lQCc sig_type=std_logic lab=SC}
C {devices/lab_pin.sym} 560 -500 0 0 {name=lQCb sig_type=std_logic lab=SCB}
C {devices/lab_pin.sym} 600 -470 0 1 {name=lQCe sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 600 -500 0 1 {name=lQCbn sig_type=std_logic lab=GND}
T {Vbe times 1.1} 620 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 580 -300 0 0 {name=RVA w=0.5e-6 l=5e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 -330 0 0 {name=lRVAp sig_type=std_logic lab=SC}
C {devices/lab_pin.sym} 580 -270 0 0 {name=lRVAm sig_type=std_logic lab=SCB}
C {sg13g2_pr/rhigh.sym} 580 -100 0 0 {name=RVB w=0.5e-6 l=50e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 -130 0 0 {name=lRVBp sig_type=std_logic lab=SCB}
C {devices/lab_pin.sym} 580 -70 0 0 {name=lRVBm sig_type=std_logic lab=GND}
T {10 to 1 with RVA} 620 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 580 100 0 0 {name=CVR model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 70 0 0 {name=lCVRp sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 580 130 0 0 {name=lCVRm sig_type=std_logic lab=GND}
T {holds VREF while RNGS charges} 620 30 0 0 0.2 0.2 {}
T {start and enable} 860 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -900 0 0 {name=MOFF l=0.45u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -870 0 1 {name=lMOFFd sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 880 -900 0 0 {name=lMOFFg sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 920 -930 0 1 {name=lMOFFs sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 920 -900 0 1 {name=lMOFFb sig_type=std_logic lab=VCC}
T {off while RUN is low} 940 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 -700 0 0 {name=RSU w=0.5e-6 l=200e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -730 0 0 {name=lRSUp sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 900 -670 0 0 {name=lRSUm sig_type=std_logic lab=STRT}
T {600k} 940 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -500 0 0 {name=MNS l=1u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -530 0 1 {name=lMNSd sig_type=std_logic lab=STRT}
C {devices/lab_pin.sym} 880 -500 0 0 {name=lMNSg sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 920 -470 0 1 {name=lMNSs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 920 -500 0 1 {name=lMNSb sig_type=std_logic lab=GND}
T {pulls STRT down once the core runs} 940 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -300 0 0 {name=MSU l=2u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -330 0 1 {name=lMSUd sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 880 -300 0 0 {name=lMSUg sig_type=std_logic lab=STRT}
C {devices/lab_pin.sym} 920 -270 0 1 {name=lMSUs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 920 -300 0 1 {name=lMSUb sig_type=std_logic lab=GND}
T {kicks the core on} 940 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MNK l=0.45u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 270 0 1 {name=lMNKd sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 880 300 0 0 {name=lMNKg sig_type=std_logic lab=KB}
C {devices/lab_pin.sym} 920 330 0 1 {name=lMNKs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 920 300 0 1 {name=lMNKb sig_type=std_logic lab=GND}
T {empties NA while RUN is low, so MNS frees STRT after any off time;} 940 210 0 0 0.2 0.2 {}
T {1/0.45 um: NA is below 0.3 V within 30 ns of EN falling at every corner} 940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MKP l=0.45u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -70 0 1 {name=lMKPd sig_type=std_logic lab=KB}
C {devices/lab_pin.sym} 880 -100 0 0 {name=lMKPg sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 920 -130 0 1 {name=lMKPs sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 920 -100 0 1 {name=lMKPb sig_type=std_logic lab=VCC}
T {inverter on RUN, no static current; 1/0.45 um, it drives only MNK's gate} 940 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MKN l=0.45u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 70 0 1 {name=lMKNd sig_type=std_logic lab=KB}
C {devices/lab_pin.sym} 880 100 0 0 {name=lMKNg sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 920 130 0 1 {name=lMKNs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 920 100 0 1 {name=lMKNb sig_type=std_logic lab=GND}
T {range select} 1180 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -900 0 0 {name=MXP l=0.45u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1240 -870 0 1 {name=lMXPd sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 1200 -900 0 0 {name=lMXPg sig_type=std_logic lab=RNG}
C {devices/lab_pin.sym} 1240 -930 0 1 {name=lMXPs sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1240 -900 0 1 {name=lMXPb sig_type=std_logic lab=VREF}
T {inverter on VREF, no static load} 1260 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 -700 0 0 {name=MXN l=0.45u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1240 -730 0 1 {name=lMXNd sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 1200 -700 0 0 {name=lMXNg sig_type=std_logic lab=RNG}
C {devices/lab_pin.sym} 1240 -670 0 1 {name=lMXNs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1240 -700 0 1 {name=lMXNb sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -500 0 0 {name=MDP l=0.13u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1240 -470 0 1 {name=lMDPd sig_type=std_logic lab=RNGD}
C {devices/lab_pin.sym} 1200 -500 0 0 {name=lMDPg sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 1240 -530 0 1 {name=lMDPs sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1240 -500 0 1 {name=lMDPb sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -300 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1240 -330 0 1 {name=lMDNd sig_type=std_logic lab=RNGD}
C {devices/lab_pin.sym} 1200 -300 0 0 {name=lMDNg sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 1240 -270 0 1 {name=lMDNs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1240 -300 0 1 {name=lMDNb sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 1220 -100 0 0 {name=RRS w=0.5e-6 l=120e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=lRRSp sig_type=std_logic lab=RNGD}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=lRRSm sig_type=std_logic lab=RNGS}
T {60k} 1260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1220 100 0 0 {name=CRS model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=lCRSp sig_type=std_logic lab=RNGS}
C {devices/lab_pin.sym} 1220 130 0 0 {name=lCRSm sig_type=std_logic lab=GND}
T {1 pF, the cells follow no faster than the replica} 1260 30 0 0 0.2 0.2 {}
T {inverse level, the damping switches' gates} 1500 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -500 0 0 {name=MEP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1560 -470 0 1 {name=lMEPd sig_type=std_logic lab=RNGDN}
C {devices/lab_pin.sym} 1520 -500 0 0 {name=lMEPg sig_type=std_logic lab=RNGD}
C {devices/lab_pin.sym} 1560 -530 0 1 {name=lMEPs sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1560 -500 0 1 {name=lMEPb sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -300 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1560 -330 0 1 {name=lMENd sig_type=std_logic lab=RNGDN}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=lMENg sig_type=std_logic lab=RNGD}
C {devices/lab_pin.sym} 1560 -270 0 1 {name=lMENs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1560 -300 0 1 {name=lMENb sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 1540 -100 0 0 {name=RRSN w=0.5e-6 l=120e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1540 -130 0 0 {name=lRRSNp sig_type=std_logic lab=RNGDN}
C {devices/lab_pin.sym} 1540 -70 0 0 {name=lRRSNm sig_type=std_logic lab=RNGSN}
T {60k} 1580 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1540 100 0 0 {name=CRSN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 70 0 0 {name=lCRSNp sig_type=std_logic lab=RNGSN}
C {devices/lab_pin.sym} 1540 130 0 0 {name=lCRSNm sig_type=std_logic lab=GND}
T {2 pF, the same time constant as RNGS with the range switches on it} 1580 30 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 60 500 0 0 {name=hints only_toplevel=false value=".nodeset v(na)=1.74 v(nb)=1.78 v(sa)=0.75 v(sb1)=0.75 v(sb)=0.69 v(sc)=0.82 v(scb)=0.74
.nodeset v(vref)=1.15 v(strt)=0.015
.nodeset v(xqa.t)=0.18 v(xqb.t)=0.03 v(xqc.t)=0.19"}
T {Values at tt, enabled, on nodes that do not follow RANGE. The HBTs' thermal nodes (t) are hinted too,} 60 440 0 0 0.2 0.2 {}
T {because a first Newton step from ambient drives their temperature to NaN.} 60 470 0 0 0.2 0.2 {}
