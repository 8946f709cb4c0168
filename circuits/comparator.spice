* Two-stage dynamic comparator, PMOS input
.subckt comparator inp inn clkc outp outn vdd vss

* clock inversion
xmclkp clkb clkc vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives the tail and drain-reset gates
xmclkn clkb clkc vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ reset edge, half the pull-up

* tail switch
xmtail tail clkb vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u $ switch only, 1.4 um pays back the larger latch input load at ss_hot

* input pair, own n-well on the tail
xmip1 xp inp tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ nine units a side average the length mismatch
xmip2 xp inp tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ short channel for the highest threshold
xmip3 xp inp tail tail sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 9 um total keeps the input below 20 fF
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

* drain reset
xmrxp xp clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ turns the latch inputs off early in reset so the precharge wins
xmrxn xn clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches xmrxp

* latch inputs
xmgp1 dp xp vss vss sg13_lv_nmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ wide and short, so dp falls at a lower x level, where the pair still gains at 0.02 V
xmgp2 dp xp vss vss sg13_lv_nmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ six units a side average the length mismatch
xmgp3 dp xp vss vss sg13_lv_nmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 9.6 um2 a side for the threshold mismatch
xmgp4 dp xp vss vss sg13_lv_nmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ latch input unit
xmgp5 dp xp vss vss sg13_lv_nmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ latch input unit
xmgp6 dp xp vss vss sg13_lv_nmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ latch input unit
xmgn1 dn xn vss vss sg13_lv_nmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches xmgp1
xmgn2 dn xn vss vss sg13_lv_nmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches xmgp2
xmgn3 dn xn vss vss sg13_lv_nmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches xmgp3
xmgn4 dn xn vss vss sg13_lv_nmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches xmgp4
xmgn5 dn xn vss vss sg13_lv_nmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches xmgp5
xmgn6 dn xn vss vss sg13_lv_nmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches xmgp6

* cross-coupled latch
xmnp1 latp latn dp vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ short for fast regeneration, the winner recovers sooner
xmnn1 latn latp dn vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches xmnp1
xmnp2 latp latn dp vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ second unit averages the length mismatch
xmnn2 latn latp dn vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches xmnp2
xmpp1 latp latn vdd vdd sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 0.2 um halves its length-mismatch share against 0.13 um
xmpn1 latn latp vdd vdd sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ matches xmpp1
xmpp2 latp latn vdd vdd sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ second unit averages the length mismatch
xmpn2 latn latp vdd vdd sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ matches xmpp2

* precharge and equalizer
xmsp1 latp clkc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ latch node precharge, sets the reset time
xmsn1 latn clkc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches xmsp1
xmsp2 latp clkc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two units average the length mismatch
xmsn2 latn clkc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches xmsp2
xmsdp dp clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ input drain precharge
xmsdn dn clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches xmsdp
xmeq latp clkc latn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ equalizer, removes the last decision

* first inverters, each sourced from the other latch node
* Both latch nodes dip together at near-zero input before the latch
* regenerates. Each first inverter draws its pull-up from the other
* latch node, so it can rise only once that node has recovered, and
* outp and outn can never be high together.
xmhpp decp latn latp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sourced from the other latch node
xmhpn decp latn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds decp low in reset, fast reset edge
xmhnp decn latp latn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches xmhpp
xmhnn decn latp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches xmhpn

* second inverters
xmbpp decpb decp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u $ small load on the first stage
xmbpn decpb decp vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u $ fast fall, its edge is timed
xmbnp decnb decn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u $ matches xmbpp
xmbnn decnb decn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u $ matches xmbpn

* output inverters
xmopp outp decpb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives NOR, flip-flop and wire, about 15 fF
xmopn outp decpb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ half the pull-up, fall is not timed
xmonp outn decnb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ matches xmopp
xmonn outn decnb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ matches xmopn

* wire load estimates
cwtail tail vss 3f $ estimate
cwxp xp vss 1.5f $ estimate
cwxn xn vss 1.5f $ estimate
cwdp dp vss 1f $ estimate
cwdn dn vss 1f $ estimate
cwlatp latp vss 1.5f $ estimate
cwlatn latn vss 1.5f $ estimate
cwclkb clkb vss 3f $ estimate
.ends comparator
