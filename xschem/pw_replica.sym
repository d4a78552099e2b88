v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=PG dir=in}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=NG dir=in}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=KILL dir=in}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=LGB dir=in}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=RNGS dir=in}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VBBSENSE dir=in}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=VCAS dir=in}
L 4 80 -120 100 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=VBB dir=out}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=REPM dir=out}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=REPE dir=out}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VCC dir=inout}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=GND dir=inout}
T {PG} -75 -127 0 0 0.2 0.2 {}
T {NG} -75 -87 0 0 0.2 0.2 {}
T {KILL} -75 -47 0 0 0.2 0.2 {}
T {LGB} -75 -7 0 0 0.2 0.2 {}
T {RNGS} -75 33 0 0 0.2 0.2 {}
T {VBBSENSE} -75 73 0 0 0.2 0.2 {}
T {VCAS} -75 113 0 0 0.2 0.2 {}
T {VBB} 75 -127 0 1 0.2 0.2 {}
T {REPM} 75 -87 0 1 0.2 0.2 {}
T {REPE} 75 -47 0 1 0.2 0.2 {}
T {VCC} 75 -7 0 1 0.2 0.2 {}
T {GND} 75 33 0 1 0.2 0.2 {}
T {@symname} -40 -180 0 0 0.2 0.2 {}
T {@name} 20 162 0 0 0.2 0.2 {}
