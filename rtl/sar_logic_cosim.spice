* sar_logic, Verilator view of rtl/sar_logic.sv through d_cosim
.subckt sar_logic clks rst_n ready outp outn en swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0 swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vdd vss

* input loads as in the kit-cell view, pins and estimated wire
cload_clks clks vss 13f $ estimate
cload_rst_n rst_n vss 79f $ estimate
cload_ready ready vss 68f $ estimate
cload_outp outp vss 19f $ estimate
cload_outn outn vss 17f $ estimate

* sense the inputs at half supply
ainputs [clks rst_n ready outp outn] [d_clks d_rst_n d_ready d_outp d_outn] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* run the RTL
acore [d_clks d_rst_n d_ready d_outp d_outn]
+ [d_en d_swp8 d_swp7 d_swp6 d_swp5 d_swp4 d_swp3 d_swp2 d_swp1 d_swp0 d_swn8 d_swn7
+ d_swn6 d_swn5 d_swn4 d_swn3 d_swn2 d_swn1 d_swn0 d_dout9 d_dout8 d_dout7 d_dout6
+ d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_eoc]
+ logic_core
.model logic_core d_cosim simulation="$ROOT/build/logic/sar_logic_cosim.so" delay=10p

* drive the outputs through kit buffers
aoutputs [d_en d_swp8 d_swp7 d_swp6 d_swp5 d_swp4 d_swp3 d_swp2 d_swp1 d_swp0 d_swn8
+ d_swn7 d_swn6 d_swn5 d_swn4 d_swn3 d_swn2 d_swn1 d_swn0 d_dout9 d_dout8 d_dout7
+ d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_eoc]
+ [a_en a_swp8 a_swp7 a_swp6 a_swp5 a_swp4 a_swp3 a_swp2 a_swp1 a_swp0 a_swn8 a_swn7
+ a_swn6 a_swn5 a_swn4 a_swn3 a_swn2 a_swn1 a_swn0 a_dout9 a_dout8 a_dout7 a_dout6
+ a_dout5 a_dout4 a_dout3 a_dout2 a_dout1 a_dout0 a_eoc]
+ logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
xbuffer_en en a_en vdd vss sg13g2_buf_1
xbuffer_swp8 swp8 a_swp8 vdd vss sg13g2_buf_1
xbuffer_swp7 swp7 a_swp7 vdd vss sg13g2_buf_1
xbuffer_swp6 swp6 a_swp6 vdd vss sg13g2_buf_1
xbuffer_swp5 swp5 a_swp5 vdd vss sg13g2_buf_1
xbuffer_swp4 swp4 a_swp4 vdd vss sg13g2_buf_1
xbuffer_swp3 swp3 a_swp3 vdd vss sg13g2_buf_1
xbuffer_swp2 swp2 a_swp2 vdd vss sg13g2_buf_1
xbuffer_swp1 swp1 a_swp1 vdd vss sg13g2_buf_1
xbuffer_swp0 swp0 a_swp0 vdd vss sg13g2_buf_1
xbuffer_swn8 swn8 a_swn8 vdd vss sg13g2_buf_1
xbuffer_swn7 swn7 a_swn7 vdd vss sg13g2_buf_1
xbuffer_swn6 swn6 a_swn6 vdd vss sg13g2_buf_1
xbuffer_swn5 swn5 a_swn5 vdd vss sg13g2_buf_1
xbuffer_swn4 swn4 a_swn4 vdd vss sg13g2_buf_1
xbuffer_swn3 swn3 a_swn3 vdd vss sg13g2_buf_1
xbuffer_swn2 swn2 a_swn2 vdd vss sg13g2_buf_1
xbuffer_swn1 swn1 a_swn1 vdd vss sg13g2_buf_1
xbuffer_swn0 swn0 a_swn0 vdd vss sg13g2_buf_1
xbuffer_dout9 dout9 a_dout9 vdd vss sg13g2_buf_1
xbuffer_dout8 dout8 a_dout8 vdd vss sg13g2_buf_1
xbuffer_dout7 dout7 a_dout7 vdd vss sg13g2_buf_1
xbuffer_dout6 dout6 a_dout6 vdd vss sg13g2_buf_1
xbuffer_dout5 dout5 a_dout5 vdd vss sg13g2_buf_1
xbuffer_dout4 dout4 a_dout4 vdd vss sg13g2_buf_1
xbuffer_dout3 dout3 a_dout3 vdd vss sg13g2_buf_1
xbuffer_dout2 dout2 a_dout2 vdd vss sg13g2_buf_1
xbuffer_dout1 dout1 a_dout1 vdd vss sg13g2_buf_1
xbuffer_dout0 dout0 a_dout0 vdd vss sg13g2_buf_1
xbuffer_eoc eoc a_eoc vdd vss sg13g2_buf_1
.ends sar_logic
