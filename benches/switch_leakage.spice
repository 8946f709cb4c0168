Off current of the sampling switch in hold
.include sources.spice
.include ../circuits/clock_buffer.spice
.include ../circuits/bootstrap_switch.spice

* Feed supply, clock and input
* The clock runs for eight periods, so the hold rail has reached its level
* when the plate current is read in the last two holds.
xsupply vdd 0 supply_source level={vdd} ramp=2n
xclock clk 0 clock_source level={vdd} period=100n high=25n delay=5n
xinput vin vinspare 0 dc_input cm=0.875 difference=0

* Hold the top plate
* The plate source's inductor current is a solved branch, so nanoamperes are
* read exactly rather than as a drop across a resistor. The plate sits at
* +14 mV until the last hold, then at -50 mV.
vplate plateraw 0 pwl(0 0 2n 0.014 905n 0.014 906n -0.05)
rplate plateraw platemid 10
lplate platemid top 1n

* Build the switch
xbuffer clk clks clksb vdd 0 clock_buffer
xswitch vin top clks clksb vdd 0 bootstrap_switch

.control
save v(top) v(xswitch.gate) v(xswitch.vneg) i(lplate)
tran 0.1n 1.004u 0 0.5n uic
let off_na = -i(lplate) * 1e9

* Read the off current late in the last two holds
meas tran off_current_na_14mv avg off_na from=860n to=904n
meas tran off_current_na_minus_50mv avg off_na from=960n to=1.004u
meas tran gate_v find v(xswitch.gate) at=900n
meas tran rail_v find v(xswitch.vneg) at=900n
print gate_v rail_v

* Convert the off current at +14 mV to droop over 75 ns
let droop_75ns_lsb = off_current_na_14mv * 1e-9 * 75n / 3.24p / 1.758m
print droop_75ns_lsb
.endc
.end
