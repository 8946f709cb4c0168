Device-voltage test deck
.subckt bootstrap_switch vin vout clks clksb vdd vss
xmsample vin gate vout vss sg13_lv_nmos w=24u l=0.13u ng=8 $ comment x9 a b c
xmholdcas gate vdd holdmid vss sg13_lv_nmos w=1u
+ l=0.13u ng=1
.ends bootstrap_switch

.subckt sar_adc vinp vinn vdd vss
xswitchp vinp topp clks clksb vdd vss bootstrap_switch
XSWITCHN vinn topn clks clksb vdd vss bootstrap_switch
.ends sar_adc

xadc vinp vinn vdd 0 sar_adc
xmsentinel 0 sentinel 0 0 sg13_lv_nmos w = 0.15u l=0.13u

.control
xnot a b c
.endc
.end
