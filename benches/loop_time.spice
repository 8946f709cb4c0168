Conversion loop timing, logic as routed kit cells
.include sources.spice
.include ../circuits/sar_adc.spice
.include ../build/logic/sar_logic_routed.spice

* Turn on the kit's device-voltage check
* SWSOA must be set after the model library, whose own .param SWSOA=0 wins
* otherwise. signoff puts the library ahead of the deck, so any deck line will do.
.param SWSOA=1

* Overstress a lone sentinel device for 2 ns, so that a run without the check fails
vsentinel sentinel 0 pwl(0 1.7 1n 1.7 2n 0)
xmsentinel 0 sentinel 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ smallest device, its lines only prove the check

* Trapezoidal steps at reltol 1e-3 run 2.5 times faster than gear at 1e-4, and
* moved the held top-plate difference by less than 0.02 LSB at tt. The run
* goes through benches/capped_deck.py, which caps each step at half the
* latch's regeneration time constant while clkc is high. The 20 ps in tran
* holds elsewhere, because the kit's device-voltage check prints at every
* Newton iteration, and steps up to 100 ps gave 3374 pairs at ss_cold against
* none, with printed values up to 3.9 V in a 1.08 V circuit.
.option method=trap reltol=1e-3 klu

* sources, +0.5, -0.5 and +2.5 LSB of 1.758 mV after a first period that charges the boost capacitors
xsupply vdd 0 supply_source level={vdd} ramp=2n
xreference vref 0 reference_source level={vref} ramp=2n
xclock clk 0 clock_source level={vdd} period=100n high=25n
xreset rst_n 0 step_source level={vdd} delay=5n
xinput vinp vinn 0 stepped_input cm=0.45 first=0.879m second=-0.879m third=4.395m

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

.control
save v(clk) v(eoc) v(xadc.ready) v(xadc.clkc) v(xadc.outp) v(xadc.outn) v(xadc.topp) v(xadc.topn)
+ v(xadc.swp8) v(xadc.swp7) v(xadc.swp6) v(xadc.swp5) v(xadc.swp4) v(xadc.swp3) v(xadc.swp2) v(xadc.swp1) v(xadc.swp0)
+ v(xadc.swn8) v(xadc.swn7) v(xadc.swn6) v(xadc.swn5) v(xadc.swn4) v(xadc.swn3) v(xadc.swn2) v(xadc.swn1) v(xadc.swn0)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vdd)
tran 0.1n 420n 0 20p uic
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(clk) v(eoc) v(xadc.ready) v(xadc.clkc) v(xadc.outp) v(xadc.outn) v(xadc.topp) v(xadc.topn)
+ v(xadc.swp8) v(xadc.swp7) v(xadc.swp6) v(xadc.swp5) v(xadc.swp4) v(xadc.swp3) v(xadc.swp2) v(xadc.swp1) v(xadc.swp0)
+ v(xadc.swn8) v(xadc.swn7) v(xadc.swn6) v(xadc.swn5) v(xadc.swn4) v(xadc.swn3) v(xadc.swn2) v(xadc.swn1) v(xadc.swn0)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
