Top-plate parasitic of the sar_dac arrays
.include sources.spice
.include ../circuits/sar_dac.spice

* Hold both top plates through 50 ohm, step them 0.1 V apart at 41 ns with
* every bottom plate on vref, then switch every bottom plate to vss at 60 ns.
* The first charge gives each side's whole top-plate capacitance, with the
* coupling between the top plates counted twice as a differential step sees
* it. The second gives the switched capacitance; the side's dummy unit is
* taken as one 511th of it.
xreference vref 0 reference_source level={vref}
xinput topp topn 0 stepped_input cm=0.45 first=0 second=0.2 third=0.2 period=20n
xswitch sw 0 step_source level={vdd} delay=60n
xdac topp topn sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw vref 0 sar_dac

.tran 0.01n 100n
.meas tran top_p_before find v(topp) at=40n
.meas tran top_p_after find v(topp) at=58n
.meas tran top_n_before find v(topn) at=40n
.meas tran top_n_after find v(topn) at=58n
.meas tran charge_p_step integ par('(v(xinput.rawp)-v(topp))/50') from=40n to=58n
.meas tran charge_n_step integ par('(v(xinput.rawn)-v(topn))/50') from=40n to=58n
.meas tran reference find v(vref) at=59n
.meas tran charge_p_switch integ par('(v(xinput.rawp)-v(topp))/50') from=59n to=99n
.meas tran charge_n_switch integ par('(v(xinput.rawn)-v(topn))/50') from=59n to=99n
.meas tran total_p_pf param='charge_p_step/(top_p_after-top_p_before)*1e12'
.meas tran total_n_pf param='charge_n_step/(top_n_after-top_n_before)*1e12'
.meas tran array_p_pf param='charge_p_switch/reference*512/511*1e12'
.meas tran array_n_pf param='charge_n_switch/reference*512/511*1e12'
.meas tran cp_p_pct param='100*(total_p_pf/array_p_pf-1)'
.meas tran cp_n_pct param='100*(total_n_pf/array_n_pf-1)'
.meas tran cp_over_ct_pct param='max(cp_p_pct,cp_n_pct)'

* each side in fF
.meas tran cp_p_ff param='1000*(total_p_pf-array_p_pf)'
.meas tran cp_n_ff param='1000*(total_n_pf-array_n_pf)'
.meas tran cp_p_minus_n_ff param='cp_p_ff-cp_n_ff'
.end
