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
B 5 -102.5 -2.5 -97.5 2.5 {name=CI[7:0] dir=in}
L 4 -100 0 -80 0 {}
T {CI[7:0]} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=FREF_P dir=in}
L 4 -100 20 -80 20 {}
T {FREF_P} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=LAST dir=in}
L 4 -100 40 -80 40 {}
T {LAST} -75 34 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=SE[4:0] dir=out}
L 4 80 0 100 0 {}
T {SE[4:0]} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=SO[4:0] dir=out}
L 4 80 20 100 20 {}
T {SO[4:0]} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=SA[3:0] dir=out}
L 4 80 40 100 40 {}
T {SA[3:0]} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=SAB[3:0] dir=out}
L 4 80 60 100 60 {}
T {SAB[3:0]} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=EN[3:1] dir=out}
L 4 80 80 100 80 {}
T {EN[3:1]} 75 74 0 1 0.15 0.15 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=VDD dir=inout}
L 4 -40 -40 -40 -20 {}
B 5 -42.5 137.5 -37.5 142.5 {name=VSS dir=inout}
L 4 -40 120 -40 100 {}
T {@symname} -70 105 0 0 0.2 0.2 {}
T {@name} -70 -38 0 0 0.2 0.2 {}
