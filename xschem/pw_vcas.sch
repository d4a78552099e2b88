v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -1000 0 0 {name=p1 lab=PG}
C {devices/ipin.sym} 60 -970 0 0 {name=p2 lab=KILL}
C {devices/ipin.sym} 60 -940 0 0 {name=p3 lab=C1}
C {devices/ipin.sym} 60 -910 0 0 {name=p4 lab=REPE}
C {devices/ipin.sym} 60 -880 0 0 {name=p5 lab=REPM}
C {devices/opin.sym} 60 -850 0 0 {name=p6 lab=VCAS}
C {devices/iopin.sym} 60 -820 0 0 {name=p7 lab=VCC}
C {devices/iopin.sym} 60 -790 0 0 {name=p8 lab=GND}
T {midpoint} 220 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 260 -900 0 0 {name=RDT w=0.5e-6 l=120e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 -930 0 0 {name=lRDTp sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 260 -870 0 0 {name=lRDTm sig_type=std_logic lab=MIDS}
T {360k, keeps RF out} 300 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 -700 0 0 {name=RDB w=0.5e-6 l=130e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 -730 0 0 {name=lRDBp sig_type=std_logic lab=MIDS}
C {devices/lab_pin.sym} 260 -670 0 0 {name=lRDBm sig_type=std_logic lab=REPE}
T {13 to 12, middle node 4% of the stack above the midpoint} 300 -770 0 0 0.2 0.2 {}
T {error amplifier} 540 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -900 0 0 {name=MP4 l=2u w=20u ng=1 m=3 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -870 0 1 {name=lMP4d sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 560 -900 0 0 {name=lMP4g sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 600 -930 0 1 {name=lMP4s sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 600 -900 0 1 {name=lMP4b sig_type=std_logic lab=VCC}
T {75 uA tail, so VCAS slews with the line at start-up} 620 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -700 0 0 {name=MPA l=4u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -670 0 1 {name=lMPAd sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 560 -700 0 0 {name=lMPAg sig_type=std_logic lab=MIDS}
C {devices/lab_pin.sym} 600 -730 0 1 {name=lMPAs sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 600 -700 0 1 {name=lMPAb sig_type=std_logic lab=TAIL}
T {long, for a low gm} 620 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -500 0 0 {name=MPB l=4u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -470 0 1 {name=lMPBd sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 560 -500 0 0 {name=lMPBg sig_type=std_logic lab=REPM}
C {devices/lab_pin.sym} 600 -530 0 1 {name=lMPBs sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 600 -500 0 1 {name=lMPBb sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -300 0 0 {name=MNA l=2u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -330 0 1 {name=lMNAd sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 560 -300 0 0 {name=lMNAg sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 600 -270 0 1 {name=lMNAs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 600 -300 0 1 {name=lMNAb sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -100 0 0 {name=MNB l=2u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -130 0 1 {name=lMNBd sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 560 -100 0 0 {name=lMNBg sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 600 -70 0 1 {name=lMNBs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 600 -100 0 1 {name=lMNBb sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 580 100 0 0 {name=CCO model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 70 0 0 {name=lCCOp sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 580 130 0 0 {name=lCCOm sig_type=std_logic lab=GND}
T {dominant pole of the VCAS loop} 620 30 0 0 0.2 0.2 {}
T {output} 860 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -900 0 0 {name=MPU l=0.5u w=20u ng=1 m=3 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -870 0 1 {name=lMPUd sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 880 -900 0 0 {name=lMPUg sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 920 -930 0 1 {name=lMPUs sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 920 -900 0 1 {name=lMPUb sig_type=std_logic lab=VCC}
T {about 300 uA for the cascode base currents, short for a small gate load on PG} 940 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -700 0 0 {name=MPF l=0.5u w=20u ng=1 m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -670 0 1 {name=lMPFd sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 880 -700 0 0 {name=lMPFg sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 920 -730 0 1 {name=lMPFs sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 920 -700 0 1 {name=lMPFb sig_type=std_logic lab=VCAS}
T {PMOS follower, low impedance at VCAS} 940 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -500 0 0 {name=MKC l=0.5u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -530 0 1 {name=lMKCd sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 880 -500 0 0 {name=lMKCg sig_type=std_logic lab=KILL}
C {devices/lab_pin.sym} 920 -470 0 1 {name=lMKCs sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 920 -500 0 1 {name=lMKCb sig_type=std_logic lab=GND}
T {VCAS to ground when off} 940 -570 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 60 -100 0 0 {name=hints only_toplevel=false value=".nodeset v(mids)=1.04 v(tail)=3.16 v(oa)=1.13 v(ob)=0.91 v(vcas)=1.91 v(c1)=1.97"}
