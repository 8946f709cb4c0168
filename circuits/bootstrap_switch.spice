* Bootstrapped sampling switch
.subckt bootstrap_switch vin vout clks clksb vdd vss

* Sample onto the top plate
xmsample vin gate vout vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.59p as=4.59p pd=30.06u ps=30.06u $ Ron below 60 ohm at ss_cold with 0.97 V of boost
xcboost boost_top boost_bottom cap_cmim w=20u l=20u $ about 600 fF, ten times the track-phase load on boost_top
xminput boost_bottom gate vin vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.02p as=1.02p pd=7.02u ps=7.02u $ settles the bottom plate to vin early in track
xcsettle boost_bottom vss cap_cmim w=11.5u l=11.5u $ 200 fF takes the gate charge at turn-off, so the bottom plate rises 0.15 V, not 0.4 V

* Drive the gate from the boost capacitor
* The driver floats on the boost capacitor. At turn-off it drops the gate to
* the bottom plate, still at vin, before the plate is grounded, so no device
* sees more than the boost while boost_top is at vin plus the boost.
xmdrive gate control boost_top boost_top sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.765p as=0.765p pd=5.52u ps=5.52u $ charges the 45 fF gate within 1 ns, small to keep control light
xmrelease gate control boost_bottom vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.02p as=1.02p pd=7.02u ps=7.02u $ drops the gate to the bottom plate within 100 ps at ss_cold
xmpullup control gate boost_top boost_top sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ latches control high once the gate falls, weak so track can start at ss_cold
xmkeeper control gate boost_bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, so the turn-off kick overrides it

* Kick control up at turn-off, pull it down at track start
* The kick driver falls fast and rises slowly, so that xmrearm can hold kick
* at boost_top while the driver comes back up at the start of track.
xmkickn kickdrive clksb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.51p as=0.51p pd=4.02u ps=4.02u $ 55 fF falls within 40 ps
xmkickp kickdrive clksb vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ rises over about 1 ns
xckick kick kickdrive cap_cmim w=6u l=6u $ about 55 fF against 15 fF, drops kick by 0.75 vdd and no further than 1.32 V
xmkick control kick boost_top boost_top sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u $ lifts control within 30 ps, a fast turn-off keeps the sampling instant from moving with vin
xmarm kick control boost_top boost_top sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parks kick at boost_top during track
xmrearm kick gate boost_top boost_top sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parks kick at boost_top in hold, so the rising driver cannot lift it above boost_top
xmguard control vdd guard vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.51p as=0.51p pd=4.02u ps=4.02u $ cascode, control reaches 2.2 V
xmstart guard clks boost_bottom vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.51p as=0.51p pd=4.02u ps=4.02u $ pulls control to the grounded bottom plate when track starts, overrides xmpullup

* Hold the gate at the bottom plate
xmholdcas gate vdd holdmid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cascode, the gate reaches 2.2 V
xmhold holdmid clksb boost_bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ to the bottom plate, so the cascode sees at most the boost

* Recharge the boost capacitor
xmcharge vdd gate boost_top boost_top sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ recharges 600 fF within 5 ns
xmground boost_bottom late vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.02p as=1.02p pd=7.02u ps=7.02u $ recharges 600 fF within 5 ns

* Delay the bottom-plate ground until the gate has left the input, to avoid
* pulling charge out of vin before the sample is taken. It also lets go late
* when track starts, so the bottom plate can't be pulled below ground while
* the gate shares charge with boost_top.
xmdelayn1 early clksb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, into 12 fF for about 80 ps
xmdelayp1 early clksb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ weak, into 12 fF for about 80 ps
xcearly early vss cap_cmim w=2.8u l=2.8u $ 12 fF, large against the Miller charge of the clksb edge
xmdelayn2 late early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, into 12 fF for about 80 ps
xmdelayp2 late early vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ weak, into 12 fF for about 80 ps
xclate late vss cap_cmim w=2.8u l=2.8u $ 12 fF with the gate of xmground

* Add estimated wire loads
cwiregate gate vss 5f $ estimate
cwiretop boost_top vss 5f $ estimate, with the wells of the PMOS devices on boost_top
cwirebottom boost_bottom vss 10f $ estimate, with the Metal5 plate to substrate
cwirecontrol control vss 2f $ estimate
cwirekick kick vss 1f $ estimate
cwirekickdrive kickdrive vss 1f $ estimate
cwirein vin vss 5f $ estimate
cwireout vout vss 5f $ estimate
.ends bootstrap_switch
