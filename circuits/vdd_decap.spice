* Supply decoupling
.subckt vdd_decap vdd vss

* Direct section, 10 pF, holds the latch current spikes
xmd1 vss vdd vss vss sg13_lv_nmos w=400u l=2u ng=40 ad=80p as=80p pd=880u ps=880u $ 10 um by 2 um fingers, 10 pF at 1.2 V

* Damped section, 140 pF behind about 4 ohm
* The series resistor keeps Q below 1 against the 1 nH of the supply path. Without it the
* macro's own capacitance rings with the bond wire. It is rppd because the kit's rsil
* model stopped whole-circuit transients at ff_cold with timestep too small.
xresr vdd damped vss rppd w=45u l=0.5u $ about 4 ohm, so the 1 nH path peaks by about 1.2 dB (Q near 0.85)
xms1 vss damped vss vss sg13_lv_nmos w=400u l=2u ng=40 ad=80p as=80p pd=880u ps=880u
xms2 vss damped vss vss sg13_lv_nmos w=400u l=2u ng=40 ad=80p as=80p pd=880u ps=880u
xms3 vss damped vss vss sg13_lv_nmos w=400u l=2u ng=40 ad=80p as=80p pd=880u ps=880u
xms4 vss damped vss vss sg13_lv_nmos w=400u l=2u ng=40 ad=80p as=80p pd=880u ps=880u
xms5 vss damped vss vss sg13_lv_nmos w=400u l=2u ng=40 ad=80p as=80p pd=880u ps=880u
xms6 vss damped vss vss sg13_lv_nmos w=400u l=2u ng=40 ad=80p as=80p pd=880u ps=880u
xms7 vss damped vss vss sg13_lv_nmos w=400u l=2u ng=40 ad=80p as=80p pd=880u ps=880u
xms8 vss damped vss vss sg13_lv_nmos w=400u l=2u ng=40 ad=80p as=80p pd=880u ps=880u
xms9 vss damped vss vss sg13_lv_nmos w=400u l=2u ng=40 ad=80p as=80p pd=880u ps=880u
xms10 vss damped vss vss sg13_lv_nmos w=400u l=2u ng=40 ad=80p as=80p pd=880u ps=880u
xms11 vss damped vss vss sg13_lv_nmos w=400u l=2u ng=40 ad=80p as=80p pd=880u ps=880u
xms12 vss damped vss vss sg13_lv_nmos w=400u l=2u ng=40 ad=80p as=80p pd=880u ps=880u
xms13 vss damped vss vss sg13_lv_nmos w=400u l=2u ng=40 ad=80p as=80p pd=880u ps=880u
xms14 vss damped vss vss sg13_lv_nmos w=400u l=2u ng=40 ad=80p as=80p pd=880u ps=880u
.ends vdd_decap
