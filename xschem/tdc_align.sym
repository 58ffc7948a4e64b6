v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=START dir=in}
L 4 -80 -60 -60 -60 {}
T {START} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=CKG dir=in}
L 4 -80 -40 -60 -40 {}
T {CKG} -55 -46 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=SP dir=out}
L 4 60 -60 80 -60 {}
T {SP} 55 -66 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=SN dir=out}
L 4 60 -40 80 -40 {}
T {SN} 55 -46 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=CKI dir=out}
L 4 60 -20 80 -20 {}
T {CKI} 55 -26 0 1 0.15 0.15 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 -100 0 -80 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 100 0 80 {}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} -40 85 0 0 0.2 0.2 {}
T {START/CKG input of the TDC} -40 10 0 0 0.12 0.12 {}
