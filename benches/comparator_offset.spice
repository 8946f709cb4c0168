Comparator offset at 0.45 V and 0.02 V common mode
.include sources.spice
.include ../circuits/comparator.spice
.include ../circuits/compare_timer.spice

.param cm=0.45 difference=0

* supplies and input
xsupply vdd 0 supply_source level={vdd}
xinput topp topn 0 dc_input cm={cm} difference={difference}
xenable en 0 clock_source level={vdd} delay=1n high=2u period=4u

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
let results = vector(2)
let index = 0
let window = 100m
let steps = 12
let resolution = 2*window/2^steps

* bisect the differential input at each common mode
foreach level 0.45 0.02
  alterparam cm=$level
  let low = -window
  let high = window
  let step = 0
  while step < steps
    let middle = (low + high)/2
    alterparam difference=$&middle
    reset
    save v(vdd) v(clkc) v(outp) v(outn) v(xcomparator.latp) v(xcomparator.latn)
    tran 20p 8n 0 20p

    * Judge the first decision. The operating point holds the comparator
    * in full reset, and 8 ns covers a near-zero decision at ss_cold.
    let half = 0.5*mean(v(vdd))
    meas tran first when v(clkc)=$&half rise=1
    let balance = v(outp) - v(outn)
    let latch = v(xcomparator.latp) - v(xcomparator.latn)
    meas tran area integ balance from=$&first to=8n
    meas tran final find latch at=8n
    let score = area + 1e-10*final
    if score > 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let results[index] = (low + high)/2
  let index = index + 1
end

* A result at the window edge means the search never bracketed the
* offset, so stop without figures and with an error.
let margin = window - 2*resolution
if abs(results[0]) > margin
  echo "offset at 0.45 V outside the search window"
  quit 1
end
if abs(results[1]) > margin
  echo "offset at 0.02 V outside the search window"
  quit 1
end

* report in millivolts
let offset_045_mv = 1000*results[0]
let offset_002_mv = 1000*results[1]
let shift_mv = abs(offset_045_mv - offset_002_mv)
let offset_045_lsb = offset_045_mv/1.7578125
echo "offset_045_mv = $&offset_045_mv"
echo "offset_045_lsb = $&offset_045_lsb"
echo "offset_002_mv = $&offset_002_mv"
echo "shift_mv = $&shift_mv"
.endc
.end
