v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -180 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 -100 140 -80 140 {}
L 4 80 -140 100 -140 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=IREF dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=ENH dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=RNG dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=RNGS dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=VBB dir=out}
B 5 -102.5 57.5 -97.5 62.5 {name=VBBSENSE dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=VCAS dir=out}
B 5 -102.5 137.5 -97.5 142.5 {name=C1 dir=in}
B 5 97.5 -142.5 102.5 -137.5 {name=ISUP dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=VCC dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=GND dir=inout}
T {IREF} -75 -147 0 0 0.2 0.2 {}
T {ENH} -75 -107 0 0 0.2 0.2 {}
T {RNG} -75 -67 0 0 0.2 0.2 {}
T {RNGS} -75 -27 0 0 0.2 0.2 {}
T {VBB} -75 13 0 0 0.2 0.2 {}
T {VBBSENSE} -75 53 0 0 0.2 0.2 {}
T {VCAS} -75 93 0 0 0.2 0.2 {}
T {C1} -75 133 0 0 0.2 0.2 {}
T {ISUP} 75 -147 0 1 0.2 0.2 {}
T {VCC} 75 -107 0 1 0.2 0.2 {}
T {GND} 75 -67 0 1 0.2 0.2 {}
T {@symname} -40 -200 0 0 0.2 0.2 {}
T {@name} 20 182 0 0 0.2 0.2 {}
