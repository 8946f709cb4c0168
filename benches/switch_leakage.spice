Off current of the sampling switch in hold
.include sources.spice
.include ../circuits/clock_buffer.spice
.include ../circuits/bootstrap_switch.spice

* Feed supply, clock and input
* The clock pulse starts after the operating point, so the switch is in hold.
xsupply vdd 0 supply_source level={vdd}
xclock clk 0 clock_source level={vdd} period=100n high=25n delay=10n
xinput vin vinspare 0 dc_input cm=0.875 difference=0

* Hold the top plate
* The plate source's inductor current is a solved branch, so nanoamperes are
* read exactly rather than as a drop across a resistor.
xplate top 0 reference_source level=0.014 small_signal=1

* Build the switch
xbuffer clk clks clksb vdd 0 clock_buffer
xswitch vin top clks clksb vdd 0 bootstrap_switch

.control
* Sweep the top plate down from +14 mV
dc v.xplate.vreference 0.014 -0.4 -0.002
let off_na = -i(l.xplate.lreference) * 1e9
meas dc off_current_na_14mv find off_na at=0.014
meas dc off_current_na_minus_50mv find off_na at=-0.05

* Check the hold state
meas dc gate_v find v(xswitch.gate) at=0.014
meas dc clksb_v find v(clksb) at=0.014
print gate_v clksb_v

* Find the lowest plate voltage that loses at most 0.1 LSB in a 1.5 ns dip
* 0.1 LSB is 0.176 mV on a 3.24 pF array, which is 380 nA for 1.5 ns. The
* measure fails when the window holds no crossing.
let dip_budget_na = 0.1 * 1.758m * 3.24p / 1.5n * 1e9
meas dc dip_limit_v when off_na=$&dip_budget_na
let dip_limit_mv = dip_limit_v * 1e3
print dip_budget_na dip_limit_mv

* Convert the off current at +14 mV to droop over 75 ns
let droop_75ns_lsb = off_current_na_14mv * 1e-9 * 75n / 3.24p / 1.758m
print droop_75ns_lsb

* Measure the top-plate capacitance of the switch in hold
op
ac lin 1 1meg 1meg
let hold_ff = imag(i(l.xplate.lreference) / v(top)) / (2 * pi * 1meg) * 1e15
let hold_cap_ff = real(hold_ff)
print hold_cap_ff
.endc
.end
