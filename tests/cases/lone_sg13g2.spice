* one sg13_lv_nmos, one rppd and one cap_cmim at tt, for the PSP and R3 mapping tests
vd d 0 0.6
vg g 0 0.7
vs s 0 0.2
xm2 d g s 0 sg13_lv_nmos w=10u l=0.3u ng=1 m=4
vr a 0 0.3
xr2 a 0 0 rppd w=2u l=10u m=3
xc1 a 0 cap_cmim w=20u l=20u m=2
.end
