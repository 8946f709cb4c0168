Supply and reference power at 10 MS/s, logic as routed kit cells
.include sources.spice
.include ../circuits/sar_adc.spice
.include sar_adc_supplies.spice
.include ../build/logic/sar_logic_routed.spice

* Trapezoidal steps at reltol 1e-3 run 2.5 times faster than gear at 1e-4, and
* moved the held top-plate difference by less than 0.02 LSB at tt. The run
* goes through benches/capped_deck.py, which caps each step at half the
* latch's regeneration time constant while clkc is high, and the 100 ps in
* tran holds elsewhere.
.option method=trap reltol=1e-3 klu

* sources
xsupply vdd 0 supply_source level={vdd} ramp=2n
xreference vref 0 reference_source level={vref} ramp=2n
xclock clk 0 clock_source level={vdd} period=100n high=25n
xreset rst_n 0 step_source level={vdd} delay=5n
xinput vinp vinn 0 sine_input cm=0.45 amplitude=0.85 freq={31/64*10meg}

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

* four periods after the first
.save v(xadc.clkc) v(xsupply.raw) v(xsupply.mid) v(xreference.raw) v(xreference.mid)
+ i(vsenseclock) i(vsenseswitchp) i(vsenseswitchn) i(vsensecomparator) i(vsensetimer) i(vsenselogic)
+ i(vsensevdddecap) i(vsensedac) i(vsenserefdecap)
.tran 0.1n 500n 0 100p uic
* Average plain vectors and scale them in param measures. A par() expression
* is a vector of its own, which the shared library does not save.
.meas tran supply_raw_v avg v(xsupply.raw) from=100n to=500n
.meas tran supply_pin_side_v avg v(xsupply.mid) from=100n to=500n
.meas tran reference_raw_v avg v(xreference.raw) from=100n to=500n
.meas tran reference_pin_side_v avg v(xreference.mid) from=100n to=500n
.meas tran supply_ua param='(supply_raw_v-supply_pin_side_v)/0.5*1e6'
.meas tran reference_ua param='(reference_raw_v-reference_pin_side_v)/10*1e6'
.meas tran supply_uw param='supply_ua*vdd'
.meas tran reference_uw param='reference_ua*vref'
.meas tran total_uw param='supply_uw+reference_uw'

* Each block's share is priced at the source level, as the total is, so the
* shares add up to it. The decoupling shares are the charge that the decaps
* hold at the end of the window beyond that at its start, and their leakage.
.meas tran clock_buffer_a avg i(vsenseclock) from=100n to=500n
.meas tran switchp_a avg i(vsenseswitchp) from=100n to=500n
.meas tran switchn_a avg i(vsenseswitchn) from=100n to=500n
.meas tran comparator_a avg i(vsensecomparator) from=100n to=500n
.meas tran compare_timer_a avg i(vsensetimer) from=100n to=500n
.meas tran sar_logic_a avg i(vsenselogic) from=100n to=500n
.meas tran vdd_decap_a avg i(vsensevdddecap) from=100n to=500n
.meas tran sar_dac_a avg i(vsensedac) from=100n to=500n
.meas tran ref_decap_a avg i(vsenserefdecap) from=100n to=500n
.meas tran clock_buffer_ua param='clock_buffer_a*1e6'
.meas tran switchp_ua param='switchp_a*1e6'
.meas tran switchn_ua param='switchn_a*1e6'
.meas tran comparator_ua param='comparator_a*1e6'
.meas tran compare_timer_ua param='compare_timer_a*1e6'
.meas tran sar_logic_ua param='sar_logic_a*1e6'
.meas tran vdd_decap_ua param='vdd_decap_a*1e6'
.meas tran sar_dac_ua param='sar_dac_a*1e6'
.meas tran ref_decap_ua param='ref_decap_a*1e6'

* shares in uW
.meas tran clock_buffer_uw param='clock_buffer_ua*vdd'
.meas tran switches_uw param='(switchp_ua+switchn_ua)*vdd'
.meas tran sampling_uw param='clock_buffer_uw+switches_uw'
.meas tran comparator_uw param='comparator_ua*vdd'
.meas tran compare_timer_uw param='compare_timer_ua*vdd'
.meas tran sar_logic_uw param='sar_logic_ua*vdd'
.meas tran vdd_decap_uw param='vdd_decap_ua*vdd'
.meas tran sar_dac_uw param='sar_dac_ua*vref'
.meas tran ref_decap_uw param='ref_decap_ua*vref'

* sum of the shares against the total
.meas tran blocks_uw param='sampling_uw+comparator_uw+compare_timer_uw+sar_logic_uw+vdd_decap_uw+sar_dac_uw+ref_decap_uw'
.meas tran residue_uw param='abs(total_uw-blocks_uw)'
.end
