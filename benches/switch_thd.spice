Bootstrapped switch distortion with the DAC load
.include sources.spice
.include ../circuits/clock_buffer.spice
.include ../circuits/bootstrap_switch.spice
.include ../circuits/sar_dac.spice
.include ../circuits/comparator.spice
.include ../circuits/vdd_decap.spice
.include ../circuits/ref_decap.spice

* Feed supplies, reference, clock and input
* The run powers up from zero, because the hold rails have no operating
* point of their own. The clock starts high, so the first hold ends at 105 ns
* and the record starts in the second.
xsupply vdd 0 supply_source level={vdd} ramp=2n
xreference vref 0 reference_source level={vref} ramp=2n
xclock clk 0 clock_source level={vdd} period=100n high=25n delay=-20n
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

.control
save v(clk) v(vinp) v(vinn) v(topp) v(topn) v(xinput.rawp) v(clks) v(clksb) v(vdd)
+ v(xswitchp.gate) v(xswitchp.boost_top) v(xswitchp.boost_bottom) v(xswitchp.control) v(xswitchp.kick)
+ v(xswitchp.guard) v(xswitchp.holdmid) v(xswitchp.early) v(xswitchp.late) v(xswitchp.kickdrive)
+ v(xswitchn.gate) v(xswitchn.boost_top) v(xswitchn.boost_bottom) v(xswitchn.control) v(xswitchn.kick)
+ v(xswitchn.guard) v(xswitchn.holdmid) v(xswitchn.early) v(xswitchn.late) v(xswitchn.kickdrive)
* Cap the step at 1 ns, not 0.1 ns. Gear's own step control resolves the
* edges, and the held samples moved by at most 24 uV at ss_cold.
tran 0.1n 12.82u 0 1n uic

* Measure Ron near full scale from the source resistor current in one track phase
let switch_v = v(vinp) - v(topp)
let source_v = v(xinput.rawp) - v(vinp)
meas tran switch_drop avg switch_v from=490n to=500n
meas tran source_drop avg source_v from=490n to=500n
let ron_ohm = 50 * switch_drop / source_drop
print ron_ohm

* Find the largest device voltages over the whole run
define worst(old, new) old + (new gt old) * (new - old)
let max_vgs_v = 0
let max_vgd_v = 0
let max_vds_v = 0
foreach side p n
  let vin = v(vin$side)
  let vout = v(top$side)
  let gate = v(xswitch{$side}.gate)
  let top = v(xswitch{$side}.boost_top)
  let bottom = v(xswitch{$side}.boost_bottom)
  let control = v(xswitch{$side}.control)
  let kick = v(xswitch{$side}.kick)
  let guard = v(xswitch{$side}.guard)
  let holdmid = v(xswitch{$side}.holdmid)
  let early = v(xswitch{$side}.early)
  let late = v(xswitch{$side}.late)
  let kickdrive = v(xswitch{$side}.kickdrive)
  let clks = v(clks)
  let clksb = v(clksb)
  let supply = v(vdd)

  * xmsample
  let max_vgs_v = worst(max_vgs_v, vecmax(abs(gate - vout)))
  let max_vgd_v = worst(max_vgd_v, vecmax(abs(gate - vin)))
  let max_vds_v = worst(max_vds_v, vecmax(abs(vin - vout)))
  * xminput
  let max_vgs_v = worst(max_vgs_v, vecmax(abs(gate - vin)))
  let max_vgd_v = worst(max_vgd_v, vecmax(abs(gate - bottom)))
  let max_vds_v = worst(max_vds_v, vecmax(abs(bottom - vin)))
  * xmdrive, xmrelease
  let max_vgs_v = worst(max_vgs_v, vecmax(abs(control - top)))
  let max_vgs_v = worst(max_vgs_v, vecmax(abs(control - bottom)))
  let max_vgd_v = worst(max_vgd_v, vecmax(abs(control - gate)))
  let max_vds_v = worst(max_vds_v, vecmax(abs(gate - top)))
  let max_vds_v = worst(max_vds_v, vecmax(abs(gate - bottom)))
  * xmpullup, xmkeeper
  let max_vgs_v = worst(max_vgs_v, vecmax(abs(gate - top)))
  let max_vgs_v = worst(max_vgs_v, vecmax(abs(gate - bottom)))
  let max_vgd_v = worst(max_vgd_v, vecmax(abs(gate - control)))
  let max_vds_v = worst(max_vds_v, vecmax(abs(control - top)))
  let max_vds_v = worst(max_vds_v, vecmax(abs(control - bottom)))
  * xmkick, xmarm, xmrearm
  let max_vgs_v = worst(max_vgs_v, vecmax(abs(kick - top)))
  let max_vgd_v = worst(max_vgd_v, vecmax(abs(kick - control)))
  let max_vgd_v = worst(max_vgd_v, vecmax(abs(gate - kick)))
  let max_vds_v = worst(max_vds_v, vecmax(abs(kick - top)))
  * xmguard, xmstart
  let max_vgs_v = worst(max_vgs_v, vecmax(abs(supply - guard)))
  let max_vgd_v = worst(max_vgd_v, vecmax(abs(supply - control)))
  let max_vds_v = worst(max_vds_v, vecmax(abs(control - guard)))
  let max_vgs_v = worst(max_vgs_v, vecmax(abs(clks - bottom)))
  let max_vgd_v = worst(max_vgd_v, vecmax(abs(clks - guard)))
  let max_vds_v = worst(max_vds_v, vecmax(abs(guard - bottom)))
  * xmholdcas, xmhold
  let max_vgs_v = worst(max_vgs_v, vecmax(abs(supply - holdmid)))
  let max_vgd_v = worst(max_vgd_v, vecmax(abs(supply - gate)))
  let max_vds_v = worst(max_vds_v, vecmax(abs(gate - holdmid)))
  let max_vgs_v = worst(max_vgs_v, vecmax(abs(clksb - bottom)))
  let max_vgd_v = worst(max_vgd_v, vecmax(abs(clksb - holdmid)))
  let max_vds_v = worst(max_vds_v, vecmax(abs(holdmid - bottom)))
  * xmcharge
  let max_vgs_v = worst(max_vgs_v, vecmax(abs(gate - supply)))
  let max_vds_v = worst(max_vds_v, vecmax(abs(top - supply)))
  * xmground
  let max_vgs_v = worst(max_vgs_v, vecmax(abs(late)))
  let max_vgd_v = worst(max_vgd_v, vecmax(abs(late - bottom)))
  let max_vds_v = worst(max_vds_v, vecmax(abs(bottom)))
  * kick driver and delay inverters
  let max_vgd_v = worst(max_vgd_v, vecmax(abs(clksb - kickdrive)))
  let max_vds_v = worst(max_vds_v, vecmax(abs(supply - kickdrive)))
  let max_vds_v = worst(max_vds_v, vecmax(abs(kickdrive)))
  let max_vgs_v = worst(max_vgs_v, vecmax(abs(clksb)))
  let max_vgs_v = worst(max_vgs_v, vecmax(abs(clksb - supply)))
  let max_vgd_v = worst(max_vgd_v, vecmax(abs(clksb - early)))
  let max_vgs_v = worst(max_vgs_v, vecmax(abs(early)))
  let max_vgs_v = worst(max_vgs_v, vecmax(abs(early - supply)))
  let max_vgd_v = worst(max_vgd_v, vecmax(abs(early - late)))
  let max_vds_v = worst(max_vds_v, vecmax(abs(early)))
  let max_vds_v = worst(max_vds_v, vecmax(abs(late)))
  let max_vds_v = worst(max_vds_v, vecmax(abs(supply - early)))
  let max_vds_v = worst(max_vds_v, vecmax(abs(supply - late)))
end
print max_vgs_v max_vgd_v max_vds_v

* Time the buffer edges, 10 to 90 percent
let half = mean(v(vdd)) / 2
let low = 0.2 * half
let high = 1.8 * half
* Skip the power-up ramp, which crosses the low level without a full edge.
meas tran clks_rise trig v(clks) val=$&low rise=1 td=150n targ v(clks) val=$&high rise=1 td=150n
meas tran clks_fall trig v(clks) val=$&high fall=1 td=150n targ v(clks) val=$&low fall=1 td=150n
meas tran clksb_rise trig v(clksb) val=$&low rise=1 td=150n targ v(clksb) val=$&high rise=1 td=150n
meas tran clksb_fall trig v(clksb) val=$&high fall=1 td=150n targ v(clksb) val=$&low fall=1 td=150n
let clks_rise_ps = clks_rise * 1e12
let clks_fall_ps = clks_fall * 1e12
let clksb_rise_ps = clksb_rise * 1e12
let clksb_fall_ps = clksb_fall * 1e12
print clks_rise_ps clks_fall_ps clksb_rise_ps clksb_fall_ps

* Write the clk pin edge of the first sample for the aperture fit
meas tran first_edge when v(clk)=$&half fall=2
let edge_ns = first_edge * 1e9
echo "$&edge_ns" > edge.txt

* Write the held difference 5 ns into each hold phase, 128 samples
* Read early, before much of the input has fed through the off switch.
linearize v(topp) v(topn)
let held = v(topp) - v(topn)
set run = $curplot
setplot new
let samples = vector(128)
let k = 0
while k < 128
  let samples[k] = {$run}.held[1100 + 1000 * k]
  let k = k + 1
end
wrdata samples.txt samples
.endc
.end
