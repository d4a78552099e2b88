v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -700 0 0 {name=p1 lab=B}
C {devices/iopin.sym} 60 -670 0 0 {name=p2 lab=C}
C {devices/iopin.sym} 60 -760 0 0 {name=p6 lab=M}
C {devices/iopin.sym} 60 -730 0 0 {name=p7 lab=E}
C {devices/ipin.sym} 60 -640 0 0 {name=p3 lab=VCAS}
C {devices/ipin.sym} 60 -610 0 0 {name=p4 lab=RNG}
C {devices/ipin.sym} 60 -550 0 0 {name=p8 lab=RNGN}
C {devices/iopin.sym} 60 -580 0 0 {name=p5 lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 -500 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l1 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l2 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l3 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l4 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 -350 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l5 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 380 -350 0 0 {name=l6 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l7 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l8 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=R1 w=14.3e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l11 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l12 sig_type=std_logic lab=TAP}
C {sg13g2_pr/rppd.sym} 600 -150 0 0 {name=R2 w=5.3e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l13 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l14 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=M1 l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X
as=30.4p ad=28.5p ps=172.2u pd=161.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l15 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l16 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l17 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l18 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 1000 -150 0 0 {name=RG w=0.5e-6 l=20e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l19 sig_type=std_logic lab=RNG}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l20 sig_type=std_logic lab=GATE}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 170 0 1 {name=l29 sig_type=std_logic lab=DAMPC}
C {devices/lab_pin.sym} 180 200 0 0 {name=l30 sig_type=std_logic lab=RNGN}
C {devices/lab_pin.sym} 220 200 0 1 {name=l31 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 220 230 0 1 {name=l32 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 200 -60 0 0 {name=RL w=8e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l33 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l34 sig_type=std_logic lab=DAMP}
C {sg13g2_pr/cap_cmim.sym} 200 60 0 0 {name=CL model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 30 0 0 {name=l35 sig_type=std_logic lab=DAMP}
C {devices/lab_pin.sym} 200 90 0 0 {name=l36 sig_type=std_logic lab=DAMPC}
C {sg13g2_pr/rppd.sym} 1000 -500 0 0 {name=RD w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=5}
C {devices/lab_pin.sym} 1000 -530 0 0 {name=l21 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1000 -470 0 0 {name=l22 sig_type=std_logic lab=BYPASS}
C {sg13g2_pr/cap_cmim.sym} 1000 -350 0 0 {name=CB model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -380 0 0 {name=l23 sig_type=std_logic lab=BYPASS}
C {devices/lab_pin.sym} 1000 -320 0 0 {name=l24 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 1200 -500 0 0 {name=RS w=1e-6 l=1.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -530 0 0 {name=l25 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1200 -470 0 0 {name=l26 sig_type=std_logic lab=SHUNT}
C {sg13g2_pr/cap_cmim.sym} 1200 -350 0 0 {name=CS model=cap_cmim w=63.25e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -380 0 0 {name=l27 sig_type=std_logic lab=SHUNT}
C {devices/lab_pin.sym} 1200 -320 0 0 {name=l28 sig_type=std_logic lab=GND}
T {Nx=3 cascode} 460 -540 0 0 0.2 0.2 {}
T {Nx=4 lowers re and hi-injection} 460 -390 0 0 0.2 0.2 {}
T {no base resistor, so the far cells keep their drive at 35 GHz} 460 -300 0 0 0.2 0.2 {}
T {7 ohm, high range with Ron} 640 -320 0 0 0.2 0.2 {}
T {37.7 ohm, sets low range} 640 -170 0 0 0.2 0.2 {}
T {150u puts Ron near 4 ohm with 1.2 V on the gate} 860 -200 0 0 0.2 0.2 {}
T {10k floats the gate, lowers Coff} 1040 -170 0 0 0.2 0.2 {}
T {low-range input damping, on when RNGN is high} 260 -240 0 0 0.2 0.2 {}
T {The switch's off capacitance across R2 gives the base a negative real part in the low range,} 260 -140 0 0 0.2 0.2 {}
T {so RL, M2 and CL put about 195 ohm and 41 fF on the base there. M2 sits at the ground end, so the} 260 -120 0 0 0.2 0.2 {}
T {base tap holds no well or drain junction, and CL's lower plate faces M2. Off, M2 leaves a few fF in} 260 -100 0 0 0.2 0.2 {}
T {series with CL. The branch's loss near 35 GHz also offsets the switch's finger metal on TAP.} 260 -80 0 0 0.2 0.2 {}
T {4u: 150 to 200 ohm on at 1.15 V over the corners} 260 160 0 0 0.2 0.2 {}
T {2 ohm damps the cascode bypass} 1040 -520 0 0 0.2 0.2 {}
T {3 pF cascode base bypass} 1040 -370 0 0 0.2 0.2 {}
T {455 ohm output loss for K and mu in the high range} 1240 -520 0 0 0.2 0.2 {}
T {1.71 pF: 455 ohm x CS = 780 ps, the output's and the termination's RC,} 1240 -370 0 0 0.2 0.2 {}
T {so no shunt opens first in the low band; lower plate on GND} 1240 -350 0 0 0.2 0.2 {}
