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
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=REFIN dir=in}
L 4 -100 -20 -80 -20 {}
T {REFIN} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=FREF_P dir=out}
L 4 100 -20 80 -20 {}
T {FREF_P} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=CLK_REF dir=out}
L 4 100 20 80 20 {}
T {CLK_REF} 75 14 0 1 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=EN dir=in}
L 4 -20 80 -20 60 {}
T {EN} -30 40 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
T {VDD} -10 -55 0 0 0.2 0.2 {}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
L 4 20 80 20 60 {}
T {VSS} 10 40 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.2 0.2 {}
