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
xmrelease gate release boost_bottom vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.02p as=1.02p pd=7.02u ps=7.02u $ drops the gate to the bottom plate within 100 ps at ss_cold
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

* Release the gate with its own control
* xmrelease must let go in late hold, while control stays high to keep xmdrive
* off, so its gate is kicked up beside control and later pulled to the hold rail.
xmkickrelease release kick boost_top boost_top sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ lifts the 8 fF release node with control
xmreleasecas release vdd releasemid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cascode, release reaches 2.2 V
xmreleasetrack releasemid negtrack releasestack vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ brings release up from the rail at track start and holds it at the bottom plate, as control
xmreleaseclock releasestack clks boost_bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ lets go with clks, before negtrack falls, so it never fights the turn-off kick
xmreleasehold releasemid neghold releasecut vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cuts xmrelease once the bottom plate is grounded
xmreleasecut releasecut clksb vneg vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ lets go with clksb at track start, ahead of neghold

* Hold the gate on the negative rail
* The held switch leaks about 114 nA at fast devices and 125 C with its gate at
* 0 V. With the gate 0.2 V below the top plate it leaks about 2 nA.
xmholdcas gate vdd holdmid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cascode, the gate reaches 2.2 V
xmhold holdmid neghold holdcutmid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ late in hold, after the gate has followed the bottom plate to ground
xmholdclock holdcutmid clksb vneg vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ lets go with clksb at track start, so the boost never drains into the rail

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

* Delay the track clock
* tracklate moves the pump drive after the level shifters. trackslow keeps
* the rail's hold devices off for 1 to 2.5 ns of hold, until the bottom plate
* is grounded, so that the gate's charge goes to ground and not into the rail.
xmtrack1n trackearly_b clks vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, into 12 fF
xmtrack1p trackearly_b clks vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ weak, into 12 fF
xctrack1 trackearly_b vss cap_cmim w=2.8u l=2.8u $ 12 fF, about 0.2 ns
xmtrack2n tracklate trackearly_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, into 12 fF
xmtrack2p tracklate trackearly_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ weak, into 12 fF
xctrack2 tracklate vss cap_cmim w=2.8u l=2.8u $ 12 fF, about 0.2 ns
xmtrack3n trackslow_b tracklate vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ longer channel, into 12 fF
xmtrack3p trackslow_b tracklate vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ longer channel, into 12 fF
xctrack3 trackslow_b vss cap_cmim w=2.8u l=2.8u $ 12 fF
xmtrack4n trackslow trackslow_b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ longer channel, into 12 fF
xmtrack4p trackslow trackslow_b vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ longer channel, into 12 fF
xctrack4 trackslow vss cap_cmim w=2.8u l=2.8u $ 12 fF

* Mark late hold
* holdlate is high from 1 to 2.5 ns after the sampling edge until track starts.
xmlaten1 holdlate clks vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ falls as soon as track starts
xmlaten2 holdlate trackslow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR input
xmlatep1 latestack clks vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NOR, series pair
xmlatep2 holdlate trackslow latestack vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NOR, series pair
xmlateinvn holdlate_b holdlate vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ complement for the level shifter
xmlateinvp holdlate_b holdlate vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ complement for the level shifter

* Shift track and late hold down to the rail
* Every NMOS with a terminal on the rail needs its gate on the rail when off,
* because 0 V on its gate is 0.2 V of forward drive at fast devices and 125 C.
* Each pull-down has an input device in series that turns off with the same
* edge that turns its pull-up on, so the shifters flip without contention at
* ss_cold and draw no crowbar charge from the rail. A cross-coupled PMOS keeps
* each high output at vdd while its input pull-up has let go and the other
* side has not yet risen, because a floating output was kicked up to 1.77 V
* at ff_cold by the other side's rising edge.
xmtrackup negtrack clksb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ lifts 6 fF within 0.1 ns
xmtrackdown negtrack negtrack_b trackcut vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ cross-coupled holder
xmtrackcut trackcut clksb vneg vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ input, off while xmtrackup lifts
xmtrackkeep negtrack negtrack_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ keeper, off once negtrack_b rises
xmtrackupb negtrack_b clks vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ lifts 3 fF within 0.1 ns
xmtrackdownb negtrack_b negtrack trackcut_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ cross-coupled holder
xmtrackcutb trackcut_b clks vneg vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ input, off while xmtrackupb lifts
xmtrackkeepb negtrack_b negtrack vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ keeper, off once negtrack rises
xmholdup neghold holdlate_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ lifts 6 fF within 0.1 ns
xmholddown neghold neghold_b holdcut vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ cross-coupled holder
xmholdcut holdcut holdlate_b vneg vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ input, off while xmholdup lifts
xmholdkeep neghold neghold_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ keeper, off once neghold_b rises
xmholdupb neghold_b holdlate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ lifts 3 fF within 0.1 ns
xmholddownb neghold_b neghold holdcut_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ cross-coupled holder
xmholdcutb holdcut_b holdlate vneg vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ input, off while xmholdupb lifts
xmholdkeepb neghold_b neghold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ keeper, off once neghold rises

* Pump the hold rail
* pump resets to ground in late hold and falls by a fifth of vdd when pumpdrive
* falls in track, so vneg settles near -0.2 vdd less its load and stays within
* 1.6 V of vdd at 1.32 V. Every capacitor on pump and vneg goes to ground,
* because a MOS capacitor to vdd would lift them with the supply ramp and hold
* the gate above ground for the first conversions.
xmdriven pumpdrive tracklate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ moves 0.5 pF within 2 ns
xmdrivep pumpdrive tracklate vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ moves 0.5 pF within 2 ns
xcpump pump pumpdrive cap_cmim w=19.5u l=19.5u $ 0.6 pF
xcdivider pump vss cap_cmim w=39u l=39u $ 2.4 pF, a fifth of vdd on pump and 3 pF to recharge the rail each period
xmpumpreset pump neghold vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.51p as=0.51p pd=4.02u ps=4.02u $ resets 3 pF within 3 ns, also before the first track phase
xmpumptransfer pump negtrack vneg vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.51p as=0.51p pd=4.02u ps=4.02u $ shares 3 pF with the rail within 10 ns
xcrail vneg vss cap_cmim w=43.6u l=43.6u $ 3 pF, steps by about 20 mV when the hold devices switch

* Add estimated wire loads
cwiregate gate vss 5f $ estimate
cwiretop boost_top vss 5f $ estimate, with the wells of the PMOS devices on boost_top
cwirebottom boost_bottom vss 10f $ estimate, with the Metal5 plate to substrate
cwirecontrol control vss 2f $ estimate
cwirekick kick vss 1f $ estimate
cwirekickdrive kickdrive vss 1f $ estimate
cwirein vin vss 5f $ estimate
cwireout vout vss 5f $ estimate
cwirerelease release vss 2f $ estimate
cwirerail vneg vss 10f $ estimate, rail to both hold paths
cwirepump pump vss 5f $ estimate
.ends bootstrap_switch
