* SAR logic smoke stimulus

* supplies and clock
xsupply vdd 0 supply_source level={vdd}
xreference vref 0 reference_source level={vref}
xclock clks 0 clock_source level={vdd} period=100n high=25n
xreset rst_n 0 step_source level={vdd} delay=10n

* comparator decisions
* Conversion 1 decides 1011000000 (704) and conversion 2 decides its
* complement 0100111111 (319), so every dout bit toggles at each load.
* Conversion 3 decides only 101100 before clks rises, which must still
* load 704 and pulse eoc.
* Each decision is held for 2 ns. Behind the slow ready of compare_timer at
* ss_hot, a 1 ns decision ended with ready still at 0.42 V, and the bit
* clock never fired.
vdecision_p raw_p 0 pwl(0 0
+ 28n 0 28.1n {vdd} 30n {vdd} 30.1n 0
+ 36n 0 36.1n {vdd} 38n {vdd} 38.1n 0
+ 40n 0 40.1n {vdd} 42n {vdd} 42.1n 0
+ 132n 0 132.1n {vdd} 134n {vdd} 134.1n 0
+ 144n 0 144.1n {vdd} 146n {vdd} 146.1n 0
+ 148n 0 148.1n {vdd} 150n {vdd} 150.1n 0
+ 152n 0 152.1n {vdd} 154n {vdd} 154.1n 0
+ 156n 0 156.1n {vdd} 158n {vdd} 158.1n 0
+ 160n 0 160.1n {vdd} 162n {vdd} 162.1n 0
+ 164n 0 164.1n {vdd} 166n {vdd} 166.1n 0
+ 228n 0 228.1n {vdd} 230n {vdd} 230.1n 0
+ 236n 0 236.1n {vdd} 238n {vdd} 238.1n 0
+ 240n 0 240.1n {vdd} 242n {vdd} 242.1n 0
+ )
vdecision_n raw_n 0 pwl(0 0
+ 32n 0 32.1n {vdd} 34n {vdd} 34.1n 0
+ 44n 0 44.1n {vdd} 46n {vdd} 46.1n 0
+ 48n 0 48.1n {vdd} 50n {vdd} 50.1n 0
+ 52n 0 52.1n {vdd} 54n {vdd} 54.1n 0
+ 56n 0 56.1n {vdd} 58n {vdd} 58.1n 0
+ 60n 0 60.1n {vdd} 62n {vdd} 62.1n 0
+ 64n 0 64.1n {vdd} 66n {vdd} 66.1n 0
+ 128n 0 128.1n {vdd} 130n {vdd} 130.1n 0
+ 136n 0 136.1n {vdd} 138n {vdd} 138.1n 0
+ 140n 0 140.1n {vdd} 142n {vdd} 142.1n 0
+ 232n 0 232.1n {vdd} 234n {vdd} 234.1n 0
+ 244n 0 244.1n {vdd} 246n {vdd} 246.1n 0
+ 248n 0 248.1n {vdd} 250n {vdd} 250.1n 0
+ )
rdecision_p raw_p drive_p 50
rdecision_n raw_n drive_n 50

* comparator output inverters, as kit cells
xoutput_p outp drive_p vdd 0 sg13g2_buf_2
xoutput_n outn drive_n vdd 0 sg13g2_buf_2

* ready detector and en load, as in the whole circuit
* The weak NOR of compare_timer gives ready its slow falling edge, which
* delays the bit clock of the logic.
xtimer outp outn en ready clkc vdd 0 compare_timer

* logic under test
xlogic clks rst_n ready outp outn en
+ swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0
+ swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ eoc vdd 0 sar_logic

* next stages: DAC drivers and core inputs
xdac topp topn swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0
+ swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0 vref 0 sar_dac
xtop topp topn 0 dc_input cm=0.45 difference=0
xload_eoc load_eoc eoc vdd 0 sg13g2_buf_1
xload_d9 load_d9 dout9 vdd 0 sg13g2_buf_1
xload_d8 load_d8 dout8 vdd 0 sg13g2_buf_1
xload_d7 load_d7 dout7 vdd 0 sg13g2_buf_1
xload_d6 load_d6 dout6 vdd 0 sg13g2_buf_1
xload_d5 load_d5 dout5 vdd 0 sg13g2_buf_1
xload_d4 load_d4 dout4 vdd 0 sg13g2_buf_1
xload_d3 load_d3 dout3 vdd 0 sg13g2_buf_1
xload_d2 load_d2 dout2 vdd 0 sg13g2_buf_1
xload_d1 load_d1 dout1 vdd 0 sg13g2_buf_1
xload_d0 load_d0 dout0 vdd 0 sg13g2_buf_1

.save v(vdd) v(clks) v(eoc) v(en) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5)
+ v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(swp8) v(swn8)
