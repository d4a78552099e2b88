v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDDL dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=VCC dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=GND dir=inout}
T {A} -55 -7 0 0 0.2 0.2 {}
T {Y} 45 -7 0 0 0.2 0.2 {}
T {VDDL} -40 -37 0 0 0.2 0.2 {}
T {VCC} 8 -37 0 0 0.2 0.2 {}
T {GND} -12 22 0 0 0.2 0.2 {}
T {@symname} -40 -60 0 0 0.2 0.2 {}
T {@name} 20 42 0 0 0.2 0.2 {}
