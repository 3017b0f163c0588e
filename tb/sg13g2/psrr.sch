v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SUPPLIES} -60 -780 0 0 0.5 0.5 {}
T {SENSOR} -60 -520 0 0 0.5 0.5 {}
T {DUT} 480 -780 0 0 0.5 0.5 {}
T {DAC STAND-IN} -60 -200 0 0 0.5 0.5 {}
T {Diffusion areas are left to the kit's MOS subcircuits, which compute them from w and ng (as = ad = 0 in the design netlist). Extraction supplies the drawn ones.} -60 -160 0 0 0.3 0.3 {}
T {IBIAS MIRROR} 1180 -780 0 0 0.5 0.5 {}
T {CONTROL} 1700 -780 0 0 0.5 0.5 {}
N 0 -690 0 -710 {lab=vdd}
N 0 -630 0 -610 {lab=0}
N 140 -690 140 -710 {lab=vb}
N 140 -630 140 -610 {lab=0}
N 0 -430 0 -450 {lab=sig}
N 0 -370 0 -350 {lab=0}
N 140 -430 140 -450 {lab=sig}
N 140 -370 140 -350 {lab=sense}
N 280 -430 280 -450 {lab=sense}
N 280 -370 280 -350 {lab=0}
N 640 -680 640 -700 {lab=vdd}
N 640 -440 640 -420 {lab=0}
N 520 -600 500 -600 {lab=sense}
N 520 -560 500 -560 {lab=idac}
N 520 -520 500 -520 {lab=ibias}
N 760 -580 780 -580 {lab=outp}
N 760 -540 780 -540 {lab=outn}
N 900 -590 900 -610 {lab=outp}
N 900 -530 900 -510 {lab=0}
N 1020 -590 1020 -610 {lab=outn}
N 1020 -530 1020 -510 {lab=0}
N 0 -90 0 -110 {lab=vb}
N 0 -30 0 -10 {lab=dref}
N 200 -90 200 -110 {lab=dref}
N 200 -60 290 -60 {lab=0}
N 200 90 200 110 {lab=0}
N 200 60 290 60 {lab=0}
N 200 -30 200 0 {lab=drefm}
N 200 0 200 30 {lab=drefm}
N 200 0 240 0 {lab=drefm}
N 420 -90 420 -110 {lab=vb}
N 420 -30 420 -10 {lab=dcas}
N 520 -10 520 -30 {lab=dcd}
N 520 50 520 70 {lab=0}
N 520 20 610 20 {lab=0}
N 820 -130 820 -150 {lab=idac}
N 820 20 910 20 {lab=0}
N 820 170 820 190 {lab=0}
N 820 140 910 140 {lab=0}
N 820 -70 820 -40 {lab=dpin}
N 820 -40 820 -10 {lab=dpin}
N 820 -40 860 -40 {lab=dpin}
N 820 50 820 80 {lab=dos}
N 820 80 820 110 {lab=dos}
N 820 80 860 80 {lab=dos}
N 1200 -690 1200 -710 {lab=vb}
N 1200 -660 1290 -660 {lab=vb}
N 1200 -510 1200 -490 {lab=0}
N 1200 -630 1200 -600 {lab=bref}
N 1200 -600 1200 -570 {lab=bref}
N 1200 -600 1240 -600 {lab=bref}
N 1460 -690 1460 -710 {lab=vb}
N 1460 -660 1550 -660 {lab=vb}
N 1460 -510 1460 -490 {lab=ibias}
N 1460 -630 1460 -600 {lab=bo}
N 1460 -600 1460 -570 {lab=bo}
N 1460 -600 1500 -600 {lab=bo}
C {devices/vsource.sym} 0 -660 0 0 {name=vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 0 -710 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -610 0 1 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} 140 -660 0 0 {name=vbench value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 140 -710 0 1 {name=l3 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 140 -610 0 1 {name=l4 sig_type=std_logic lab=0}
C {devices/vsource.sym} 0 -400 0 0 {name=vsig value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 0 -450 0 1 {name=l5 sig_type=std_logic lab=sig}
C {devices/lab_pin.sym} 0 -350 0 1 {name=l6 sig_type=std_logic lab=0}
C {devices/res.sym} 140 -400 0 0 {name=rsensor value="30 noisy=0" m=1}
C {devices/lab_pin.sym} 140 -450 0 1 {name=l7 sig_type=std_logic lab=sig}
C {devices/lab_pin.sym} 140 -350 0 1 {name=l8 sig_type=std_logic lab=sense}
C {devices/capa.sym} 280 -400 0 0 {name=csense value=2p m=1}
C {devices/lab_pin.sym} 280 -450 0 1 {name=l9 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 280 -350 0 1 {name=l10 sig_type=std_logic lab=0}
C {sg13g2/read_stage.sym} 640 -560 0 0 {name=xdut}
C {devices/lab_pin.sym} 640 -700 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -420 0 1 {name=l12 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 500 -600 0 0 {name=l13 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 500 -560 0 0 {name=l14 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 500 -520 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 780 -580 0 1 {name=l16 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 -540 0 1 {name=l17 sig_type=std_logic lab=outn}
C {devices/capa.sym} 900 -560 0 0 {name=cloadp value=0.5p m=1}
C {devices/lab_pin.sym} 900 -610 0 1 {name=l18 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 900 -510 0 1 {name=l19 sig_type=std_logic lab=0}
C {devices/capa.sym} 1020 -560 0 0 {name=cloadn value=0.5p m=1}
C {devices/lab_pin.sym} 1020 -610 0 1 {name=l20 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1020 -510 0 1 {name=l21 sig_type=std_logic lab=0}
C {devices/isource.sym} 0 -60 0 0 {name=iref value="\{idac_set\}"}
C {devices/lab_pin.sym} 0 -110 0 1 {name=l22 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 0 -10 0 1 {name=l23 sig_type=std_logic lab=dref}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -60 0 0 {name=mrc
l=1u
w=10u
ng=1
m=32
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -110 0 1 {name=l24 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 160 -60 0 0 {name=l25 sig_type=std_logic lab=dcas}
C {devices/lab_pin.sym} 290 -60 0 1 {name=l26 sig_type=std_logic lab=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 60 0 0 {name=mr
l=4u
w=10u
ng=1
m=32
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 160 60 0 0 {name=l27 sig_type=std_logic lab=mg}
C {devices/lab_pin.sym} 200 110 0 1 {name=l28 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 290 60 0 1 {name=l29 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 240 0 0 1 {name=l30 sig_type=std_logic lab=drefm}
C {devices/isource.sym} 420 -60 0 0 {name=icasd value="30u"}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l31 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l32 sig_type=std_logic lab=dcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 20 0 0 {name=mcd
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l33 sig_type=std_logic lab=dcd}
C {devices/lab_pin.sym} 480 20 0 0 {name=l34 sig_type=std_logic lab=dcd}
C {devices/lab_pin.sym} 520 70 0 1 {name=l35 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 610 20 0 1 {name=l36 sig_type=std_logic lab=0}
C {devices/vsource.sym} 820 -100 0 0 {name=vprobe value=0 savecurrent=false}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l37 sig_type=std_logic lab=idac}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 20 0 0 {name=moc
l=1u
w=10u
ng=1
m=32
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 780 20 0 0 {name=l38 sig_type=std_logic lab=dcas}
C {devices/lab_pin.sym} 910 20 0 1 {name=l39 sig_type=std_logic lab=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 140 0 0 {name=mo
l=4u
w=10u
ng=1
m=32
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 780 140 0 0 {name=l40 sig_type=std_logic lab=mg}
C {devices/lab_pin.sym} 820 190 0 1 {name=l41 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 910 140 0 1 {name=l42 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 860 -40 0 1 {name=l43 sig_type=std_logic lab=dpin}
C {devices/lab_pin.sym} 860 80 0 1 {name=l44 sig_type=std_logic lab=dos}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -660 0 0 {name=mbr
l=1u
w=10u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -660 0 0 {name=l45 sig_type=std_logic lab=bref}
C {devices/lab_pin.sym} 1200 -710 0 1 {name=l46 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1290 -660 0 1 {name=l47 sig_type=std_logic lab=vb}
C {devices/isource.sym} 1200 -540 0 0 {name=ibref value="\{idac_set/4\}"}
C {devices/lab_pin.sym} 1200 -490 0 1 {name=l48 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1240 -600 0 1 {name=l49 sig_type=std_logic lab=bref}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -660 0 0 {name=mbo
l=1u
w=10u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -660 0 0 {name=l50 sig_type=std_logic lab=bref}
C {devices/lab_pin.sym} 1460 -710 0 1 {name=l51 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1550 -660 0 1 {name=l52 sig_type=std_logic lab=vb}
C {devices/vsource.sym} 1460 -540 0 0 {name=vbprobe value=0 savecurrent=false}
C {devices/lab_pin.sym} 1460 -490 0 1 {name=l53 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1500 -600 0 1 {name=l54 sig_type=std_logic lab=bo}
C {devices/code_shown.sym} 1700 -740 0 0 {name=control only_toplevel=false value=".param idac_set=2.68056e-05
* Iteration limits by count, so a run that cannot converge stops on its own. gmin and
* source stepping stay dynamic (the default): ten fixed gmin steps fail at fast_cold
.options itl1=100 itl2=50 itl4=10
* KLU factors the extracted netlist several times faster; ngspice has no .noise with it
.options klu
.nodeset v(xdut.gate)=0.43 v(xdut.cas)=0.87 v(xdut.d2)=0.34 v(outn)=0.85 v(outp)=0.85
.control
set num_threads=1
ac lin 1 10e6 10e6
let signal_db = db(v(outp)-v(outn))
alter vsig acmag=0
alter vdd acmag=1
ac lin 1 10e6 10e6
let supply_db = db(v(outp)-v(outn))
let psrr_10meg_db = ac1.signal_db - supply_db
echo \\"psrr_10meg_db = $&psrr_10meg_db\\"
.endc
"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 20 0 0 {name=mf
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -10 0 1 {name=l60 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1040 20 0 0 {name=l61 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 1080 20 0 1 {name=l62 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1080 50 0 1 {name=l63 sig_type=std_logic lab=mg}
C {devices/isource.sym} 1220 60 0 0 {name=imf value="\{idac_set\}"}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l64 sig_type=std_logic lab=mg}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l65 sig_type=std_logic lab=0}
C {sg13g2_pr/rppd.sym} 1340 60 0 0 {name=rcd
w=1u
l=4u
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l66 sig_type=std_logic lab=dcas}
C {devices/lab_pin.sym} 1340 90 0 1 {name=l67 sig_type=std_logic lab=dcd}
T {The cascode gates sit one resistor drop above a diode matched to the cascodes, so the mirror keeps a drop of about 0.2 V at every corner.} -60 260 0 0 0.3 0.3 {}
C {devices/capa.sym} 1460 60 0 0 {name=cdref value=50p m=1}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l68 sig_type=std_logic lab=dref}
C {devices/lab_pin.sym} 1460 90 0 1 {name=l69 sig_type=std_logic lab=0}
T {The mirror gates hang on a follower, so the reference's cascode stays in saturation at 1.08 V.} -60 230 0 0 0.3 0.3 {}
