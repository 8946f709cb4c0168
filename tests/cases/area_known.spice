* Area test block with one of each device
.subckt area_known a b vdd vss
xmn a b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.5p as=0.5p pd=3u ps=3u
xcplate a vss cap_cmim w=10u l=5u
xres a b vss rppd w=1u l=10u
cwire a vss 2f $ estimate
xpair1 a b vdd area_inner
xpair2 b a vdd area_inner
xinv b a vdd vss sg13g2_inv_1
.ends area_known

.subckt area_inner a b vdd
xmp a b vdd vdd sg13_lv_pmos
+ w=1u l=1u ng=1 ad=0.25p as=0.25p pd=1.5u ps=1.5u
.ends area_inner
