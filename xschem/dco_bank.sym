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
L 4 80 -20 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -20 {}
B 5 97.5 -2.5 102.5 2.5 {name=N1 dir=inout}
L 4 80 0 100 0 {}
T {N1} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=N2 dir=inout}
L 4 80 20 100 20 {}
T {N2} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=N3 dir=inout}
L 4 80 40 100 40 {}
T {N3} 75 34 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=B0 dir=in}
L 4 -100 0 -80 0 {}
T {B0} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=B1 dir=in}
L 4 -100 20 -80 20 {}
T {B1} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=B2 dir=in}
L 4 -100 40 -80 40 {}
T {B2} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=B3 dir=in}
L 4 -100 60 -80 60 {}
T {B3} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=B4 dir=in}
L 4 -100 80 -80 80 {}
T {B4} -75 74 0 0 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=VDD dir=inout}
L 4 80 80 100 80 {}
T {VDD} 75 74 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=VSS dir=inout}
L 4 80 60 100 60 {}
T {VSS} 75 54 0 1 0.15 0.15 {}
T {@symname} -40 105 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
