v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -180 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=CKV dir=in}
L 4 -100 -160 -80 -160 {}
T {CKV} -75 -166 0 0 0.2 0.2 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=Q0 dir=in}
L 4 -100 -140 -80 -140 {}
T {Q0} -75 -146 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=Q1 dir=in}
L 4 -100 -120 -80 -120 {}
T {Q1} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=Q2 dir=in}
L 4 -100 -100 -80 -100 {}
T {Q2} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=Q3 dir=in}
L 4 -100 -80 -80 -80 {}
T {Q3} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=Q4 dir=in}
L 4 -100 -60 -80 -60 {}
T {Q4} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=Q5 dir=in}
L 4 -100 -40 -80 -40 {}
T {Q5} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=Q6 dir=in}
L 4 -100 -20 -80 -20 {}
T {Q6} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=QB0 dir=in}
L 4 -100 0 -80 0 {}
T {QB0} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=QB1 dir=in}
L 4 -100 20 -80 20 {}
T {QB1} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=QB2 dir=in}
L 4 -100 40 -80 40 {}
T {QB2} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=QB3 dir=in}
L 4 -100 60 -80 60 {}
T {QB3} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=QB4 dir=in}
L 4 -100 80 -80 80 {}
T {QB4} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=QB5 dir=in}
L 4 -100 100 -80 100 {}
T {QB5} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=QB6 dir=in}
L 4 -100 120 -80 120 {}
T {QB6} -75 114 0 0 0.2 0.2 {}
B 5 97.5 -162.5 102.5 -157.5 {name=CK dir=out}
L 4 80 -160 100 -160 {}
T {CK} 75 -166 0 1 0.2 0.2 {}
B 5 97.5 -142.5 102.5 -137.5 {name=D0 dir=out}
L 4 80 -140 100 -140 {}
T {D0} 75 -146 0 1 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=D1 dir=out}
L 4 80 -120 100 -120 {}
T {D1} 75 -126 0 1 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=D2 dir=out}
L 4 80 -100 100 -100 {}
T {D2} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=D3 dir=out}
L 4 80 -80 100 -80 {}
T {D3} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=D4 dir=out}
L 4 80 -60 100 -60 {}
T {D4} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=D5 dir=out}
L 4 80 -40 100 -40 {}
T {D5} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=D6 dir=out}
L 4 80 -20 100 -20 {}
T {D6} 75 -26 0 1 0.2 0.2 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
L 4 0 -200 0 -180 {}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
L 4 0 160 0 180 {}
T {@symname} -40 140 0 0 0.2 0.2 {}
T {@name} -40 165 0 0 0.2 0.2 {}
