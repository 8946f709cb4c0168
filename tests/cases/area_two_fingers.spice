* Area test block, one MOS of two fingers
.subckt area_two_fingers d g s
xm d g s s sg13_lv_nmos w=4u l=0.13u ng=2 ad=1p as=1p pd=6u ps=6u
.ends area_two_fingers
