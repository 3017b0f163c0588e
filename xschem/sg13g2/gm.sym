v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 -80 60 {}
L 4 -80 -60 80 0 {}
L 4 -80 60 80 0 {}
L 7 0 -80 0 -30 {}
L 7 0 80 0 30 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 20 -80 20 {}
L 7 100 0 80 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
T {VDD} 5 -60 0 0 0.2 0.2 {}
T {VSS} 5 45 0 0 0.2 0.2 {}
T {INP} -75 -27 0 0 0.2 0.2 {}
T {INN} -75 13 0 0 0.2 0.2 {}
T {OUT} 45 -7 0 0 0.2 0.2 {}
T {@symname} -40 50 0 0 0.2 0.2 {}
T {@name} -40 -70 0 0 0.2 0.2 {}
