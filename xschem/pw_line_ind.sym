v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist pw_line_ind l=@l"
template="name=L1 spiceprefix=X l=230p"
}
V {}
S {}
E {}
L 4 -40 0 -30 0 {}
L 4 30 0 40 0 {}
A 4 -22.5 0 7.5 180 180 {}
A 4 -7.5 0 7.5 180 180 {}
A 4 7.5 0 7.5 180 180 {}
A 4 22.5 0 7.5 180 180 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=B dir=inout}
T {@name} -15 -25 0 0 0.2 0.2 {}
T {@l} -15 10 0 0 0.2 0.2 {}
