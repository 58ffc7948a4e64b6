v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=CKV dir=in}
L 4 -100 -60 -80 -60 {}
T {CKV} -75 -66 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=Q0 dir=out}
L 4 80 -60 100 -60 {}
T {Q0} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=Q1 dir=out}
L 4 80 -40 100 -40 {}
T {Q1} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=Q2 dir=out}
L 4 80 -20 100 -20 {}
T {Q2} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=Q3 dir=out}
L 4 80 0 100 0 {}
T {Q3} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=Q4 dir=out}
L 4 80 20 100 20 {}
T {Q4} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=Q5 dir=out}
L 4 80 40 100 40 {}
T {Q5} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=Q6 dir=out}
L 4 80 60 100 60 {}
T {Q6} 75 54 0 1 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 -100 0 -80 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 0 100 0 120 {}
T {@symname} -40 80 0 0 0.2 0.2 {}
T {@name} -40 105 0 0 0.2 0.2 {}
