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
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 0 60 0 80 {}
L 4 -40 60 -40 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=B dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=C dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=M dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=E dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VCAS dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=RNG dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=RNGN dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=GND dir=inout}
T {B} -55 -47 0 0 0.2 0.2 {}
T {C} 45 -47 0 0 0.2 0.2 {}
T {M} 45 -7 0 0 0.2 0.2 {}
T {E} 45 33 0 0 0.2 0.2 {}
T {VCAS} -55 -7 0 0 0.2 0.2 {}
T {RNG} -55 33 0 0 0.2 0.2 {}
T {GND} -12 40 0 0 0.2 0.2 {}
T {RNGN} -52 40 0 0 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.2 0.2 {}
T {@name} 20 62 0 0 0.2 0.2 {}
