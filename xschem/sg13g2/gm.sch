v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Diffusion areas are left to the kit's MOS subcircuits, which compute them from w and ng (as = ad = 0 in the design netlist). Extraction supplies the drawn ones.} -420 -840 0 0 0.3 0.3 {}
T {PORTS} -420 -760 0 0 0.5 0.5 {}
T {CONSTANT-GM BIAS} -80 -760 0 0 0.5 0.5 {}
T {START-UP} 440 -760 0 0 0.5 0.5 {}
T {INPUT PAIR AND TAIL} 960 -760 0 0 0.5 0.5 {}
T {START-UP BOOST} 1540 -760 0 0 0.5 0.5 {}
T {two offset pairs, each on only far from balance} 1540 -720 0 0 0.3 0.3 {}
T {LOADS AND MIRRORS} 2740 -760 0 0 0.5 0.5 {}
T {DUMMIES} 3780 -760 0 0 0.5 0.5 {}
T {off devices at the row ends of the input pair and the mirrors, gate and outer diffusion on the rail of their type} 3780 -720 0 0 0.3 0.3 {}
N 0 -630 0 -650 {lab=VDD}
N 0 -600 90 -600 {lab=VDD}
N 0 -450 0 -430 {lab=VSS}
N 0 -480 90 -480 {lab=VSS}
N 0 -570 0 -540 {lab=nb}
N 0 -540 0 -510 {lab=nb}
N 0 -540 40 -540 {lab=nb}
N 250 -630 250 -650 {lab=VDD}
N 250 -600 340 -600 {lab=VDD}
N 250 -480 340 -480 {lab=VSS}
N 250 -570 250 -540 {lab=pb}
N 250 -540 250 -510 {lab=pb}
N 250 -540 290 -540 {lab=pb}
N 250 -330 250 -310 {lab=VSS}
N 250 -450 250 -420 {lab=sb}
N 250 -420 250 -390 {lab=sb}
N 250 -420 290 -420 {lab=sb}
N 500 -630 500 -650 {lab=VDD}
N 500 -600 590 -600 {lab=VDD}
N 500 -450 500 -430 {lab=VSS}
N 500 -480 590 -480 {lab=VSS}
N 500 -570 500 -540 {lab=su}
N 500 -540 500 -510 {lab=su}
N 500 -540 540 -540 {lab=su}
N 750 -510 750 -530 {lab=pb}
N 750 -450 750 -430 {lab=VSS}
N 750 -480 840 -480 {lab=VSS}
N 1020 -610 1020 -630 {lab=la}
N 1020 -580 1110 -580 {lab=VSS}
N 1340 -610 1340 -630 {lab=lb}
N 1340 -580 1250 -580 {lab=VSS}
N 1180 -410 1180 -390 {lab=VSS}
N 1180 -440 1270 -440 {lab=VSS}
N 1020 -550 1020 -510 {lab=tail}
N 1020 -510 1180 -510 {lab=tail}
N 1340 -550 1340 -510 {lab=tail}
N 1340 -510 1180 -510 {lab=tail}
N 1180 -510 1180 -490 {lab=tail}
N 1180 -490 1180 -470 {lab=tail}
N 1600 -610 1600 -630 {lab=la}
N 1600 -580 1690 -580 {lab=VSS}
N 1920 -610 1920 -630 {lab=VDD}
N 1920 -580 1830 -580 {lab=VSS}
N 1760 -410 1760 -390 {lab=VSS}
N 1760 -440 1850 -440 {lab=VSS}
N 1600 -550 1600 -510 {lab=kp}
N 1600 -510 1760 -510 {lab=kp}
N 1920 -550 1920 -510 {lab=kp}
N 1920 -510 1760 -510 {lab=kp}
N 1760 -510 1760 -490 {lab=kp}
N 1760 -490 1760 -470 {lab=kp}
N 2140 -610 2140 -630 {lab=VDD}
N 2140 -580 2230 -580 {lab=VSS}
N 2460 -610 2460 -630 {lab=lb}
N 2460 -580 2370 -580 {lab=VSS}
N 2300 -410 2300 -390 {lab=VSS}
N 2300 -440 2390 -440 {lab=VSS}
N 2140 -550 2140 -510 {lab=kn}
N 2140 -510 2300 -510 {lab=kn}
N 2460 -550 2460 -510 {lab=kn}
N 2460 -510 2300 -510 {lab=kn}
N 2300 -510 2300 -490 {lab=kn}
N 2300 -490 2300 -470 {lab=kn}
N 2820 -550 2820 -530 {lab=la}
N 2820 -610 2820 -630 {lab=VDD}
N 2820 -580 2910 -580 {lab=VDD}
N 3040 -610 3040 -630 {lab=VDD}
N 3040 -580 3130 -580 {lab=VDD}
N 3260 -550 3260 -530 {lab=lb}
N 3260 -610 3260 -630 {lab=VDD}
N 3260 -580 3350 -580 {lab=VDD}
N 3480 -610 3480 -630 {lab=VDD}
N 3480 -580 3570 -580 {lab=VDD}
N 3040 -390 3040 -370 {lab=VSS}
N 3040 -420 3130 -420 {lab=VSS}
N 3480 -390 3480 -370 {lab=VSS}
N 3480 -420 3570 -420 {lab=VSS}
N 3040 -550 3040 -500 {lab=OUT}
N 3040 -500 3040 -450 {lab=OUT}
N 3040 -500 3080 -500 {lab=OUT}
N 3480 -550 3480 -500 {lab=nm}
N 3480 -500 3480 -450 {lab=nm}
N 3480 -500 3520 -500 {lab=nm}
N 3820 -610 3820 -630 {lab=la}
N 3820 -550 3820 -530 {lab=VSS}
N 3820 -580 3910 -580 {lab=VSS}
N 4040 -610 4040 -630 {lab=la}
N 4040 -550 4040 -530 {lab=VSS}
N 4040 -580 4130 -580 {lab=VSS}
N 4260 -610 4260 -630 {lab=VDD}
N 4260 -550 4260 -530 {lab=OUT}
N 4260 -580 4350 -580 {lab=VDD}
N 4480 -610 4480 -630 {lab=VDD}
N 4480 -550 4480 -530 {lab=nm}
N 4480 -580 4570 -580 {lab=VDD}
N 4260 -450 4260 -470 {lab=OUT}
N 4260 -390 4260 -370 {lab=VSS}
N 4260 -420 4350 -420 {lab=VSS}
N 4480 -450 4480 -470 {lab=nm}
N 4480 -390 4480 -370 {lab=VSS}
N 4480 -420 4570 -420 {lab=VSS}
C {devices/iopin.sym} -340 -680 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -340 -650 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -340 -620 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -340 -590 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -340 -560 0 1 {name=p5 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -600 0 0 {name=MB3
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -600 0 0 {name=l6 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 0 -650 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 90 -600 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -480 0 0 {name=MB1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -480 0 0 {name=l9 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 90 -480 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 40 -540 0 1 {name=l12 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 -600 0 0 {name=MB4
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 210 -600 0 0 {name=l13 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 250 -650 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 -600 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 -480 0 0 {name=MB2
l=2u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 210 -480 0 0 {name=l16 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 340 -480 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 290 -540 0 1 {name=l18 sig_type=std_logic lab=pb}
C {sg13g2_pr/rppd.sym} 250 -360 2 0 {name=RB
w=0.5u
l=116.685u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 250 -310 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 290 -420 0 1 {name=l21 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -600 0 0 {name=MS1
l=8u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -600 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -650 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 590 -600 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -480 0 0 {name=MS2
l=2u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -480 0 0 {name=l25 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 500 -430 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 590 -480 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -540 0 1 {name=l28 sig_type=std_logic lab=su}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 -480 0 0 {name=MS3
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 750 -530 0 1 {name=l29 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 710 -480 0 0 {name=l30 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 750 -430 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 -480 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -580 0 0 {name=MA
l=4u
w=4u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l33 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 980 -580 0 0 {name=l34 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1110 -580 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -580 0 1 {name=MB
l=4u
w=4u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 -630 0 0 {name=l36 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1380 -580 0 1 {name=l37 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1250 -580 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -440 0 0 {name=MT
l=2u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -440 0 0 {name=l39 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1180 -390 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1270 -440 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -490 0 1 {name=l42 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -580 0 0 {name=MKPA
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -630 0 1 {name=l43 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 1560 -580 0 0 {name=l44 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1690 -580 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -580 0 1 {name=MKPB
l=2u
w=4u
ng=1
m=15
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -630 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1960 -580 0 1 {name=l47 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1830 -580 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -440 0 0 {name=MKP
l=2u
w=4u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -440 0 0 {name=l49 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1760 -390 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1850 -440 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1760 -490 0 1 {name=l52 sig_type=std_logic lab=kp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -580 0 0 {name=MKNA
l=2u
w=4u
ng=1
m=15
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 -630 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 -580 0 0 {name=l54 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2230 -580 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -580 0 1 {name=MKNB
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2460 -630 0 0 {name=l56 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 2500 -580 0 1 {name=l57 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2370 -580 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -440 0 0 {name=MKN
l=2u
w=4u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 -440 0 0 {name=l59 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2300 -390 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2390 -440 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2300 -490 0 1 {name=l62 sig_type=std_logic lab=kn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -580 0 0 {name=PA
l=4u
w=8u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -530 0 1 {name=l63 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 2780 -580 0 0 {name=l64 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 2820 -630 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2910 -580 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 -580 0 0 {name=PAO
l=4u
w=8u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3000 -580 0 0 {name=l67 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 3040 -630 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3130 -580 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 -580 0 0 {name=PB
l=4u
w=8u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3260 -530 0 1 {name=l70 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 3220 -580 0 0 {name=l71 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 3260 -630 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3350 -580 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3460 -580 0 0 {name=PBO
l=4u
w=8u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3440 -580 0 0 {name=l74 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 3480 -630 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3570 -580 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 -420 0 0 {name=NDO
l=10u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3000 -420 0 0 {name=l77 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 3040 -370 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3130 -420 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 -420 0 0 {name=ND
l=10u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3440 -420 0 0 {name=l80 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 3480 -370 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3570 -420 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3080 -500 0 1 {name=l83 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 3520 -500 0 1 {name=l84 sig_type=std_logic lab=nm}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -580 0 0 {name=MDP1
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3780 -580 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3820 -630 0 1 {name=l86 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 3820 -530 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3910 -580 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 -580 0 0 {name=MDP2
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4000 -580 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4040 -630 0 1 {name=l90 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 4040 -530 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4130 -580 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4240 -580 0 0 {name=MDL1
l=4u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 -580 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4260 -630 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4260 -530 0 1 {name=l95 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 4350 -580 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4460 -580 0 0 {name=MDL2
l=4u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4440 -580 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4480 -630 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4480 -530 0 1 {name=l99 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 4570 -580 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4240 -420 0 0 {name=MDN1
l=10u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 -420 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4260 -470 0 1 {name=l102 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 4260 -370 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4350 -420 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 -420 0 0 {name=MDN2
l=10u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4440 -420 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4480 -470 0 1 {name=l106 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 4480 -370 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4570 -420 0 1 {name=l108 sig_type=std_logic lab=VSS}
