Comparator and compare timer polarity, timing and kickback
.include sources.spice
.include ../circuits/comparator.spice
.include ../circuits/compare_timer.spice

.param cm=0.45 difference=0.879m

* supplies, input and sample clock
xsupply vdd 0 supply_source level={vdd}
xinput inp inn 0 dc_input cm={cm} difference={difference}
xhold hold 0 clock_source level={vdd} delay=3n high=1u period=2u
xenable en 0 clock_source level={vdd} delay=4.5n high=1u period=2u

* sampling switches, on through the operating point and open from 3 ns,
* so the top plates float as in a conversion
xholdp track hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xholdn track hold 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xswitchp topp track inp 0 sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=1.9p pd=13.8u ps=13.8u
xswitchn topn track inn 0 sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=1.9p pd=13.8u ps=13.8u

* DAC top-plate capacitance, 3.24 pF a side
xloadp topp 0 cap_cmim w=46.5u l=46.5u
xloadn topn 0 cap_cmim w=46.5u l=46.5u

* comparator in its own self-timed loop
xcomparator topp topn clkc outp outn vdd 0 comparator
xtimer outp outn en ready clkc vdd 0 compare_timer
cflopp outp 0 10f $ flip-flop and wire, estimate
cflopn outn 0 10f $ flip-flop and wire, estimate

* Start the loop in reset. Without this hint the operating point at
* ss_cold fails to converge from the all-zero guess.
.nodeset v(clkc)=0

.control
* every reset clears the save list, so it follows each one
let both = vector(2)
let latch_dip = vector(2)
let taus = vector(2)
let index = 0

* positive half LSB, outp must win
alterparam difference=0.879m
reset
save v(vdd) v(ready) v(clkc) v(outp) v(outn) v(topp) v(topn)
tran 10p 22n 0 20p
let half = 0.5*mean(v(vdd))
meas tran ready_reset_v find v(ready) at=4n
meas tran clock_first when v(clkc)=$&half rise=1
meas tran decided when v(outp)=$&half rise=1
let decision_ns = 1e9*(decided - clock_first)
meas tran ready_low when v(ready)=$&half fall=1
meas tran clock_low when v(clkc)=$&half fall=1
meas tran ready_high when v(ready)=$&half rise=1
meas tran clock_second when v(clkc)=$&half rise=2
let clkc_fall_ns = 1e9*(clock_low - ready_low)
let clkc_rise_ns = 1e9*(clock_second - ready_high)
let loop_ns = 1e9*(clock_second - clock_first)
meas tran ready_decided_v min v(ready) from=$&ready_low to=$&ready_high
meas tran outp_high_v max v(outp) from=$&clock_first to=$&clock_low
meas tran outn_low_v max v(outn) from=$&clock_first to=$&clock_low
print decision_ns clkc_fall_ns clkc_rise_ns loop_ns

* kickback, differential top-plate change over one compare and reset
let topdiff = v(topp) - v(topn)
meas tran before find topdiff at=4.4n
meas tran after find topdiff when v(clkc)=$&half rise=2
meas tran swing_max max topdiff from=$&clock_first to=$&clock_second
meas tran swing_min min topdiff from=$&clock_first to=$&clock_second
let kickback_lsb = abs(after - before)/1.758m
let rise_part = abs(swing_max - before)
let fall_part = abs(swing_min - before)
let kickback_peak_lsb = 0.5*(rise_part + fall_part + abs(rise_part - fall_part))/1.758m
print kickback_lsb kickback_peak_lsb

* negative half LSB, outn must win
alterparam difference=-0.879m
reset
save v(vdd) v(ready) v(clkc) v(outp) v(outn) v(topp) v(topn)
tran 10p 12n 0 20p
let half = 0.5*mean(v(vdd))
meas tran clock_first when v(clkc)=$&half rise=1
meas tran clock_low when v(clkc)=$&half fall=1
meas tran outn_high_v max v(outn) from=$&clock_first to=$&clock_low
meas tran outp_low_v max v(outp) from=$&clock_first to=$&clock_low

* near-zero input at both common modes, outp and outn never both high
foreach level 0.45 0.02
  alterparam cm=$level
  alterparam difference=1u
  reset
  save v(vdd) v(ready) v(clkc) v(outp) v(outn) v(topp) v(topn) v(xcomparator.latp) v(xcomparator.latn)
  tran 10p 22n 0 20p
  let lower = 0.5*(v(outp) + v(outn) - abs(v(outp) - v(outn)))
  meas tran lower_max max lower from=4.5n to=22n
  let latch_upper = 0.5*(v(xcomparator.latp) + v(xcomparator.latn) + abs(v(xcomparator.latp) - v(xcomparator.latn)))
  meas tran latch_upper_min min latch_upper from=4.5n to=22n

  * Time the latch split growing tenfold, for the regeneration time constant
  let split = abs(v(xcomparator.latp) - v(xcomparator.latn))
  meas tran split_small when split=0.02 rise=1 from=4.5n
  meas tran split_large when split=0.2 rise=1 from=4.5n
  let taus[index] = 1e12*(split_large - split_small)/ln(10)
  let both[index] = lower_max
  let latch_dip[index] = latch_upper_min
  let index = index + 1
end
let both_high_045_v = both[0]
let both_high_002_v = both[1]
let both_high_v = vecmax(both)
let latch_dip_045_v = latch_dip[0]
let latch_dip_002_v = latch_dip[1]
print both_high_045_v both_high_002_v both_high_v latch_dip_045_v latch_dip_002_v
let latch_tau_045_ps = taus[0]
let latch_tau_002_ps = taus[1]
let latch_tau_ps = vecmin(taus)
print latch_tau_045_ps latch_tau_002_ps latch_tau_ps
.endc
.end
