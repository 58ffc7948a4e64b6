v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=STB dir=in}
L 4 -100 -40 -80 -40 {}
T {STB} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=D3 dir=in}
L 4 -100 -20 -80 -20 {}
T {D3} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=STBN dir=out}
L 4 80 -40 100 -40 {}
T {STBN} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=STBP dir=out}
L 4 80 -20 100 -20 {}
T {STBP} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=REF_LOST dir=out}
L 4 80 0 100 0 {}
T {REF_LOST} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 0 40 0 60 {}
T {@symname} -40 20 0 0 0.2 0.2 {}
T {@name} -40 45 0 0 0.2 0.2 {}
