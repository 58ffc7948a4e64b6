v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A dir=in}
L 4 -80 -40 -60 -40 {}
T {A} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=AB dir=in}
L 4 -80 -20 -60 -20 {}
T {AB} -55 -26 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=Y dir=out}
L 4 60 -40 80 -40 {}
T {Y} 55 -46 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=YB dir=out}
L 4 60 -20 80 -20 {}
T {YB} 55 -26 0 1 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 80 0 60 {}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} -40 65 0 0 0.2 0.2 {}
T {8 make the TDC line} -40 10 0 0 0.12 0.12 {}
