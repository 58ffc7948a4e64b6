v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CKV dir=in}
L 4 -100 0 -80 0 {}
T {CKV} -75 -6 0 0 0.2 0.2 {}
B 5 -22.5 57.5 -17.5 62.5 {name=EN dir=in}
L 4 -20 60 -20 40 {}
T {EN} -30 20 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=CLKOUT dir=out}
L 4 100 0 80 0 {}
T {CLKOUT} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 -60 0 -40 {}
T {VDD} -10 -35 0 0 0.2 0.2 {}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
L 4 20 60 20 40 {}
T {VSS} 10 20 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -40 65 0 0 0.2 0.2 {}
