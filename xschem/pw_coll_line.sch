v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} 60 -900 0 0 {name=p1 lab=OUT}
C {devices/iopin.sym} 60 -870 0 0 {name=p2 lab=T1}
C {devices/iopin.sym} 60 -840 0 0 {name=p3 lab=T2}
C {devices/iopin.sym} 60 -810 0 0 {name=p4 lab=T3}
C {devices/iopin.sym} 60 -780 0 0 {name=p5 lab=T4}
C {devices/iopin.sym} 60 -750 0 0 {name=p6 lab=T5}
C {devices/iopin.sym} 60 -720 0 0 {name=p7 lab=T6}
C {devices/iopin.sym} 60 -690 0 0 {name=p8 lab=VCS}
C {devices/iopin.sym} 60 -660 0 0 {name=p9 lab=GND}
C {pw_line_ind.sym} 200 -500 0 0 {name=L1 spiceprefix=X l=115p}
C {devices/lab_pin.sym} 160 -500 0 0 {name=l1 sig_type=std_logic lab=END}
C {devices/lab_pin.sym} 240 -500 0 1 {name=l2 sig_type=std_logic lab=T1}
C {pw_line_ind.sym} 360 -500 0 0 {name=L2 spiceprefix=X l=230p}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l3 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 400 -500 0 1 {name=l4 sig_type=std_logic lab=T2}
C {pw_line_ind.sym} 520 -500 0 0 {name=L3 spiceprefix=X l=230p}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l5 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 560 -500 0 1 {name=l6 sig_type=std_logic lab=T3}
C {pw_line_ind.sym} 680 -500 0 0 {name=L4 spiceprefix=X l=230p}
C {devices/lab_pin.sym} 640 -500 0 0 {name=l7 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l8 sig_type=std_logic lab=T4}
C {pw_line_ind.sym} 840 -500 0 0 {name=L5 spiceprefix=X l=230p}
C {devices/lab_pin.sym} 800 -500 0 0 {name=l9 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 880 -500 0 1 {name=l10 sig_type=std_logic lab=T5}
C {pw_line_ind.sym} 1000 -500 0 0 {name=L6 spiceprefix=X l=230p}
C {devices/lab_pin.sym} 960 -500 0 0 {name=l11 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 1040 -500 0 1 {name=l12 sig_type=std_logic lab=T6}
C {pw_line_ind.sym} 1160 -500 0 0 {name=L7 spiceprefix=X l=115p}
C {devices/lab_pin.sym} 1120 -500 0 0 {name=l13 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1200 -500 0 1 {name=l14 sig_type=std_logic lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 280 -380 0 0 {name=CP1 model=cap_cmim w=7.15e-6 l=7.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 -410 0 0 {name=l15 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 280 -350 0 0 {name=l16 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 440 -380 0 0 {name=CP2 model=cap_cmim w=7.15e-6 l=7.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -410 0 0 {name=l17 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 440 -350 0 0 {name=l18 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 600 -380 0 0 {name=CP3 model=cap_cmim w=7.15e-6 l=7.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -410 0 0 {name=l19 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 600 -350 0 0 {name=l20 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 760 -380 0 0 {name=CP4 model=cap_cmim w=7.15e-6 l=7.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 -410 0 0 {name=l21 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 760 -350 0 0 {name=l22 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 920 -380 0 0 {name=CP5 model=cap_cmim w=7.15e-6 l=7.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -410 0 0 {name=l23 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 920 -350 0 0 {name=l24 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 200 -180 0 0 {name=CBY model=cap_cmim w=62.5e-6 l=62.5e-6 m=3 spiceprefix=X}
C {devices/lab_pin.sym} 200 -210 0 0 {name=l31 sig_type=std_logic lab=RET}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l32 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1400 -380 0 0 {name=CO model=cap_cmim w=72e-6 l=72e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -410 0 0 {name=l33 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1400 -350 0 0 {name=l34 sig_type=std_logic lab=T6}
C {devices/capa.sym} 1560 -380 0 0 {name=CPLATE m=1 value=89f}
C {devices/lab_pin.sym} 1560 -410 0 0 {name=l35 sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 1560 -350 0 0 {name=l36 sig_type=std_logic lab=GND}
T {lower-plate estimate of CO, which cap_cmim does not model, until CO is drawn and extracted} 1440 -360 0 0 0.2 0.2 {}
T {44 ohm of short rppd, carrying the 18 mA of the cells at 1 mA/um} 80 -370 0 0 0.2 0.2 {}
T {Below the base termination, so the 2 GHz lift at slow_hot stays small} 80 -350 0 0 0.2 0.2 {}
T {pads match the base section L*C with the cell output and feed} 200 -300 0 0 0.2 0.2 {}
T {termination return, 17.6 pF, 1.13 x the output capacitor} 200 -120 0 0 0.2 0.2 {}
T {so the termination and the 50 ohm load keep equal time constants} 200 -100 0 0 0.2 0.2 {}
T {14 ohm feed. At VCC 3.0 V the pass device is fully on, and this keeps RET off AC ground below the band} 360 -120 0 0 0.2 0.2 {}
T {output DC block, 15.6 pF in two 72 um plates (a MIM device holds at most 5625 um2)} 1440 -420 0 0 0.2 0.2 {}
T {Lower plate on T6. Its 89 fF to the substrate is the shunt of the last section, in place of the T6 pad} 1440 -400 0 0 0.2 0.2 {}
T {The last half section sits after the capacitor, so RFOUT carries only the top plate} 1440 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 -420 0 0 {name=RT1 w=18e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 40 -450 0 0 {name=lt1 sig_type=std_logic lab=END}
C {devices/lab_pin.sym} 40 -390 0 0 {name=lt2 sig_type=std_logic lab=TM1}
C {sg13g2_pr/rppd.sym} 40 -300 0 0 {name=RT2 w=18e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 40 -330 0 0 {name=lt3 sig_type=std_logic lab=TM1}
C {devices/lab_pin.sym} 40 -270 0 0 {name=lt4 sig_type=std_logic lab=TM2}
C {sg13g2_pr/rppd.sym} 40 -180 0 0 {name=RT3 w=18e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 40 -210 0 0 {name=lt5 sig_type=std_logic lab=TM2}
C {devices/lab_pin.sym} 40 -150 0 0 {name=lt6 sig_type=std_logic lab=TM3}
C {sg13g2_pr/rppd.sym} 40 -60 0 0 {name=RT4 w=18e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 40 -90 0 0 {name=lt7 sig_type=std_logic lab=TM3}
C {devices/lab_pin.sym} 40 -30 0 0 {name=lt8 sig_type=std_logic lab=RET}
C {sg13g2_pr/rppd.sym} 360 -180 0 0 {name=RF w=18e-6 l=0.7e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 360 -210 0 0 {name=lf1 sig_type=std_logic lab=RET}
C {devices/lab_pin.sym} 360 -150 0 0 {name=lf2 sig_type=std_logic lab=VCS}
