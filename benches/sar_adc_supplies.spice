* ARESMA top level, a supply pin per block

* The connections of circuits/sar_adc.spice, except that each block's vdd or
* vref pin comes out on its own port, so that a bench can sense every block's
* current in a zero-volt source. The power_netlist row fails when the two
* files disagree. top_plate_routes comes from circuits/sar_adc.spice.
.subckt sar_adc_supplies vinp vinn clk rst_n dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc
+ vdd_clock vdd_switchp vdd_switchn vdd_comparator vdd_timer vdd_logic vdd_decap vref_dac vref_decap vss

* sampling
xclock clk clks clksb vdd_clock vss clock_buffer
xswitchp vinp topp clks clksb vdd_switchp vss bootstrap_switch
xswitchn vinn topn clks clksb vdd_switchn vss bootstrap_switch

* arrays
xdac topp topn swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0 swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0 vref_dac vss sar_dac
xroutes topp topn vss top_plate_routes

* decision loop
xcomparator topp topn clkc outp outn vdd_comparator vss comparator
xtimer outp outn en ready clkc vdd_timer vss compare_timer
xlogic clks rst_n ready outp outn en swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0 swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vdd_logic vss sar_logic

* decoupling
xrefdecap vref_decap vss ref_decap
xvdddecap vdd_decap vss vdd_decap
.ends sar_adc_supplies
