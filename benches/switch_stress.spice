Bootstrapped switch device voltages with the DAC load
.include sources.spice
.include ../circuits/clock_buffer.spice
.include ../circuits/bootstrap_switch.spice
.include ../circuits/sar_dac.spice
.include ../circuits/comparator.spice
.include ../circuits/vdd_decap.spice
.include ../circuits/ref_decap.spice

* Turn on the kit's device-voltage check
* SWSOA must be set after the model library, whose own .param SWSOA=0 wins
* otherwise. signoff puts the library ahead of the deck, so any deck line will do.
.param SWSOA=1

* Feed supplies, reference, clock and input
* The input is the one of switch_thd. Its peaks fall inside the track phases
* of periods 7 to 11, on alternate sides, so 1.2 us reaches the extremes of
* the whole 12.8 us record.
* The run powers up from zero, as switch_thd does, because the hold rails
* have no operating point of their own. The clock stays low until 80 ns, so
* its first edge comes after the supply ramp and the pin's 1 nH doesn't ring
* the buffer at power-up. Every later edge is the one of switch_thd.
xsupply vdd 0 supply_source level={vdd} ramp=2n
xreference vref 0 reference_source level={vref} ramp=2n
xclock clk 0 clock_source level={vdd} period=100n high=25n delay=80n
xinput vinp vinn 0 sine_input cm=0.45 amplitude=0.9 freq={61/128*10meg}

* Build the sampling network with its loads
xbuffer clk clks clksb vdd 0 clock_buffer
xswitchp vinp topp clks clksb vdd 0 bootstrap_switch
xswitchn vinn topn clks clksb vdd 0 bootstrap_switch
xdac topp topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref 0 sar_dac
xcomparator topp topn 0 outp outn vdd 0 comparator
xvdddecap vdd 0 vdd_decap
xrefdecap vref 0 ref_decap

* Load the clocks and comparator outputs, estimates
clogicclks clks 0 30f
clogicclksb clksb 0 10f
cloadp outp 0 10f
cloadn outn 0 10f

* Overstress a lone sentinel device for 2 ns, so that a run without the check fails
* Keep it after the circuit. Placed ahead of it, the device order alone made
* the operating point fail at ss_cold (gmin and source stepping, then a
* transient op with timestep too small).
vsentinel sentinel 0 pwl(0 1.7 1n 1.7 2n 0)
xmsentinel 0 sentinel 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ smallest device, its lines only prove the check

.control
* Keep the nodes of every switch and clock buffer device
save v(clk) v(clks) v(clksb) v(vdd) v(vinp) v(vinn) v(topp) v(topn) v(xbuffer.clkbar) v(xbuffer.clkmid)
+ v(xswitchp.gate) v(xswitchp.boost_top) v(xswitchp.boost_bottom) v(xswitchp.control) v(xswitchp.kickdrive) v(xswitchp.kick) v(xswitchp.guard) v(xswitchp.release)
+ v(xswitchp.releasemid) v(xswitchp.releasestack) v(xswitchp.releasecut) v(xswitchp.negtrack) v(xswitchp.negtrack_b) v(xswitchp.trackcut) v(xswitchp.trackcut_b) v(xswitchp.neghold)
+ v(xswitchp.neghold_b) v(xswitchp.holdcut) v(xswitchp.holdcut_b) v(xswitchp.holdmid) v(xswitchp.holdcutmid) v(xswitchp.vneg) v(xswitchp.pump) v(xswitchp.pumpdrive)
+ v(xswitchp.early) v(xswitchp.late) v(xswitchp.trackearly_b) v(xswitchp.tracklate) v(xswitchp.trackslow_b) v(xswitchp.trackslow) v(xswitchp.holdlate) v(xswitchp.holdlate_b)
+ v(xswitchp.latestack)
+ v(xswitchn.gate) v(xswitchn.boost_top) v(xswitchn.boost_bottom) v(xswitchn.control) v(xswitchn.kickdrive) v(xswitchn.kick) v(xswitchn.guard) v(xswitchn.release)
+ v(xswitchn.releasemid) v(xswitchn.releasestack) v(xswitchn.releasecut) v(xswitchn.negtrack) v(xswitchn.negtrack_b) v(xswitchn.trackcut) v(xswitchn.trackcut_b) v(xswitchn.neghold)
+ v(xswitchn.neghold_b) v(xswitchn.holdcut) v(xswitchn.holdcut_b) v(xswitchn.holdmid) v(xswitchn.holdcutmid) v(xswitchn.vneg) v(xswitchn.pump) v(xswitchn.pumpdrive)
+ v(xswitchn.early) v(xswitchn.late) v(xswitchn.trackearly_b) v(xswitchn.tracklate) v(xswitchn.trackslow_b) v(xswitchn.trackslow) v(xswitchn.holdlate) v(xswitchn.holdlate_b)
+ v(xswitchn.latestack)
tran 0.1n 1.2u 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(clk) v(clks) v(clksb) v(vdd) v(vinp) v(vinn) v(topp) v(topn) v(xbuffer.clkbar) v(xbuffer.clkmid)
+ v(xswitchp.gate) v(xswitchp.boost_top) v(xswitchp.boost_bottom) v(xswitchp.control) v(xswitchp.kickdrive) v(xswitchp.kick) v(xswitchp.guard) v(xswitchp.release)
+ v(xswitchp.releasemid) v(xswitchp.releasestack) v(xswitchp.releasecut) v(xswitchp.negtrack) v(xswitchp.negtrack_b) v(xswitchp.trackcut) v(xswitchp.trackcut_b) v(xswitchp.neghold)
+ v(xswitchp.neghold_b) v(xswitchp.holdcut) v(xswitchp.holdcut_b) v(xswitchp.holdmid) v(xswitchp.holdcutmid) v(xswitchp.vneg) v(xswitchp.pump) v(xswitchp.pumpdrive)
+ v(xswitchp.early) v(xswitchp.late) v(xswitchp.trackearly_b) v(xswitchp.tracklate) v(xswitchp.trackslow_b) v(xswitchp.trackslow) v(xswitchp.holdlate) v(xswitchp.holdlate_b)
+ v(xswitchp.latestack)
+ v(xswitchn.gate) v(xswitchn.boost_top) v(xswitchn.boost_bottom) v(xswitchn.control) v(xswitchn.kickdrive) v(xswitchn.kick) v(xswitchn.guard) v(xswitchn.release)
+ v(xswitchn.releasemid) v(xswitchn.releasestack) v(xswitchn.releasecut) v(xswitchn.negtrack) v(xswitchn.negtrack_b) v(xswitchn.trackcut) v(xswitchn.trackcut_b) v(xswitchn.neghold)
+ v(xswitchn.neghold_b) v(xswitchn.holdcut) v(xswitchn.holdcut_b) v(xswitchn.holdmid) v(xswitchn.holdcutmid) v(xswitchn.vneg) v(xswitchn.pump) v(xswitchn.pumpdrive)
+ v(xswitchn.early) v(xswitchn.late) v(xswitchn.trackearly_b) v(xswitchn.tracklate) v(xswitchn.trackslow_b) v(xswitchn.trackslow) v(xswitchn.holdlate) v(xswitchn.holdlate_b)
+ v(xswitchn.latestack)

* Check that both sides reached both ends of the input
meas tran vinp_max max v(vinp)
meas tran vinp_min min v(vinp)
meas tran vinn_max max v(vinn)
meas tran vinn_min min v(vinn)
print vinp_max vinp_min vinn_max vinn_min
.endc
.end
