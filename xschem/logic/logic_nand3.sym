v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -25 -20 25 {}
L 4 -20 -25 0 -25 {}
L 4 -20 25 0 25 {}
A 4 0 0 25 270 180 {}
L 4 -40 -20 -20 -20 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=A dir=in}
L 4 -40 0 -20 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=B dir=in}
L 4 -40 20 -20 20 {}
B 5 -42.5 17.5 -37.5 22.5 {name=C dir=in}
L 4 30 0 40 0 {}
A 4 25 0 5 180 360 {}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
L 4 0 -40 0 -25 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
L 4 0 25 0 40 {}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@name} -20 -38 0 1 0.2 0.2 {}
T {@symname} -15 30 0 0 0.15 0.15 {}
