* Sample clock buffer
.subckt clock_buffer clk clks clksb vdd vss

* Sharpen the pin edge
xmfirstn clkbar clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.51p as=0.51p pd=4.02u ps=4.02u $ sharpens the 0.5 ns pin edge, fanout of four
xmfirstp clkbar clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.02p as=1.02p pd=7.02u ps=7.02u $ twice the NMOS for a centred threshold

* Drive clks
* clks is one stage ahead of clksb because its falling edge samples.
xmtrackn clks clkbar vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.02p as=1.02p pd=7.02u ps=7.02u $ 40 fF of switch gates, logic and wire
xmtrackp clks clkbar vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u $ 40 fF of switch gates, logic and wire

* Drive clksb
xmmiddlen clkmid clkbar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ taper of three
xmmiddlep clkmid clkbar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ taper of three
xmholdn clksb clkmid vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.765p as=0.765p pd=5.52u ps=5.52u $ 30 fF, kick drivers, delay chains and wire
xmholdp clksb clkmid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.53p as=1.53p pd=10.02u ps=10.02u $ 30 fF, kick drivers, delay chains and wire

* Add estimated wire loads
cwireclkbar clkbar vss 3f $ estimate
cwireclkmid clkmid vss 3f $ estimate
.ends clock_buffer
