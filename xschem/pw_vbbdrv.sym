v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -220 80 -220 {}
L 4 80 -220 80 220 {}
L 4 80 220 -80 220 {}
L 4 -80 220 -80 -220 {}
L 4 -100 -180 -80 -180 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=PG dir=in}
L 4 -100 -140 -80 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=KILL dir=in}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=BREF dir=in}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=B1 dir=in}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=B2 dir=in}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=B3 dir=in}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=B4 dir=in}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=B5 dir=in}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=B6 dir=in}
L 4 80 -180 100 -180 {}
B 5 97.5 -182.5 102.5 -177.5 {name=VBB dir=out}
L 4 80 -140 100 -140 {}
B 5 97.5 -142.5 102.5 -137.5 {name=VCC dir=inout}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=GND dir=inout}
T {PG} -75 -187 0 0 0.2 0.2 {}
T {KILL} -75 -147 0 0 0.2 0.2 {}
T {BREF} -75 -107 0 0 0.2 0.2 {}
T {B1} -75 -67 0 0 0.2 0.2 {}
T {B2} -75 -27 0 0 0.2 0.2 {}
T {B3} -75 13 0 0 0.2 0.2 {}
T {B4} -75 53 0 0 0.2 0.2 {}
T {B5} -75 93 0 0 0.2 0.2 {}
T {B6} -75 133 0 0 0.2 0.2 {}
T {VBB} 75 -187 0 1 0.2 0.2 {}
T {VCC} 75 -147 0 1 0.2 0.2 {}
T {GND} 75 -107 0 1 0.2 0.2 {}
T {@symname} -40 -240 0 0 0.2 0.2 {}
T {@name} 20 222 0 0 0.2 0.2 {}
