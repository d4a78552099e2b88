v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -1000 0 0 {name=p1 lab=PG}
C {devices/ipin.sym} 60 -970 0 0 {name=p2 lab=NG}
C {devices/ipin.sym} 60 -940 0 0 {name=p3 lab=KILL}
C {devices/ipin.sym} 60 -910 0 0 {name=p4 lab=LGB}
C {devices/ipin.sym} 60 -880 0 0 {name=p5 lab=RNGS}
C {devices/ipin.sym} 60 -850 0 0 {name=p6 lab=VBBSENSE}
C {devices/ipin.sym} 60 -820 0 0 {name=p7 lab=VCAS}
C {devices/opin.sym} 60 -790 0 0 {name=p8 lab=VBB}
C {devices/opin.sym} 60 -760 0 0 {name=p9 lab=REPM}
C {devices/opin.sym} 60 -730 0 0 {name=p10 lab=REPE}
C {devices/iopin.sym} 60 -700 0 0 {name=p11 lab=VCC}
C {devices/iopin.sym} 60 -670 0 0 {name=p12 lab=GND}
T {replica} 220 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 260 -900 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 280 -930 0 1 {name=lQR1c sig_type=std_logic lab=REPM}
C {devices/lab_pin.sym} 240 -900 0 0 {name=lQR1b sig_type=std_logic lab=RBASE}
C {devices/lab_pin.sym} 280 -870 0 1 {name=lQR1e sig_type=std_logic lab=REPE}
C {devices/lab_pin.sym} 280 -900 0 1 {name=lQR1bn sig_type=std_logic lab=GND}
T {Nx=1 at 0.75 mA, the cells' density} 300 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 -700 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 280 -730 0 1 {name=lQR2c sig_type=std_logic lab=RC2}
C {devices/lab_pin.sym} 240 -700 0 0 {name=lQR2b sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 280 -670 0 1 {name=lQR2e sig_type=std_logic lab=REPM}
C {devices/lab_pin.sym} 280 -700 0 1 {name=lQR2bn sig_type=std_logic lab=GND}
T {cascode, REPM is the cells' middle node} 300 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -500 0 0 {name=MNC l=0.5u w=40u ng=4 m=1 as=10.6p ad=7.6p ps=62.12u pd=41.52u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 -530 0 1 {name=lMNCd sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 240 -500 0 0 {name=lMNCg sig_type=std_logic lab=NCG}
C {devices/lab_pin.sym} 280 -470 0 1 {name=lMNCs sig_type=std_logic lab=RC2}
C {devices/lab_pin.sym} 280 -500 0 1 {name=lMNCb sig_type=std_logic lab=GND}
T {holds RC2 near VCAS} 300 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -300 0 0 {name=MP5 l=2u w=20u ng=1 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 -270 0 1 {name=lMP5d sig_type=std_logic lab=NCG}
C {devices/lab_pin.sym} 240 -300 0 0 {name=lMP5g sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 280 -330 0 1 {name=lMP5s sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 280 -300 0 1 {name=lMP5b sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -100 0 0 {name=MND l=1u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 -130 0 1 {name=lMNDd sig_type=std_logic lab=NCG}
C {devices/lab_pin.sym} 240 -100 0 0 {name=lMNDg sig_type=std_logic lab=NCG}
C {devices/lab_pin.sym} 280 -70 0 1 {name=lMNDs sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 280 -100 0 1 {name=lMNDb sig_type=std_logic lab=GND}
C {sg13g2_pr/rhigh.sym} 260 100 0 0 {name=RMB w=0.5e-6 l=100e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 70 0 0 {name=lRMBp sig_type=std_logic lab=REPM}
C {devices/lab_pin.sym} 260 130 0 0 {name=lRMBm sig_type=std_logic lab=GND}
T {300k keeps QR2 on with the replica off} 300 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 300 0 0 {name=CRM model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 270 0 0 {name=lCRMp sig_type=std_logic lab=REPM}
C {devices/lab_pin.sym} 260 330 0 0 {name=lCRMm sig_type=std_logic lab=GND}
T {1 pF, so the VCAS amplifier's tail step at enable cannot kick REPM up} 300 230 0 0 0.2 0.2 {}
T {base and degeneration} 540 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 580 -900 0 0 {name=RT w=1e-6 l=4.4e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 -930 0 0 {name=lRTp sig_type=std_logic lab=VBBSENSE}
C {devices/lab_pin.sym} 580 -870 0 0 {name=lRTm sig_type=std_logic lab=RBASE}
T {six base currents in the termination, times four} 620 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 100 0 0 {name=RE1 w=14.3e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 70 0 0 {name=lRE1p sig_type=std_logic lab=REPE}
C {devices/lab_pin.sym} 580 130 0 0 {name=lRE1m sig_type=std_logic lab=RE0}
T {four times R1} 620 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 300 0 0 {name=RE2 w=14.3e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 270 0 0 {name=lRE2p sig_type=std_logic lab=RE0}
C {devices/lab_pin.sym} 580 330 0 0 {name=lRE2m sig_type=std_logic lab=RTAP}
T {range degeneration} 860 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 900 -900 0 0 {name=RF1 w=5.3e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -930 0 0 {name=lRF1p sig_type=std_logic lab=RTAP}
C {devices/lab_pin.sym} 900 -870 0 0 {name=lRF1m sig_type=std_logic lab=RF0}
T {four times R2} 940 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -700 0 0 {name=RF2 w=5.3e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -730 0 0 {name=lRF2p sig_type=std_logic lab=RF0}
C {devices/lab_pin.sym} 900 -670 0 0 {name=lRF2m sig_type=std_logic lab=RF1}
C {sg13g2_pr/rppd.sym} 900 -500 0 0 {name=RF3 w=5.3e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -530 0 0 {name=lRF3p sig_type=std_logic lab=RF1}
C {devices/lab_pin.sym} 900 -470 0 0 {name=lRF3m sig_type=std_logic lab=RF2}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=RF4 w=5.3e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -330 0 0 {name=lRF4p sig_type=std_logic lab=RF2}
C {devices/lab_pin.sym} 900 -270 0 0 {name=lRF4m sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MS l=0.13u w=37.5u ng=8 m=1 as=8.53p ad=7.13p ps=50.52u pd=40.54u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -130 0 1 {name=lMSd sig_type=std_logic lab=RTAP}
C {devices/lab_pin.sym} 880 -100 0 0 {name=lMSg sig_type=std_logic lab=RGATE}
C {devices/lab_pin.sym} 920 -70 0 1 {name=lMSs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 920 -100 0 1 {name=lMSb sig_type=std_logic lab=GND}
T {quarter of the cell switch} 940 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 100 0 0 {name=RGS w=0.5e-6 l=80e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 70 0 0 {name=lRGSp sig_type=std_logic lab=RNGS}
C {devices/lab_pin.sym} 900 130 0 0 {name=lRGSm sig_type=std_logic lab=RGATE}
T {40k, the gate R-C of a cell} 940 30 0 0 0.2 0.2 {}
T {emitter reference} 1180 -1060 0 0 0.3 0.3 {}
T {200 uA into 3.75 times the replica's degeneration} 1180 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -840 0 0 {name=MPR l=2u w=20u ng=1 m=8 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1240 -810 0 1 {name=lMPRd sig_type=std_logic lab=REFE}
C {devices/lab_pin.sym} 1200 -840 0 0 {name=lMPRg sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1240 -870 0 1 {name=lMPRs sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1240 -840 0 1 {name=lMPRb sig_type=std_logic lab=VCC}
C {sg13g2_pr/rppd.sym} 1220 -640 0 0 {name=RR1 w=3.81e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 -670 0 0 {name=lRR1p sig_type=std_logic lab=REFE}
C {devices/lab_pin.sym} 1220 -610 0 0 {name=lRR1m sig_type=std_logic lab=RR0}
T {same length as RE1, its width over 3.75} 1260 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 -440 0 0 {name=RR2 w=3.81e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=lRR2p sig_type=std_logic lab=RR0}
C {devices/lab_pin.sym} 1220 -410 0 0 {name=lRR2m sig_type=std_logic lab=RRTAP}
C {sg13g2_pr/rppd.sym} 1220 -240 0 0 {name=RQ1 w=1.41e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=lRQ1p sig_type=std_logic lab=RRTAP}
C {devices/lab_pin.sym} 1220 -210 0 0 {name=lRQ1m sig_type=std_logic lab=RQ0}
C {sg13g2_pr/rppd.sym} 1220 -40 0 0 {name=RQ2 w=1.41e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=lRQ2p sig_type=std_logic lab=RQ0}
C {devices/lab_pin.sym} 1220 -10 0 0 {name=lRQ2m sig_type=std_logic lab=RQA}
C {sg13g2_pr/rppd.sym} 1220 160 0 0 {name=RQ3 w=1.41e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 130 0 0 {name=lRQ3p sig_type=std_logic lab=RQA}
C {devices/lab_pin.sym} 1220 190 0 0 {name=lRQ3m sig_type=std_logic lab=RQB}
C {sg13g2_pr/rppd.sym} 1220 360 0 0 {name=RQ4 w=1.41e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 330 0 0 {name=lRQ4p sig_type=std_logic lab=RQB}
C {devices/lab_pin.sym} 1220 390 0 0 {name=lRQ4m sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 560 0 0 {name=MSR l=0.13u w=10u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1240 530 0 1 {name=lMSRd sig_type=std_logic lab=RRTAP}
C {devices/lab_pin.sym} 1200 560 0 0 {name=lMSRg sig_type=std_logic lab=RGR}
C {devices/lab_pin.sym} 1240 590 0 1 {name=lMSRs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1240 560 0 1 {name=lMSRb sig_type=std_logic lab=GND}
T {the replica switch over 3.75} 1260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 760 0 0 {name=RGR w=0.5e-6 l=80e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 730 0 0 {name=lRGRp sig_type=std_logic lab=RNGS}
C {devices/lab_pin.sym} 1220 790 0 0 {name=lRGRm sig_type=std_logic lab=RGR}
T {error amplifier} 1500 -1060 0 0 0.3 0.3 {}
T {The emitter current is regulated, so a saturated replica cannot wind VBB up} 1500 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -840 0 0 {name=MPT l=2u w=20u ng=1 m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1560 -810 0 1 {name=lMPTd sig_type=std_logic lab=ETAIL}
C {devices/lab_pin.sym} 1520 -840 0 0 {name=lMPTg sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1560 -870 0 1 {name=lMPTs sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1560 -840 0 1 {name=lMPTb sig_type=std_logic lab=VCC}
T {50 uA tail} 1580 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -640 0 0 {name=MPE1 l=4u w=80u ng=4 m=1 as=21.2p ad=15.2p ps=122.12u pd=81.52u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1560 -610 0 1 {name=lMPE1d sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 1520 -640 0 0 {name=lMPE1g sig_type=std_logic lab=REPE}
C {devices/lab_pin.sym} 1560 -670 0 1 {name=lMPE1s sig_type=std_logic lab=ETAIL}
C {devices/lab_pin.sym} 1560 -640 0 1 {name=lMPE1b sig_type=std_logic lab=VCC}
T {bulk on VCC, a higher threshold gives the loads room} 1580 -710 0 0 0.2 0.2 {}
T {The emitters sit at 35 mV, so 1 mV of offset is 3% of cell current.} 1580 -560 0 0 0.2 0.2 {}
T {Large pair and long loads at equal gm keep the offset near 1.2 mV rms.} 1580 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -440 0 0 {name=MPE2 l=4u w=80u ng=4 m=1 as=21.2p ad=15.2p ps=122.12u pd=81.52u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1560 -410 0 1 {name=lMPE2d sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 1520 -440 0 0 {name=lMPE2g sig_type=std_logic lab=REFE}
C {devices/lab_pin.sym} 1560 -470 0 1 {name=lMPE2s sig_type=std_logic lab=ETAIL}
C {devices/lab_pin.sym} 1560 -440 0 1 {name=lMPE2b sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -240 0 0 {name=MNE1 l=4u w=40u ng=2 m=1 as=13.6p ad=7.6p ps=81.36u pd=40.76u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1560 -270 0 1 {name=lMNE1d sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 1520 -240 0 0 {name=lMNE1g sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 1560 -210 0 1 {name=lMNE1s sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1560 -240 0 1 {name=lMNE1b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -40 0 0 {name=MNE2 l=4u w=40u ng=2 m=1 as=13.6p ad=7.6p ps=81.36u pd=40.76u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1560 -70 0 1 {name=lMNE2d sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 1520 -40 0 0 {name=lMNE2g sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 1560 -10 0 1 {name=lMNE2s sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1560 -40 0 1 {name=lMNE2b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 160 0 0 {name=MPS l=0.5u w=20u ng=1 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1560 190 0 1 {name=lMPSd sig_type=std_logic lab=REPC}
C {devices/lab_pin.sym} 1520 160 0 0 {name=lMPSg sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1560 130 0 1 {name=lMPSs sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1560 160 0 1 {name=lMPSb sig_type=std_logic lab=VCC}
T {about 100 uA second stage, short for a small gate load on PG} 1580 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 360 0 0 {name=MNS l=1u w=20u ng=1 m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1560 330 0 1 {name=lMNSd sig_type=std_logic lab=REPC}
C {devices/lab_pin.sym} 1520 360 0 0 {name=lMNSg sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 1560 390 0 1 {name=lMNSs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1560 360 0 1 {name=lMNSb sig_type=std_logic lab=GND}
T {four loads, as it carries four times their current} 1580 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1540 560 0 0 {name=CC model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 530 0 0 {name=lCCp sig_type=std_logic lab=REPC}
C {devices/lab_pin.sym} 1540 590 0 0 {name=lCCm sig_type=std_logic lab=CZ}
T {Miller, dominant pole} 1580 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1540 760 0 0 {name=RZ w=1e-6 l=20e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1540 730 0 0 {name=lRZp sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 1540 790 0 0 {name=lRZm sig_type=std_logic lab=EB}
T {zero} 1580 690 0 0 0.2 0.2 {}
T {follower and holds} 1820 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1860 -900 0 0 {name=RPF w=0.5e-6 l=20e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1860 -930 0 0 {name=lRPFp sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1860 -870 0 0 {name=lRPFm sig_type=std_logic lab=PGF}
T {isolates PG from the follower's drain} 1900 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1860 -700 0 0 {name=CPF model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -730 0 0 {name=lCPFp sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1860 -670 0 0 {name=lCPFm sig_type=std_logic lab=PGF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -500 0 0 {name=MP3 l=0.5u w=20u ng=1 m=16 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1880 -470 0 1 {name=lMP3d sig_type=std_logic lab=FD}
C {devices/lab_pin.sym} 1840 -500 0 0 {name=lMP3g sig_type=std_logic lab=PGF}
C {devices/lab_pin.sym} 1880 -530 0 1 {name=lMP3s sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1880 -500 0 1 {name=lMP3b sig_type=std_logic lab=VCC}
T {current limit for a grounded RFIN} 1900 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 -300 0 0 {name=MNF l=0.5u w=40u ng=4 m=1 as=10.6p ad=7.6p ps=62.12u pd=41.52u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1880 -330 0 1 {name=lMNFd sig_type=std_logic lab=FD}
C {devices/lab_pin.sym} 1840 -300 0 0 {name=lMNFg sig_type=std_logic lab=REPC}
C {devices/lab_pin.sym} 1880 -270 0 1 {name=lMNFs sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 1880 -300 0 1 {name=lMNFb sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 -100 0 0 {name=MN2 l=1u w=40u ng=1 m=2 as=13.6p ad=13.6p ps=80.68u pd=80.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1880 -130 0 1 {name=lMN2d sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 1840 -100 0 0 {name=lMN2g sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1880 -70 0 1 {name=lMN2s sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1880 -100 0 1 {name=lMN2b sig_type=std_logic lab=GND}
T {about 200 uA pull-down} 1900 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 100 0 0 {name=MKB l=0.5u w=20u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1880 70 0 1 {name=lMKBd sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 1840 100 0 0 {name=lMKBg sig_type=std_logic lab=KILL}
C {devices/lab_pin.sym} 1880 130 0 1 {name=lMKBs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1880 100 0 1 {name=lMKBb sig_type=std_logic lab=GND}
T {VBB to ground when off} 1900 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 300 0 0 {name=MKR l=0.5u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1880 270 0 1 {name=lMKRd sig_type=std_logic lab=REPC}
C {devices/lab_pin.sym} 1840 300 0 0 {name=lMKRg sig_type=std_logic lab=KILL}
C {devices/lab_pin.sym} 1880 330 0 1 {name=lMKRs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1880 300 0 1 {name=lMKRb sig_type=std_logic lab=GND}
C {sg13g2_pr/rhigh.sym} 1860 500 0 0 {name=RBL w=0.5e-6 l=68e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1860 470 0 0 {name=lRBLp sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 1860 530 0 0 {name=lRBLm sig_type=std_logic lab=GND}
T {bleed for IREF open} 1900 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 700 0 0 {name=MLR l=0.5u w=10u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1880 670 0 1 {name=lMLRd sig_type=std_logic lab=REPC}
C {devices/lab_pin.sym} 1840 700 0 0 {name=lMLRg sig_type=std_logic lab=LGB}
C {devices/lab_pin.sym} 1880 730 0 1 {name=lMLRs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1880 700 0 1 {name=lMLRb sig_type=std_logic lab=GND}
T {holds the cells off until the line is up} 1900 630 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 60 1100 0 0 {name=hints only_toplevel=false value=".nodeset v(repc)=1.87 v(fd)=3.28 v(pgf)=2.22 v(rc2)=1.85 v(ncg)=3.2
.nodeset v(rbase)=0.898
.nodeset v(etail)=1.63 v(ea)=0.81 v(eb)=0.79 v(cz)=0.79
.nodeset v(vbb)=0.899 v(vbbsense)=0.899 v(repm)=1.045 v(vcas)=1.91
.nodeset v(xqr1.t)=8.9 v(xqr2.t)=7.2"}
T {Values at tt, enabled, on nodes that do not follow RANGE. The HBTs' thermal nodes (t) are hinted too,} 60 1040 0 0 0.2 0.2 {}
T {because a first Newton step from ambient drives their temperature to NaN.} 60 1070 0 0 0.2 0.2 {}
