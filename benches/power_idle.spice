Idle current with the clock stopped, logic as routed kit cells
.include sources.spice
.include ../circuits/sar_adc.spice
.include sar_adc_supplies.spice
.include ../build/logic/sar_logic_routed.spice

* Trapezoidal steps with KLU as in the other whole-circuit benches. The step
* is capped at 20 ps, because the conversion ahead of the low state must
* decide as the latch does.
.option method=trap reltol=1e-3 klu

* sources
* The clock is low for 20 ns, which charges the boost capacitors, high for
* 180 ns (tracking), then falls once and stays low. Its period is longer
* than the run, so it never rises again.
xsupply vdd 0 supply_source level={vdd} ramp=2n
xreference vref 0 reference_source level={vref} ramp=2n
xclock clk 0 clock_source level={vdd} period=1u high=180n delay=20n
xreset rst_n 0 step_source level={vdd} delay=5n
xinput vinp vinn 0 dc_input cm=0.45 difference=0.3

* macro, with the digital core's inputs as load
xadc vinp vinn clk rst_n dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc
+ vdd_clock vdd_switchp vdd_switchn vdd_comparator vdd_timer vdd_logic vdd_decap vref_dac vref_decap 0 sar_adc_supplies
cload9 dout9 0 10f
cload8 dout8 0 10f
cload7 dout7 0 10f
cload6 dout6 0 10f
cload5 dout5 0 10f
cload4 dout4 0 10f
cload3 dout3 0 10f
cload2 dout2 0 10f
cload1 dout1 0 10f
cload0 dout0 0 10f
cloadeoc eoc 0 10f

* block supply currents
vsenseclock vdd vdd_clock 0
vsenseswitchp vdd vdd_switchp 0
vsenseswitchn vdd vdd_switchn 0
vsensecomparator vdd vdd_comparator 0
vsensetimer vdd vdd_timer 0
vsenselogic vdd vdd_logic 0
vsensevdddecap vdd vdd_decap 0
vsensedac vref vref_dac 0
vsenserefdecap vref vref_decap 0

.save v(clk) v(eoc) v(xadc.clkc) v(xadc.topp) v(xadc.topn) i(v.xsupply.vsupply) i(v.xreference.vreference)
+ i(vsenseclock) i(vsenseswitchp) i(vsenseswitchn) i(vsensecomparator) i(vsensetimer) i(vsenselogic)
+ i(vsensevdddecap) i(vsensedac) i(vsenserefdecap)
.tran 0.1n 500n 0 20p uic

* clock held high, windows from 80 ns after the rising edge
.meas tran high_supply_ua avg par('-i(v.xsupply.vsupply)*1e6') from=100n to=200n
.meas tran high_reference_ua avg par('-i(v.xreference.vreference)*1e6') from=100n to=200n
.meas tran high_first_half_ua avg par('-i(v.xsupply.vsupply)*1e6') from=100n to=150n
.meas tran high_second_half_ua avg par('-i(v.xsupply.vsupply)*1e6') from=150n to=200n
.meas tran high_supply_drift_ua param='high_second_half_ua-high_first_half_ua'
.meas tran high_sampling_ua avg par('(i(vsenseclock)+i(vsenseswitchp)+i(vsenseswitchn))*1e6') from=100n to=200n
.meas tran high_comparator_ua avg par('i(vsensecomparator)*1e6') from=100n to=200n
.meas tran high_compare_timer_ua avg par('i(vsensetimer)*1e6') from=100n to=200n
.meas tran high_sar_logic_ua avg par('i(vsenselogic)*1e6') from=100n to=200n
.meas tran high_vdd_decap_ua avg par('i(vsensevdddecap)*1e6') from=100n to=200n
.meas tran high_sar_dac_ua avg par('i(vsensedac)*1e6') from=100n to=200n
.meas tran high_ref_decap_ua avg par('i(vsenserefdecap)*1e6') from=100n to=200n
.meas tran high_residue_ua param='abs(high_supply_ua-high_sampling_ua-high_comparator_ua-high_compare_timer_ua-high_sar_logic_ua-high_vdd_decap_ua)+abs(high_reference_ua-high_sar_dac_ua-high_ref_decap_ua)'

* conversion after the falling edge, which must end before the low window
.meas tran low_eoc_rise when v(eoc)='vdd/2' rise=1 from=200n to=300n
.meas tran low_conversion_ns param='(low_eoc_rise-200n)*1e9'
.meas tran low_clkc_max_v max v(xadc.clkc) from=300n to=500n

* clock held low after the conversion, windows from 200 ns after the falling edge
.meas tran low_supply_ua avg par('-i(v.xsupply.vsupply)*1e6') from=400n to=500n
.meas tran low_reference_ua avg par('-i(v.xreference.vreference)*1e6') from=400n to=500n
.meas tran low_first_half_ua avg par('-i(v.xsupply.vsupply)*1e6') from=400n to=450n
.meas tran low_second_half_ua avg par('-i(v.xsupply.vsupply)*1e6') from=450n to=500n
.meas tran low_supply_drift_ua param='low_second_half_ua-low_first_half_ua'
.meas tran low_sampling_ua avg par('(i(vsenseclock)+i(vsenseswitchp)+i(vsenseswitchn))*1e6') from=400n to=500n
.meas tran low_comparator_ua avg par('i(vsensecomparator)*1e6') from=400n to=500n
.meas tran low_compare_timer_ua avg par('i(vsensetimer)*1e6') from=400n to=500n
.meas tran low_sar_logic_ua avg par('i(vsenselogic)*1e6') from=400n to=500n
.meas tran low_vdd_decap_ua avg par('i(vsensevdddecap)*1e6') from=400n to=500n
.meas tran low_sar_dac_ua avg par('i(vsensedac)*1e6') from=400n to=500n
.meas tran low_ref_decap_ua avg par('i(vsenserefdecap)*1e6') from=400n to=500n
.meas tran low_residue_ua param='abs(low_supply_ua-low_sampling_ua-low_comparator_ua-low_compare_timer_ua-low_sar_logic_ua-low_vdd_decap_ua)+abs(low_reference_ua-low_sar_dac_ua-low_ref_decap_ua)'
.end
