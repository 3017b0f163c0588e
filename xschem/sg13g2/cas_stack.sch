v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Diffusion areas are left to the kit's MOS subcircuits, which compute them from w and ng (as = ad = 0 in the design netlist). Extraction supplies the drawn ones.} -420 -540 0 0 0.3 0.3 {}
T {PORTS} -420 -460 0 0 0.5 0.5 {}
T {CAS BIAS STACK} -80 -460 0 0 0.5 0.5 {}
N 0 -350 0 -370 {lab=IBIAS}
N 0 -320 90 -320 {lab=VSS}
N 0 -170 0 -150 {lab=VSS}
N 0 -200 90 -200 {lab=VSS}
N 0 -290 0 -260 {lab=mid}
N 0 -260 0 -230 {lab=mid}
N 0 -260 40 -260 {lab=mid}
N 300 -330 300 -350 {lab=IBIAS}
N 300 -270 300 -250 {lab=CAS}
C {devices/iopin.sym} -340 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -340 -350 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -340 -320 0 0 {name=p3 lab=IBIAS}
C {devices/opin.sym} -340 -290 0 1 {name=p4 lab=CAS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -320 0 0 {name=MC1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l5 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -40 -320 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 90 -320 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -200 0 0 {name=MC2
l=1u
w=2.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l8 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 0 -150 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 90 -200 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 40 -260 0 1 {name=l11 sig_type=std_logic lab=mid}
C {sg13g2_pr/rppd.sym} 300 -300 2 0 {name=RF
w=0.5u
l=20u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 -350 0 1 {name=l12 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 300 -250 0 1 {name=l13 sig_type=std_logic lab=CAS}
