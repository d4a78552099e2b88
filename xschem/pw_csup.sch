v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -900 0 0 {name=p1 lab=ENH}
C {devices/ipin.sym} 60 -870 0 0 {name=p2 lab=ISUP}
C {devices/ipin.sym} 60 -840 0 0 {name=p3 lab=C1}
C {devices/iopin.sym} 60 -810 0 0 {name=p4 lab=VCC}
C {devices/iopin.sym} 60 -780 0 0 {name=p5 lab=VCS}
C {devices/iopin.sym} 60 -750 0 0 {name=p6 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -600 0 0 {name=MP l=0.45u w=500u ng=50 m=10 as=98p ad=95p ps=539.6u pd=519u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -570 0 1 {name=lMPd sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 180 -600 0 0 {name=lMPg sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 220 -630 0 1 {name=lMPs sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 220 -600 0 1 {name=lMPb sig_type=std_logic lab=VCC}
T {5 mm, under 30 mV at 18 mA, ss 85 C, VCC 3.0 V} 240 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -600 0 0 {name=MEN l=0.45u w=200u ng=20 m=1 as=41p ad=38p ps=228.2u pd=207.6u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 440 -570 0 1 {name=lMENd sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 400 -600 0 0 {name=lMENg sig_type=std_logic lab=ENH}
C {devices/lab_pin.sym} 440 -630 0 1 {name=lMENs sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 440 -600 0 1 {name=lMENb sig_type=std_logic lab=VCC}
T {ENH low turns the pass device off. 200u, so GATE follows a 10 ns VCC ramp against CM and VCS stays low} 460 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 -600 0 0 {name=RWK w=0.5e-6 l=184e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -630 0 0 {name=lRWKa sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 640 -570 0 0 {name=lRWKb sig_type=std_logic lab=GATE}
T {500k holds the pass device off with no ISUP} 680 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 860 -600 0 0 {name=RBL w=0.5e-6 l=11e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 860 -630 0 0 {name=lRBLa sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 860 -570 0 0 {name=lRBLb sig_type=std_logic lab=GND}
T {30k bleed} 900 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -600 0 0 {name=MB l=2u w=10u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1100 -630 0 1 {name=lMBd sig_type=std_logic lab=ISUP}
C {devices/lab_pin.sym} 1060 -600 0 0 {name=lMBg sig_type=std_logic lab=ISUP}
C {devices/lab_pin.sym} 1100 -570 0 1 {name=lMBs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1100 -600 0 1 {name=lMBb sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -600 0 0 {name=MT l=2u w=10u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=lMTd sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=lMTg sig_type=std_logic lab=ISUP}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=lMTs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=lMTb sig_type=std_logic lab=GND}
T {tail, 50 uA} 1340 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -400 0 0 {name=MRN l=2u w=10u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -430 0 1 {name=lMRNd sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=lMRNg sig_type=std_logic lab=ISUP}
C {devices/lab_pin.sym} 220 -370 0 1 {name=lMRNs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 220 -400 0 1 {name=lMRNb sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -400 0 0 {name=MRD l=2u w=8u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 440 -370 0 1 {name=lMRDd sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 400 -400 0 0 {name=lMRDg sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 440 -430 0 1 {name=lMRDs sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 440 -400 0 1 {name=lMRDb sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -400 0 0 {name=MRO l=2u w=8u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 -370 0 1 {name=lMROd sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 620 -400 0 0 {name=lMROg sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 660 -430 0 1 {name=lMROs sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 660 -400 0 1 {name=lMROb sig_type=std_logic lab=VCC}
T {50 uA into RREF} 680 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 860 -400 0 0 {name=RREF w=1e-6 l=102e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 860 -430 0 0 {name=lRREFa sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 860 -370 0 0 {name=lRREFb sig_type=std_logic lab=GND}
T {ceiling 1.5 x REF, 2.05 V at tt and 2.25 V at wcs} 900 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1080 -400 0 0 {name=RS1 w=0.5e-6 l=5.5e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 -430 0 0 {name=lRS1a sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 1080 -370 0 0 {name=lRS1b sig_type=std_logic lab=SENSE}
T {keeps RF out of the sense} 1120 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 -400 0 0 {name=RS2 w=0.5e-6 l=11e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -430 0 0 {name=lRS2a sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1300 -370 0 0 {name=lRS2b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=M1 l=1u w=20u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -230 0 1 {name=lM1d sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 180 -200 0 0 {name=lM1g sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 220 -170 0 1 {name=lM1s sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 220 -200 0 1 {name=lM1b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -200 0 0 {name=M2 l=1u w=20u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 440 -230 0 1 {name=lM2d sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 400 -200 0 0 {name=lM2g sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 440 -170 0 1 {name=lM2s sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 440 -200 0 1 {name=lM2b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -200 0 0 {name=MP1 l=1u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 -170 0 1 {name=lMP1d sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 620 -200 0 0 {name=lMP1g sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 660 -230 0 1 {name=lMP1s sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 660 -200 0 1 {name=lMP1b sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -200 0 0 {name=MPU l=1u w=4u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 880 -170 0 1 {name=lMPUd sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 840 -200 0 0 {name=lMPUg sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 880 -230 0 1 {name=lMPUs sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 880 -200 0 1 {name=lMPUb sig_type=std_logic lab=VCC}
T {gate pull-up, 8 x} 900 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -200 0 0 {name=MP2 l=1u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1100 -170 0 1 {name=lMP2d sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1060 -200 0 0 {name=lMP2g sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1100 -230 0 1 {name=lMP2s sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1100 -200 0 1 {name=lMP2b sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -200 0 0 {name=MP3 l=1u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=lMP3d sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=lMP3g sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=lMP3s sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=lMP3b sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN3 l=1u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lMN3d sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 180 0 0 0 {name=lMN3g sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 220 30 0 1 {name=lMN3s sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 220 0 0 1 {name=lMN3b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MPD l=1u w=2u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 440 -30 0 1 {name=lMPDd sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 400 0 0 0 {name=lMPDg sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 440 30 0 1 {name=lMPDs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 440 0 0 1 {name=lMPDb sig_type=std_logic lab=GND}
T {gate pull-down, 3 x, slews the line at about 20 V/us} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CM model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=lCMa sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 640 30 0 0 {name=lCMb sig_type=std_logic lab=GATE}
T {7.3 pF Miller, also pulls GATE up at once when VCS jumps} 680 45 0 0 0.2 0.2 {}
T {pass device fully on until the line reaches its ceiling, then the amplifier regulates C1} 200 200 0 0 0.2 0.2 {}
T {the ceiling is ISUP in rppd, so it tracks the resistor corner} 200 230 0 0 0.2 0.2 {}
T {no ISUP leaves the amplifier unbiased and RWK pulls GATE to VCC} 200 260 0 0 0.2 0.2 {}
T {MOS junction areas as the kit computes them from w and ng} 200 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -700 0 0 {name=MIP l=0.45u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2120 -730 0 1 {name=lMIPs sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=lMIPg sig_type=std_logic lab=ENH}
C {devices/lab_pin.sym} 2120 -670 0 1 {name=lMIPd sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2120 -700 0 1 {name=lMIPb sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -580 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2120 -610 0 1 {name=lMINd sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2080 -580 0 0 {name=lMINg sig_type=std_logic lab=ENH}
C {devices/lab_pin.sym} 2120 -550 0 1 {name=lMINs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2120 -580 0 1 {name=lMINb sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -580 0 0 {name=MCB l=0.45u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2320 -610 0 1 {name=lMCBd sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 2280 -580 0 0 {name=lMCBg sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2320 -550 0 1 {name=lMCBs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2320 -580 0 1 {name=lMCBb sig_type=std_logic lab=GND}
T {VCS crowbar while ENH is low. A fast VCC ramp drags GATE through the Miller cap and turns the pass device on, so the crowbar takes that current and holds the line near ground. It is 2u wide, because a 20u crowbar made the DC solve fail at some corners} 2080 -500 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 200 400 0 0 {name=hints only_toplevel=false value=".nodeset v(vcs)=2.95 v(c1)=1.97 v(gate)=2.37 v(enb)=0 v(ref)=1.39 v(sense)=1.31 v(tail)=0.48
.nodeset v(n1)=2.18 v(n2)=1.88 v(n3)=1.18 v(rd)=1.67"}
