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
L 7 0 -60 0 -40 {}
L 7 0 60 0 40 {}
L 7 -100 0 -80 0 {}
L 7 100 0 80 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=IBIAS dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=CAS dir=out}
T {VDD} 5 -35 0 0 0.2 0.2 {}
T {VSS} 5 20 0 0 0.2 0.2 {}
T {IBIAS} -75 -7 0 0 0.2 0.2 {}
T {CAS} 75 -7 0 1 0.2 0.2 {}
T {@symname} -80 45 0 0 0.2 0.2 {}
T {@name} -80 -60 0 0 0.2 0.2 {}
