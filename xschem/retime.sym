v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=STB dir=in}
L 4 -100 -80 -80 -80 {}
T {STB} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=CKV dir=in}
L 4 -100 -60 -80 -60 {}
T {CKV} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=D0 dir=in}
L 4 -100 -40 -80 -40 {}
T {D0} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=D1 dir=in}
L 4 -100 -20 -80 -20 {}
T {D1} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=D2 dir=in}
L 4 -100 0 -80 0 {}
T {D2} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=D3 dir=in}
L 4 -100 20 -80 20 {}
T {D3} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=D4 dir=in}
L 4 -100 40 -80 40 {}
T {D4} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=D5 dir=in}
L 4 -100 60 -80 60 {}
T {D5} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=D6 dir=in}
L 4 -100 80 -80 80 {}
T {D6} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=Q0 dir=out}
L 4 80 -80 100 -80 {}
T {Q0} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=Q1 dir=out}
L 4 80 -60 100 -60 {}
T {Q1} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=Q2 dir=out}
L 4 80 -40 100 -40 {}
T {Q2} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=Q3 dir=out}
L 4 80 -20 100 -20 {}
T {Q3} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=Q4 dir=out}
L 4 80 0 100 0 {}
T {Q4} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=Q5 dir=out}
L 4 80 20 100 20 {}
T {Q5} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=Q6 dir=out}
L 4 80 40 100 40 {}
T {Q6} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=REF_LOST dir=out}
L 4 80 60 100 60 {}
T {REF_LOST} 75 54 0 1 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 4 0 -120 0 -100 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 4 0 120 0 140 {}
T {@symname} -40 100 0 0 0.2 0.2 {}
T {@name} -40 125 0 0 0.2 0.2 {}
