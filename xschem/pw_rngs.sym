v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=RNG dir=in}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=RUN dir=in}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=RNGS dir=out}
L 4 40 80 40 100 {}
B 5 37.5 97.5 42.5 102.5 {name=RNGSN dir=out}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VCC dir=inout}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=GND dir=inout}
T {RNG} -75 -47 0 0 0.2 0.2 {}
T {RUN} -75 -7 0 0 0.2 0.2 {}
T {RNGS} 75 -47 0 1 0.2 0.2 {}
T {RNGSN} 60 60 0 1 0.2 0.2 {}
T {VCC} 75 -7 0 1 0.2 0.2 {}
T {GND} 75 33 0 1 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.2 0.2 {}
T {@name} 20 82 0 0 0.2 0.2 {}
