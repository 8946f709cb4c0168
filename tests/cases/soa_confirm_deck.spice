Device-voltage confirmation test deck
.subckt bootstrap_switch vin vout vdd vss
xmsample vin gate vout vss sg13_lv_nmos w=24u l=0.13u ng=8
xmdrive gate control boost_top boost_top sg13_lv_pmos w=3u l=0.13u ng=2
xmholddownb neghold_b neghold holdcut_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmhidden gate hidden vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends bootstrap_switch

xswitchp vinp topp vdd 0 bootstrap_switch
xmsentinel 0 sentinel 0 0 sg13_lv_nmos w=0.15u l=0.13u

.control
tran 1n 4n 0 1n uic
.endc
.end
