v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=ENH dir=in}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=C1 dir=in}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=KILL dir=out}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=RUN dir=out}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=LGB dir=out}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VCC dir=inout}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=GND dir=inout}
T {ENH} -75 -87 0 0 0.2 0.2 {}
T {C1} -75 -47 0 0 0.2 0.2 {}
T {KILL} 75 -87 0 1 0.2 0.2 {}
T {RUN} 75 -47 0 1 0.2 0.2 {}
T {LGB} 75 -7 0 1 0.2 0.2 {}
T {VCC} 75 33 0 1 0.2 0.2 {}
T {GND} 75 73 0 1 0.2 0.2 {}
T {@symname} -40 -140 0 0 0.2 0.2 {}
T {@name} 20 122 0 0 0.2 0.2 {}
