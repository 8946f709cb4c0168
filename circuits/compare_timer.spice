* Compare timer, ready detector and clock
.subckt compare_timer outp outn en ready clkc vdd vss

* ready detector
xmrp1 readymid outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stacked pull-up, ready rise ends the reset
xmrp2 ready outn readymid vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xmrp1
xmrn1 ready outp vss vss sg13_lv_nmos w=0.4u l=0.15u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ weak, so outp leads the falling ready by 0.3 ns at ff_cold
xmrn2 ready outn vss vss sg13_lv_nmos w=0.4u l=0.15u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ matches xmrn1

* inverted ready and enable
xmibp readyb ready vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=6.68u $ fast rise starts the falling clock
xmibn readyb ready vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u $ its fall is hidden by the delay
xmiep enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u $ en moves once per conversion
xmien enb en vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.14p as=0.14p pd=1.48u ps=1.48u $ en moves once per conversion

* settling delay, fast reset to vdd and slow discharge of the timing node
* The node is sensed near the NMOS threshold rather than at half supply.
* That threshold rises at the slow corners and is a larger part of a low
* supply, so the sensed level moves against the slower resistor and gates.
xmdp timing ready vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u $ recharges 150 fF to 99% within the 0.25 ns ready-low pulse at ff_cold
xmdn sink ready vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ small beside the resistor
xrdelay timing sink vss rppd w=0.5u l=36u $ about 19 kohm, 2.5 ns at ss_cold leaves 3 ns of settling after the driver edge
xmcap vss timing vss vss sg13_lv_nmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ about 150 fF, thin oxide at ff offsets the low rppd

* timing detector, ratioed near the NMOS threshold
xmtn elapsed timing vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ strong against the load, trips near Vtn
xmtp elapsed vss vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u $ weak load, a few uA while the node is high
xmt2p elapsedb elapsed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ squares the slow detector edge
xmt2n elapsedb elapsed vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fast fall starts the compare

* clock gate, clkc = en and ready and elapsed
xmgp1 gate1 enb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=6.68u $ three-high stack drives the comparator clock
xmgp2 gate2 elapsedb gate1 vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=6.68u $ same as xmgp1
xmgp3 clkc readyb gate2 vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=6.68u $ same as xmgp1
xmgn1 clkc enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ en stops the loop, not timed
xmgn2 clkc elapsedb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ elapsedb rises only while readyb holds clkc low
xmgn3 clkc readyb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ short falling path into the comparator clock

* wire load estimates
cwready ready vss 3f $ estimate
cwtiming timing vss 1f $ estimate
cwclkc clkc vss 4f $ estimate
.ends compare_timer
