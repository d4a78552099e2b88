v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -140 70 -140 {}
L 4 70 -140 70 140 {}
L 4 70 140 -70 140 {}
L 4 -70 140 -70 -140 {}
L 4 -90 -100 -70 -100 {}
L 4 70 -100 90 -100 {}
L 4 70 -60 90 -60 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
L 4 70 60 90 60 {}
L 4 70 100 90 100 {}
L 4 -20 140 -20 160 {}
L 4 20 140 20 160 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=OUT dir=out}
B 5 87.5 -102.5 92.5 -97.5 {name=T1 dir=inout}
B 5 87.5 -62.5 92.5 -57.5 {name=T2 dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=T3 dir=inout}
B 5 87.5 17.5 92.5 22.5 {name=T4 dir=inout}
B 5 87.5 57.5 92.5 62.5 {name=T5 dir=inout}
B 5 87.5 97.5 92.5 102.5 {name=T6 dir=inout}
B 5 -22.5 157.5 -17.5 162.5 {name=VCS dir=inout}
B 5 17.5 157.5 22.5 162.5 {name=GND dir=inout}
T {OUT} -65 -107 0 0 0.2 0.2 {}
T {T1} 45 -107 0 0 0.2 0.2 {}
T {T2} 45 -67 0 0 0.2 0.2 {}
T {T3} 45 -27 0 0 0.2 0.2 {}
T {T4} 45 13 0 0 0.2 0.2 {}
T {T5} 45 53 0 0 0.2 0.2 {}
T {T6} 45 93 0 0 0.2 0.2 {}
T {VCS} -32 120 0 0 0.2 0.2 {}
T {GND} 8 120 0 0 0.2 0.2 {}
T {@symname} -50 -160 0 0 0.2 0.2 {}
T {@name} 40 142 0 0 0.2 0.2 {}
