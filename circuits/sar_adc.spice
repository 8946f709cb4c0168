* ARESMA top level
.subckt sar_adc vinp vinn vref clk rst_n dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vdd vss

* sampling
xclock clk clks clksb vdd vss clock_buffer
xswitchp vinp topp clks clksb vdd vss bootstrap_switch
xswitchn vinn topn clks clksb vdd vss bootstrap_switch

* arrays
xdac topp topn swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0 swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0 vref vss sar_dac

* decision loop
xcomparator topp topn clkc outp outn vdd vss comparator
xtimer outp outn en ready clkc vdd vss compare_timer
xlogic clks rst_n ready outp outn en swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0 swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vdd vss sar_logic

* decoupling
xrefdecap vref vss ref_decap
xvdddecap vdd vss vdd_decap
.ends sar_adc
