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
L 4 80 -20 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=in}
L 4 -100 0 -80 0 {}
T {IN} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=EN[3:1] dir=in}
L 4 -100 20 -80 20 {}
T {EN[3:1]} -75 14 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=LAST dir=out}
L 4 80 0 100 0 {}
T {LAST} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=T[63:0] dir=out}
L 4 80 20 100 20 {}
T {T[63:0]} 75 14 0 1 0.15 0.15 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=VDD dir=inout}
L 4 -40 -40 -40 -20 {}
B 5 -42.5 77.5 -37.5 82.5 {name=VSS dir=inout}
L 4 -40 80 -40 60 {}
T {@symname} -70 65 0 0 0.2 0.2 {}
T {@name} -70 -38 0 0 0.2 0.2 {}
