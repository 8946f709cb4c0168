Hold rail start-up from the supply ramp
.include sources.spice
.include ../circuits/clock_buffer.spice
.include ../circuits/bootstrap_switch.spice
.include ../circuits/sar_dac.spice
.include ../circuits/comparator.spice
.include ../circuits/vdd_decap.spice
.include ../circuits/ref_decap.spice

* Ramp the supply and reference from zero
* The clock runs from the start, so the rails charge from the first track
* phase on. The input sits at full scale on the P side, which puts 0.9 V
* across the held switch, as in the worst leakage case.
xsupply vdd 0 supply_source level={vdd} ramp=2n
xreference vref 0 reference_source level={vref} ramp=2n
xclock clk 0 clock_source level={vdd} period=100n high=25n delay=5n
xinput vinp vinn 0 dc_input cm=0.45 difference=0.9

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
save v(xswitchp.vneg) v(xswitchn.vneg) v(vdd)
tran 0.1n 2.03u 0 1n uic

* Read both rails at the end of every hold phase
* The rail is least negative there, after the hold devices have drawn on it
* and its leakage has run for 73 ns.
let periods = 20
let railp = vector(periods)
let railn = vector(periods)
let index = 0
while index < periods
  let at_time = (index + 1) * 100n + 4n
  meas tran level_p find v(xswitchp.vneg) at=$&at_time
  meas tran level_n find v(xswitchn.vneg) at=$&at_time
  let railp[index] = level_p
  let railn[index] = level_n
  let index = index + 1
end
print railp railn

* Count the periods until both rails stay within 10 mV of their last level
let settled = 0
let index = 0
while index < periods
  if abs(railp[index] - railp[periods - 1]) > 10m
    let settled = index + 1
  end
  if abs(railn[index] - railn[periods - 1]) > 10m
    let settled = index + 1
  end
  let index = index + 1
end
let rail_start_periods = settled
let rail_hold_v = railp[periods - 1] + (railn[periods - 1] gt railp[periods - 1]) * (railn[periods - 1] - railp[periods - 1])

* Find the deepest rail over the run, which sets the device voltages
meas tran deepest_p min v(xswitchp.vneg) from=100n to=2.03u
meas tran deepest_n min v(xswitchn.vneg) from=100n to=2.03u
let rail_deepest_v = deepest_p + (deepest_n lt deepest_p) * (deepest_n - deepest_p)
meas tran supply_v find v(vdd) at=2u
let rail_span_v = supply_v - rail_deepest_v
print rail_start_periods rail_hold_v rail_deepest_v rail_span_v
.endc
.end
