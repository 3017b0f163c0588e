v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Diffusion areas are left to the kit's MOS subcircuits, which compute them from w and ng (as = ad = 0 in the design netlist). Extraction supplies the drawn ones.} -420 -960 0 0 0.3 0.3 {}
T {PORTS} -420 -880 0 0 0.5 0.5 {}
T {SIGNAL BRANCH} -80 -880 0 0 0.5 0.5 {}
T {REPLICA BRANCH} 340 -880 0 0 0.5 0.5 {}
T {LOOP} 760 -880 0 0 0.5 0.5 {}
T {CAPACITORS} 1160 -880 0 0 0.5 0.5 {}
N 0 -730 0 -750 {lab=VDD}
N 0 -580 90 -580 {lab=VSS}
N 0 -430 0 -410 {lab=SENSE}
N 0 -460 90 -460 {lab=VSS}
N 0 -670 0 -640 {lab=OUTN}
N 0 -640 0 -610 {lab=OUTN}
N 0 -640 40 -640 {lab=OUTN}
N 0 -550 0 -520 {lab=d2}
N 0 -520 0 -490 {lab=d2}
N 0 -520 40 -520 {lab=d2}
N 420 -810 420 -830 {lab=VDD}
N 420 -750 420 -740 {lab=r1a}
N 420 -740 420 -730 {lab=r1a}
N 420 -670 420 -660 {lab=r1b}
N 420 -660 420 -650 {lab=r1b}
N 420 -590 420 -580 {lab=r1c}
N 420 -580 420 -570 {lab=r1c}
N 420 -510 420 -500 {lab=r1d}
N 420 -500 420 -490 {lab=r1d}
N 420 -430 420 -420 {lab=r1e}
N 420 -420 420 -410 {lab=r1e}
N 420 -350 420 -340 {lab=r1f}
N 420 -340 420 -330 {lab=r1f}
N 420 -270 420 -260 {lab=r1g}
N 420 -260 420 -250 {lab=r1g}
N 420 -70 420 -50 {lab=IDAC}
N 420 -100 510 -100 {lab=VSS}
N 420 -190 420 -160 {lab=OUTP}
N 420 -160 420 -130 {lab=OUTP}
N 420 -160 460 -160 {lab=OUTP}
N 880 -780 880 -800 {lab=VDD}
N 880 -620 880 -600 {lab=VSS}
N 780 -720 760 -720 {lab=OUTN}
N 780 -680 760 -680 {lab=OUTP}
N 980 -700 1000 -700 {lab=gate}
N 880 -480 880 -500 {lab=VDD}
N 880 -360 880 -340 {lab=VSS}
N 780 -420 760 -420 {lab=IBIAS}
N 980 -420 1000 -420 {lab=CAS}
N 1200 -730 1200 -750 {lab=gate}
N 1200 -670 1200 -650 {lab=VSS}
N 1360 -730 1360 -750 {lab=VDD}
N 1360 -670 1360 -650 {lab=OUTP}
N 1520 -730 1520 -750 {lab=CAS}
N 1520 -670 1520 -650 {lab=VSS}
N 1680 -730 1680 -750 {lab=VDD}
N 1680 -670 1680 -650 {lab=VSS}
C {devices/iopin.sym} -340 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -340 -770 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -340 -740 0 0 {name=p3 lab=SENSE}
C {devices/iopin.sym} -340 -710 0 0 {name=p4 lab=IDAC}
C {devices/ipin.sym} -340 -680 0 0 {name=p5 lab=IBIAS}
C {devices/opin.sym} -340 -650 0 1 {name=p6 lab=OUTP}
C {devices/opin.sym} -340 -620 0 1 {name=p7 lab=OUTN}
C {sg13g2_pr/rppd.sym} 0 -700 2 0 {name=R2
w=2u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=9
}
C {devices/lab_pin.sym} 0 -750 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -580 0 0 {name=M1
l=0.13u
w=10u
ng=1
m=78
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -580 0 0 {name=l10 sig_type=std_logic lab=CAS}
C {devices/lab_pin.sym} 90 -580 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -460 0 0 {name=M2
l=0.3u
w=10u
ng=1
m=164
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -460 0 0 {name=l12 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 0 -410 0 1 {name=l13 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 90 -460 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 40 -640 0 1 {name=l15 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 40 -520 0 1 {name=l16 sig_type=std_logic lab=d2}
C {sg13g2_pr/rppd.sym} 420 -780 2 0 {name=R1a
w=2u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 420 -700 2 0 {name=R1b
w=2u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 420 -740 0 0 {name=l20 sig_type=std_logic lab=r1a}
C {sg13g2_pr/rppd.sym} 420 -620 2 0 {name=R1c
w=2u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 420 -660 0 0 {name=l22 sig_type=std_logic lab=r1b}
C {sg13g2_pr/rppd.sym} 420 -540 2 0 {name=R1d
w=2u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 420 -580 0 0 {name=l24 sig_type=std_logic lab=r1c}
C {sg13g2_pr/rppd.sym} 420 -460 2 0 {name=R1e
w=2u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l26 sig_type=std_logic lab=r1d}
C {sg13g2_pr/rppd.sym} 420 -380 2 0 {name=R1f
w=2u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l28 sig_type=std_logic lab=r1e}
C {sg13g2_pr/rppd.sym} 420 -300 2 0 {name=R1g
w=2u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 420 -340 0 0 {name=l30 sig_type=std_logic lab=r1f}
C {sg13g2_pr/rppd.sym} 420 -220 2 0 {name=R1h
w=2u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 420 -260 0 0 {name=l32 sig_type=std_logic lab=r1g}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M3
l=0.13u
w=10u
ng=1
m=20
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l33 sig_type=std_logic lab=CAS}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l34 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 510 -100 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -160 0 1 {name=l36 sig_type=std_logic lab=OUTP}
C {sg13g2/gm.sym} 880 -700 0 0 {name=xgm}
C {devices/lab_pin.sym} 880 -800 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -600 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 -720 0 0 {name=l39 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 760 -680 0 0 {name=l40 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1000 -700 0 1 {name=l41 sig_type=std_logic lab=gate}
C {sg13g2/cas_stack.sym} 880 -420 0 0 {name=xcas}
C {devices/lab_pin.sym} 880 -500 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -340 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 -420 0 0 {name=l44 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1000 -420 0 1 {name=l45 sig_type=std_logic lab=CAS}
C {sg13g2_pr/cap_cmim.sym} 1200 -700 0 0 {name=C1
model=cap_cmim
w=25u
l=25u
m=84
spiceprefix=X}
C {devices/lab_pin.sym} 1200 -750 0 1 {name=l46 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1200 -650 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1360 -700 0 0 {name=C2
model=cap_cmim
w=25u
l=25u
m=62
spiceprefix=X}
C {devices/lab_pin.sym} 1360 -750 0 1 {name=l48 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1360 -650 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1520 -700 0 0 {name=CCAS
model=cap_cmim
w=25u
l=25u
m=16
spiceprefix=X}
C {devices/lab_pin.sym} 1520 -750 0 1 {name=l50 sig_type=std_logic lab=CAS}
C {devices/lab_pin.sym} 1520 -650 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1680 -700 0 0 {name=CDEC
model=cap_cmim
w=25u
l=25u
m=40
spiceprefix=X}
C {devices/lab_pin.sym} 1680 -750 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -650 0 1 {name=l53 sig_type=std_logic lab=VSS}
