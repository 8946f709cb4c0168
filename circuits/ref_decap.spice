* Reference decoupling
.subckt ref_decap vref vss

* NMOS gate capacitors, 12.4 fF/um2 at 0.9 V, 44.6 pF in all
xm1 vss vref vss vss sg13_lv_nmos w=200u l=2u ng=20 ad=40p as=40p pd=440u ps=440u $ 10 um fingers of 2 um length keep the channel RC near 10 ps
xm2 vss vref vss vss sg13_lv_nmos w=200u l=2u ng=20 ad=40p as=40p pd=440u ps=440u $ nine equal sections give 30 to 60 pF at every corner
xm3 vss vref vss vss sg13_lv_nmos w=200u l=2u ng=20 ad=40p as=40p pd=440u ps=440u
xm4 vss vref vss vss sg13_lv_nmos w=200u l=2u ng=20 ad=40p as=40p pd=440u ps=440u
xm5 vss vref vss vss sg13_lv_nmos w=200u l=2u ng=20 ad=40p as=40p pd=440u ps=440u
xm6 vss vref vss vss sg13_lv_nmos w=200u l=2u ng=20 ad=40p as=40p pd=440u ps=440u
xm7 vss vref vss vss sg13_lv_nmos w=200u l=2u ng=20 ad=40p as=40p pd=440u ps=440u
xm8 vss vref vss vss sg13_lv_nmos w=200u l=2u ng=20 ad=40p as=40p pd=440u ps=440u
xm9 vss vref vss vss sg13_lv_nmos w=200u l=2u ng=20 ad=40p as=40p pd=440u ps=440u
.ends ref_decap
