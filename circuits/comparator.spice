* StrongARM comparator, PMOS input
.subckt comparator inp inn clkc outp outn vdd vss

* clock inversion
xmclkp clkb clkc vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ tail and reset gates, about 15 fF
xmclkn clkb clkc vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* tail switch
xmtail tail clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ Vsd below 30 mV at 0.45 V, and some degeneration at 0.02 V

* input pair, own n-well on the tail
xmip1 xp inp tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ nine units a side average the length mismatch, below 15 fF when decided
xmip2 xp inp tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip3 xp inp tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip4 xp inp tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip5 xp inp tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip6 xp inp tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip7 xp inp tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip8 xp inp tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip9 xp inp tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmin1 xn inn tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmin2 xn inn tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmin3 xn inn tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmin4 xn inn tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmin5 xn inn tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmin6 xn inn tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmin7 xn inn tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmin8 xn inn tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmin9 xn inn tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* integration capacitors, large while the x nodes are low
xmcxp xp vdd xp vss sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ about 45 fF, falls away above vdd minus Vtn
xmcxn xn vdd xn vss sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* cross-coupled latch
xmlp1 latp latn xp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ short channel for the highest threshold
xmlp2 latp latn xp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmln1 latn latp xn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmln2 latn latp xn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnp latp latn vss vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnn latn latp vss vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reset and equalizer
xmrxp xp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmrxn xn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmrlp latp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmrln latn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmeq latp clkb latn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* first inverters, raised threshold
* Both latch nodes rise together at near-zero input before the NMOS pair
* regenerates, so these trip only well above that common-mode rise.
xmhoutpbp outpb latn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmhoutpbn1 outpb latn stackp vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak stacked pull-down raises the threshold
xmhoutpbn2 stackp latn vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmhoutnbp outnb latp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmhoutnbn1 outnb latp stackn vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmhoutnbn2 stackn latp vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* output inverters
xmooutpp outp outpb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ NOR, flip-flop and wire, about 15 fF
xmooutpn outp outpb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmooutnp outn outnb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmooutnn outn outnb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* wire load estimates
cwtail tail vss 3f $ estimate
cwxp xp vss 1.5f $ estimate
cwxn xn vss 1.5f $ estimate
cwlatp latp vss 1.5f $ estimate
cwlatn latn vss 1.5f $ estimate
cwclkb clkb vss 3f $ estimate
.ends comparator
