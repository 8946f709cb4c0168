MSB step of the array, top-plate dip and settling
.include sources.spice
.include ../circuits/clock_buffer.spice
.include ../circuits/bootstrap_switch.spice
.include ../circuits/comparator.spice
.include ../circuits/sar_dac.spice
.include ../circuits/ref_decap.spice
.include ../circuits/vdd_decap.spice

* supplies, clock and input
* The clock starts 20 ns early, so the operating point is found in track.
xsupply vdd 0 supply_source level={vdd}
xreference vref 0 reference_source level={vref}
xclock clk 0 clock_source level={vdd} period=1u high=25n delay=-20n
xinput vinp vinn 0 dc_input cm=0.45 difference=0.879m

* front end, array and decoupling
xbuffer clk clks clksb vdd 0 clock_buffer
xswitchp vinp topp clks clksb vdd 0 bootstrap_switch
xswitchn vinn topn clks clksb vdd 0 bootstrap_switch
xdac topp topn sw8 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref 0 sar_dac
xcomparator topp topn 0 outp outn vdd 0 comparator
cloadp outp 0 10f
cloadn outn 0 10f
xrefdecap vref 0 ref_decap
xvdddecap vdd 0 vdd_decap

* bit 8 of the p side drops 10 ns into hold, driven as the logic drives it
xstep window 0 clock_source level={vdd} period=1u high=100n delay=15n
xfirst windowb window vdd 0 sg13g2_inv_1
xsecond sw8 windowb vdd 0 sg13g2_inv_1

.option method=trap reltol=1e-3
.control
save v(topp) v(sw8) v(vref) v(xdac.botp7)
tran 0.1n 40n 0 20p
meas tran top_lowest min v(topp) from=15n to=25n
meas tran top_final find v(topp) at=39n
meas tran bottom7_min min v(xdac.botp7) from=15n to=25n
meas tran vref_min min v(vref) from=15n to=25n
meas tran edge when v(sw8)=0.6 rise=1
foreach lag 15 20 25 30 40
  let at = edge + $lag * 0.1n
  meas tran top$lag find v(topp) at=$&at
end

* report, errors in LSB of 1.758 mV
let dip_mv = 1000 * (top_lowest - top_final)
let top_lowest_mv = 1000 * top_lowest
let error_1p5ns_lsb = abs(top15 - top_final) / 1.758m
let error_2ns_lsb = abs(top20 - top_final) / 1.758m
let error_2p5ns_lsb = abs(top25 - top_final) / 1.758m
let error_3ns_lsb = abs(top30 - top_final) / 1.758m
let error_4ns_lsb = abs(top40 - top_final) / 1.758m
echo "top_lowest_mv = $&top_lowest_mv"
echo "dip_below_final_mv = $&dip_mv"
echo "bottom7_min_v = $&bottom7_min"
echo "vref_min_v = $&vref_min"
echo "error_1p5ns_lsb = $&error_1p5ns_lsb"
echo "error_2ns_lsb = $&error_2ns_lsb"
echo "error_2p5ns_lsb = $&error_2p5ns_lsb"
echo "error_3ns_lsb = $&error_3ns_lsb"
echo "error_4ns_lsb = $&error_4ns_lsb"
.endc
.end
