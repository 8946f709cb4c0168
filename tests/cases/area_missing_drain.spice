* Area test block, a MOS without its drain area
.subckt area_missing_drain d g s
xm d g s s sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p pd=2.68u ps=2.68u
.ends area_missing_drain
