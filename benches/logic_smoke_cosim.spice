SAR logic smoke test, d_cosim view

.include sources.spice
.include ../circuits/sar_dac.spice
.include ../circuits/compare_timer.spice
.include ../rtl/sar_logic_cosim.spice
.include logic_smoke_stimulus.spice

.control
tran 50p 310n

* find the logic threshold from the supply before the first edge
meas tran level avg v(vdd) from=2n to=9n
let half = level / 2

* read the code loaded at each rising eoc
foreach k 1 2 3
  meas tran rise_eoc when v(eoc)=$&half rise=$k
  let settle = rise_eoc + 2n
  let code = 0
  foreach b 9 8 7 6 5 4 3 2 1 0
    meas tran state find v(dout$b) at=$&settle
    let code = 2 * code + (state gt half)
  end
  let at_ns = rise_eoc * 1e9
  echo "code$k = $&code"
  echo "eoc_rise_ns$k = $&at_ns"
end

* show that the first pulse ends
meas tran fall_eoc when v(eoc)=$&half fall=1
let fall_ns = fall_eoc * 1e9
echo "eoc_fall1_ns = $&fall_ns"
.endc

.end
