Whole ADC spectrum, 64 samples at 31/64 of fs after one warm-up conversion
.include sources.spice
.include ../circuits/sar_adc.spice
.include ../rtl/sar_logic_cosim.spice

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
xadc vinp vinn vref clk rst_n dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vdd 0 sar_adc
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

.meas tran vdd_pp pp v(vdd) from=125n to=195n
.meas tran vdd_min min v(vdd) from=125n to=6.53u
.meas tran vref_pp pp v(vref) from=125n to=195n

.control
save v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vdd) v(vref)
+ v(xadc.clkc)
tran 0.1n 6.53u 0 100p uic
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
