v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VCC dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ENH dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ISUP dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=VCS dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=C1 dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=GND dir=inout}
T {VCC} -12 -57 0 0 0.2 0.2 {}
T {ENH} -55 -27 0 0 0.2 0.2 {}
T {ISUP} -55 13 0 0 0.2 0.2 {}
T {VCS} 25 -27 0 0 0.2 0.2 {}
T {C1} 35 13 0 0 0.2 0.2 {}
T {GND} -12 42 0 0 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.2 0.2 {}
T {@name} 20 62 0 0 0.2 0.2 {}
