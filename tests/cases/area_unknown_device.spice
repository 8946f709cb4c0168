* Area test block with a bipolar device
.subckt area_unknown_device c b e
xm c b e e sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xq c b e npn13G2 Nx=1
.ends area_unknown_device
