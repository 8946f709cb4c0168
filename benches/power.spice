Supply and reference power at 10 MS/s, logic as kit cells
.include sources.spice
.include ../circuits/sar_adc.spice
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

* four periods after the first
.tran 0.1n 500n 0 20p uic
.meas tran supply_ua avg par('(v(xsupply.raw)-v(xsupply.mid))/0.5*1e6') from=100n to=500n
.meas tran reference_ua avg par('(v(xreference.raw)-v(xreference.mid))/10*1e6') from=100n to=500n
.meas tran supply_uw param='supply_ua*vdd'
.meas tran reference_uw param='reference_ua*vref'
.meas tran total_uw param='supply_uw+reference_uw'
.end
