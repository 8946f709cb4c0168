* ARESMA top level
.subckt sar_adc vinp vinn vref clk rst_n dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vdd vss

* sampling
xclock clk clks clksb vdd vss clock_buffer
xswitchp vinp topp clks clksb vdd vss bootstrap_switch
xswitchn vinn topn clks clksb vdd vss bootstrap_switch

* arrays
xdac topp topn swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0 swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0 vref vss sar_dac
xroutes topp topn vss top_plate_routes

* decision loop
xcomparator topp topn clkc outp outn vdd vss comparator
xtimer outp outn en ready clkc vdd vss compare_timer
xlogic clks rst_n ready outp outn en swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0 swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vdd vss sar_logic

* decoupling
xrefdecap vref vss ref_decap
xvdddecap vdd vss vdd_decap
.ends sar_adc

* Top-plate routes from the array to the switches and the comparator
* The floorplan is mirrored about the array's horizontal centre line. The p
* bus runs along the array's upper edge and the n bus along its lower edge,
* both on TopMetal2, 2 um wide. Each switch sits beyond the right end of its
* own bus, and the comparator sits on the centre line to the right of the
* array with its inputs facing it. Both routes stay on TopMetal2, 2 um wide,
* at 68.8 aF/um to substrate from the kit's Magic extraction table (nominal
* variant: 3.233 aF/um2 of area and 31.175 aF/um of fringe on each edge).
* The model bench and the whole-circuit benches both take this subcircuit, so
* a change here reaches the model's weights and Cp/Ct.
.subckt top_plate_routes topp topn vss
cwiretoppswitch topp vss 1.17f $ 17 um, end of the p bus to the p switch output
cwiretoppcomparator topp vss 4.13f $ 60 um, p switch output down to the comparator's inp
cwiretopnswitch topn vss 1.17f $ 17 um, mirror of the p route
cwiretopncomparator topn vss 4.13f $ 60 um, mirror of the p route
.ends top_plate_routes
