Off-switch droop of a top plate near ground
.include sources.spice
.include ../circuits/clock_buffer.spice
.include ../circuits/bootstrap_switch.spice
.include ../circuits/sar_dac.spice
.include ../circuits/comparator.spice
.include ../circuits/vdd_decap.spice
.include ../circuits/ref_decap.spice

* Feed supplies, reference, clock and input
* The run powers up from zero with the clock high. Eight track phases charge
* the hold rails and both top plates to 0.02 V, then the input pins step to
* 0.9 V 3 ns into a hold phase of 175 ns.
xsupply vdd 0 supply_source level={vdd} ramp=2n
xreference vref 0 reference_source level={vref} ramp=2n
xclock clk 0 clock_source level={vdd} period=200n high=25n delay=-20n
xlow lowp lown 0 dc_input cm=0.02 difference=0
xstepp vinp lowp step_source level=0.88 delay=1608n
xstepn vinn lown step_source level=0.88 delay=1608n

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
save v(topp) v(topn) v(vinp) v(vinn) v(xswitchp.gate) v(xswitchn.gate) v(xswitchp.vneg) v(xswitchn.vneg)
tran 0.1n 1686n 0 1n uic

* Read the held level and the input after the step
meas tran top_v find v(topp) at=1610n
meas tran input_v find v(vinp) at=1610n

* Measure the top-plate change over 75 ns after the step has settled
meas tran startp find v(topp) at=1610n
meas tran endp find v(topp) at=1685n
meas tran startn find v(topn) at=1610n
meas tran endn find v(topn) at=1685n
let droopp = abs(endp - startp) / 1.758m
let droopn = abs(endn - startn) / 1.758m
let droop_lsb = droopp + (droopn gt droopp) * (droopn - droopp)
print droop_lsb

* Read the held gates against the top plates
meas tran gatep_v find v(xswitchp.gate) at=1650n
meas tran gaten_v find v(xswitchn.gate) at=1650n
meas tran railp_v find v(xswitchp.vneg) at=1650n
meas tran topp_v find v(topp) at=1650n
let gate_below_top_v = topp_v - max(gatep_v, gaten_v)
print gate_below_top_v railp_v
.endc
.end
