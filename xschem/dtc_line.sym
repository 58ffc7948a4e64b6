v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 20 {}
L 4 80 20 -80 20 {}
L 4 -80 20 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=in}
L 4 -100 0 -80 0 {}
T {IN} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=T[64:0] dir=out}
L 4 80 0 100 0 {}
T {T[64:0]} 75 -6 0 1 0.15 0.15 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=VDD dir=inout}
L 4 -40 -40 -40 -20 {}
B 5 -42.5 57.5 -37.5 62.5 {name=VSS dir=inout}
L 4 -40 40 -40 20 {}
T {@symname} -70 25 0 0 0.2 0.2 {}
T {@name} -70 -38 0 0 0.2 0.2 {}
