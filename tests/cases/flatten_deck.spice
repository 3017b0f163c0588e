* two-level deck for the flattener
vdd vdd 0 1.8
cload out 0 0.5p
xdut vdd 0 in out stage
.subckt stage VDD VSS IN OUT
XM1 OUT IN mid VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 nrd='0.14 / W'
+ mult=4 m=4
XR1 VDD OUT VSS sky130_fd_pr__res_high_po W=5.73 L=20 mult=8 m=8
xinner mid VSS inner
.ends
.subckt inner a b
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2 m=2
r5 a b 1k
.ends
.control
op
print v(out)
.endc
.end
