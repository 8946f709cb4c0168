Array weights and top-plate parasitic, switches off
.include sources.spice
.include ../circuits/sar_dac.spice
.include ../circuits/bootstrap_switch.spice
.include ../circuits/comparator.spice
.include ../circuits/clock_buffer.spice

* Track through the operating point to 5 ns with every bottom plate grounded, then raise one bit of each side to vref
* for 10 ns in every 20 ns, bit 8 first. Raising keeps the top plates above ground.
xsupply vdd 0 supply_source level={vdd}
xreference vref 0 reference_source level={vref}
xclock clk 0 clock_source level={vdd} period=1u high=25n delay=-20n
xinput vinp vinn 0 dc_input cm=0.45 difference=0
xbuffer clk clks clksb vdd 0 clock_buffer
xswitchp vinp topp clks clksb vdd 0 bootstrap_switch
xswitchn vinn topn clks clksb vdd 0 bootstrap_switch
xdac topp topn sw8 sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0 sw8 sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0 vref 0 sar_dac
xcomparator topp topn 0 outp outn vdd 0 comparator
cloadp outp 0 10f
cloadn outn 0 10f
xbit8 window8 0 clock_source level={vdd} period=1u high=10n delay=35n
xbit7 window7 0 clock_source level={vdd} period=1u high=10n delay=55n
xbit6 window6 0 clock_source level={vdd} period=1u high=10n delay=75n
xbit5 window5 0 clock_source level={vdd} period=1u high=10n delay=95n
xbit4 window4 0 clock_source level={vdd} period=1u high=10n delay=115n
xbit3 window3 0 clock_source level={vdd} period=1u high=10n delay=135n
xbit2 window2 0 clock_source level={vdd} period=1u high=10n delay=155n
xbit1 window1 0 clock_source level={vdd} period=1u high=10n delay=175n
xbit0 window0 0 clock_source level={vdd} period=1u high=10n delay=195n

xinvert8 sw8 window8 vdd 0 sg13g2_inv_1
xinvert7 sw7 window7 vdd 0 sg13g2_inv_1
xinvert6 sw6 window6 vdd 0 sg13g2_inv_1
xinvert5 sw5 window5 vdd 0 sg13g2_inv_1
xinvert4 sw4 window4 vdd 0 sg13g2_inv_1
xinvert3 sw3 window3 vdd 0 sg13g2_inv_1
xinvert2 sw2 window2 vdd 0 sg13g2_inv_1
xinvert1 sw1 window1 vdd 0 sg13g2_inv_1
xinvert0 sw0 window0 vdd 0 sg13g2_inv_1

* one unit alone
xunit unit 0 cap_cmim w=2u l=2u
vunit unit 0 pwl(0 0 1n 0 2n 1)

.tran 0.05n 215n
* Weights are in differential LSB of 1.8 V/1024, so a single-ended step of
* vref/512 is one LSB and bit 8 reads near 256 less the top-plate parasitic.
.meas tran before_p8 find v(topp) at=34.5n
.meas tran during_p8 find v(topp) at=44.5n
.meas tran before_n8 find v(topn) at=34.5n
.meas tran during_n8 find v(topn) at=44.5n
.meas tran reference8 find v(vref) at=34.5n
.meas tran weight_p8 param='(during_p8-before_p8)/reference8*512'
.meas tran weight_n8 param='(during_n8-before_n8)/reference8*512'
.meas tran before_p7 find v(topp) at=54.5n
.meas tran during_p7 find v(topp) at=64.5n
.meas tran before_n7 find v(topn) at=54.5n
.meas tran during_n7 find v(topn) at=64.5n
.meas tran reference7 find v(vref) at=54.5n
.meas tran weight_p7 param='(during_p7-before_p7)/reference7*512'
.meas tran weight_n7 param='(during_n7-before_n7)/reference7*512'
.meas tran before_p6 find v(topp) at=74.5n
.meas tran during_p6 find v(topp) at=84.5n
.meas tran before_n6 find v(topn) at=74.5n
.meas tran during_n6 find v(topn) at=84.5n
.meas tran reference6 find v(vref) at=74.5n
.meas tran weight_p6 param='(during_p6-before_p6)/reference6*512'
.meas tran weight_n6 param='(during_n6-before_n6)/reference6*512'
.meas tran before_p5 find v(topp) at=94.5n
.meas tran during_p5 find v(topp) at=104.5n
.meas tran before_n5 find v(topn) at=94.5n
.meas tran during_n5 find v(topn) at=104.5n
.meas tran reference5 find v(vref) at=94.5n
.meas tran weight_p5 param='(during_p5-before_p5)/reference5*512'
.meas tran weight_n5 param='(during_n5-before_n5)/reference5*512'
.meas tran before_p4 find v(topp) at=114.5n
.meas tran during_p4 find v(topp) at=124.5n
.meas tran before_n4 find v(topn) at=114.5n
.meas tran during_n4 find v(topn) at=124.5n
.meas tran reference4 find v(vref) at=114.5n
.meas tran weight_p4 param='(during_p4-before_p4)/reference4*512'
.meas tran weight_n4 param='(during_n4-before_n4)/reference4*512'
.meas tran before_p3 find v(topp) at=134.5n
.meas tran during_p3 find v(topp) at=144.5n
.meas tran before_n3 find v(topn) at=134.5n
.meas tran during_n3 find v(topn) at=144.5n
.meas tran reference3 find v(vref) at=134.5n
.meas tran weight_p3 param='(during_p3-before_p3)/reference3*512'
.meas tran weight_n3 param='(during_n3-before_n3)/reference3*512'
.meas tran before_p2 find v(topp) at=154.5n
.meas tran during_p2 find v(topp) at=164.5n
.meas tran before_n2 find v(topn) at=154.5n
.meas tran during_n2 find v(topn) at=164.5n
.meas tran reference2 find v(vref) at=154.5n
.meas tran weight_p2 param='(during_p2-before_p2)/reference2*512'
.meas tran weight_n2 param='(during_n2-before_n2)/reference2*512'
.meas tran before_p1 find v(topp) at=174.5n
.meas tran during_p1 find v(topp) at=184.5n
.meas tran before_n1 find v(topn) at=174.5n
.meas tran during_n1 find v(topn) at=184.5n
.meas tran reference1 find v(vref) at=174.5n
.meas tran weight_p1 param='(during_p1-before_p1)/reference1*512'
.meas tran weight_n1 param='(during_n1-before_n1)/reference1*512'
.meas tran before_p0 find v(topp) at=194.5n
.meas tran during_p0 find v(topp) at=204.5n
.meas tran before_n0 find v(topn) at=194.5n
.meas tran during_n0 find v(topn) at=204.5n
.meas tran reference0 find v(vref) at=194.5n
.meas tran weight_p0 param='(during_p0-before_p0)/reference0*512'
.meas tran weight_n0 param='(during_n0-before_n0)/reference0*512'
.meas tran switched_p param='weight_p0+weight_p1+weight_p2+weight_p3+weight_p4+weight_p5+weight_p6+weight_p7+weight_p8'
.meas tran cp_over_ct_pct param='100*(511/switched_p-1)'
.meas tran unit_ff integ par('-i(vunit)*1e15') from=0.5n to=3n
.meas tran array_pf param='512*unit_ff/1000'
.end
