* StrongARM comparator, PMOS input
.subckt comparator inp inn clkc outp outn vdd vss

* clock inversion
xmclkp clkb clkc vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ falls on tail and reset gates, about 15 fF, in 50 ps
xmclkn clkb clkc vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ reset edge, half the pull-up

* tail switch
xmtail tail clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 56 mV at 0.45 V, ss_cold, and degenerates the pair at 0.02 V

* input pair, own n-well on the tail
xmip1 xp inp tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ nine units a side average the length mismatch
xmip2 xp inp tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ short channel for the highest threshold
xmip3 xp inp tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 9 um total, 14 fF when decided, 15.5 fF at ff_cold
xmip4 xp inp tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pair unit
xmip5 xp inp tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pair unit
xmip6 xp inp tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pair unit
xmip7 xp inp tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pair unit
xmip8 xp inp tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pair unit
xmip9 xp inp tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pair unit
xmin1 xn inn tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pair unit
xmin2 xn inn tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pair unit
xmin3 xn inn tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pair unit
xmin4 xn inn tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pair unit
xmin5 xn inn tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pair unit
xmin6 xn inn tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pair unit
xmin7 xn inn tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pair unit
xmin8 xn inn tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pair unit
xmin9 xn inn tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pair unit

* integration capacitors, large while the x nodes are low
* They lengthen the integration before the pair leaves saturation, which
* at 0.02 V common mode happens near 0.55 V on the x nodes.
xmcxp xp vdd xp vss sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ about 45 fF, cuts the latch share of the offset at 0.02 V by three
xmcxn xn vdd xn vss sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ matches xmcxp

* cross-coupled latch
xmlp1 latp latn xp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ short channel, high threshold, turns on late
xmlp2 latp latn xp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ second unit averages the length mismatch
xmln1 latn latp xn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches xmlp1
xmln2 latn latp xn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches xmlp2
xmnp latp latn vss vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ regeneration, its offset share is below 0.02 mV per mV
xmnn latn latp vss vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches xmnp

* reset and equalizer
xmrxp xp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ clears 50 fF well inside the reset time
xmrxn xn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches xmrxp
xmrlp latp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, latch node load
xmrln latn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches xmrlp
xmeq latp clkb latn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ equalizer, removes the last decision

* first inverters, raised threshold
* Both latch nodes rise together at near-zero input before the NMOS pair
* regenerates, so these trip only well above that common-mode rise.
xmhpp outpb latn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ strong pull-up against the weak stack
xmhpn1 outpb latn stackp vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak stacked pull-down raises the threshold
xmhpn2 stackp latn vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ second of the stack
xmhnp outnb latp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ matches xmhpp
xmhnn1 outnb latp stackn vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ matches xmhpn1
xmhnn2 stackn latp vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ matches xmhpn2

* output inverters
xmopp outp outpb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives NOR, flip-flop and wire, about 15 fF
xmopn outp outpb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ half the pull-up, fall is not timed
xmonp outn outnb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ matches xmopp
xmonn outn outnb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ matches xmopn

* wire load estimates
cwtail tail vss 3f $ estimate
cwxp xp vss 1.5f $ estimate
cwxn xn vss 1.5f $ estimate
cwlatp latp vss 1.5f $ estimate
cwlatn latn vss 1.5f $ estimate
cwclkb clkb vss 3f $ estimate
.ends comparator
