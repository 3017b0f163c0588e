v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 7 0 -120 0 -100 {}
L 7 0 120 0 100 {}
L 7 -120 -40 -100 -40 {}
L 7 -120 0 -100 0 {}
L 7 -120 40 -100 40 {}
L 7 120 -20 100 -20 {}
L 7 120 20 100 20 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=SENSE dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=IDAC dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=IBIAS dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTP dir=out}
B 5 117.5 17.5 122.5 22.5 {name=OUTN dir=out}
T {VDD} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
T {SENSE} -95 -47 0 0 0.2 0.2 {}
T {IDAC} -95 -7 0 0 0.2 0.2 {}
T {IBIAS} -95 33 0 0 0.2 0.2 {}
T {OUTP} 95 -27 0 1 0.2 0.2 {}
T {OUTN} 95 13 0 1 0.2 0.2 {}
T {@symname} -100 105 0 0 0.2 0.2 {}
T {@name} -100 -125 0 0 0.2 0.2 {}
