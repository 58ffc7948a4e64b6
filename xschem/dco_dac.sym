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
L 4 80 -20 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -20 {}
B 5 97.5 -2.5 102.5 2.5 {name=VSN dir=inout}
L 4 80 0 100 0 {}
T {VSN} 75 -6 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBN dir=in}
L 4 -100 0 -80 0 {}
T {VBN} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=F0 dir=in}
L 4 -100 20 -80 20 {}
T {F0} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=F1 dir=in}
L 4 -100 40 -80 40 {}
T {F1} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=F2 dir=in}
L 4 -100 60 -80 60 {}
T {F2} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=F3 dir=in}
L 4 -100 80 -80 80 {}
T {F3} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=F4 dir=in}
L 4 -100 100 -80 100 {}
T {F4} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=F5 dir=in}
L 4 -100 120 -80 120 {}
T {F5} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=F6 dir=in}
L 4 -100 140 -80 140 {}
T {F6} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=F7 dir=in}
L 4 -100 160 -80 160 {}
T {F7} -75 154 0 0 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=VDD dir=inout}
L 4 80 20 100 20 {}
T {VDD} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
L 4 80 40 100 40 {}
T {VSS} 75 34 0 1 0.15 0.15 {}
T {@symname} -40 185 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
