Supply and reference power at 10 MS/s, logic as kit cells
.include sources.spice
.include ../circuits/sar_adc.spice
.include sar_adc_supplies.spice
.include ../build/logic/sar_logic_cells.spice

* Trapezoidal steps at reltol 1e-3 run 2.5 times faster than gear at 1e-4, and
* moved the held top-plate difference by less than 0.02 LSB at tt. The step is
* capped at 20 ps in tran, because the latch regenerates in about 40 ps at
* ff_cold. KLU took loop_time at tt from 12.2 to 11.1 minutes with equal codes.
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
.save v(xsupply.raw) v(xsupply.mid) v(xreference.raw) v(xreference.mid)
+ i(vsenseclock) i(vsenseswitchp) i(vsenseswitchn) i(vsensecomparator) i(vsensetimer) i(vsenselogic)
+ i(vsensevdddecap) i(vsensedac) i(vsenserefdecap)
.tran 0.1n 500n 0 20p uic
.meas tran supply_ua avg par('(v(xsupply.raw)-v(xsupply.mid))/0.5*1e6') from=100n to=500n
.meas tran reference_ua avg par('(v(xreference.raw)-v(xreference.mid))/10*1e6') from=100n to=500n
.meas tran supply_uw param='supply_ua*vdd'
.meas tran reference_uw param='reference_ua*vref'
.meas tran total_uw param='supply_uw+reference_uw'

* Each block's share is priced at the source level, as the total is, so the
* shares add up to it. The decoupling shares are the charge that the decaps
* hold at the end of the window beyond that at its start, and their leakage.
.meas tran clock_buffer_ua avg par('i(vsenseclock)*1e6') from=100n to=500n
.meas tran switchp_ua avg par('i(vsenseswitchp)*1e6') from=100n to=500n
.meas tran switchn_ua avg par('i(vsenseswitchn)*1e6') from=100n to=500n
.meas tran comparator_ua avg par('i(vsensecomparator)*1e6') from=100n to=500n
.meas tran compare_timer_ua avg par('i(vsensetimer)*1e6') from=100n to=500n
.meas tran sar_logic_ua avg par('i(vsenselogic)*1e6') from=100n to=500n
.meas tran vdd_decap_ua avg par('i(vsensevdddecap)*1e6') from=100n to=500n
.meas tran sar_dac_ua avg par('i(vsensedac)*1e6') from=100n to=500n
.meas tran ref_decap_ua avg par('i(vsenserefdecap)*1e6') from=100n to=500n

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
