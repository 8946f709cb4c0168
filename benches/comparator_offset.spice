Comparator offset at 0.45 V and 0.02 V common mode
.include sources.spice
.include ../circuits/comparator.spice
.include ../circuits/compare_timer.spice

.param cm=0.45 difference=0
.csparam decision_level={vdd/2}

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
* every reset clears the save list and the stops, so both follow each one
let results = vector(2)
let index = 0
let window = 100m
let steps = 12
let resolution = 2*window/2^steps
let middles = 0*unitvec(steps)
let firsts = 0*unitvec(steps)
let scores = 0*unitvec(steps)
let low = 0
let high = 0
let step = 0
let middle = 0
let plus = 0
let minus = 0
let lead = 0
let score = 0
let known = 0
let edge_low = 0
let edge_high = 0
let full_runs = 0

foreach level 0.45 0.02
  alterparam cm=$level
  alterparam difference=0
  reset
  save v(vdd) v(clkc) v(outp) v(outn) v(xcomparator.latp) v(xcomparator.latn)
  stop when v(outp) > $&decision_level
  stop when v(outn) > $&decision_level

  * Bisect on the first decision alone. Each transient stops when an output
  * crosses half supply, and the input sources are altered in place, because
  * a reset adds about a quarter to such a short run. ngspice logs each stop
  * as "Too many iterations without convergence", which is expected here.
  let low = -window
  let high = window
  let step = 0
  while step < steps
    let middle = (low + high)/2
    let plus = $level + middle/2
    let minus = $level - middle/2
    alter v.xinput.vplus dc = $&plus
    alter v.xinput.vminus dc = $&minus
    tran 20p 8n 0 20p
    let last = length(time) - 1
    let lead = 0
    if v(outp)[last] > decision_level
      let lead = 1
    end
    if v(outn)[last] > decision_level
      let lead = -1
    end

    * no decision within 8 ns
    if lead = 0
      let half = 0.5*mean(v(vdd))
      meas tran first when v(clkc)=$&half rise=1
      let balance = v(outp) - v(outn)
      let latch = v(xcomparator.latp) - v(xcomparator.latn)
      meas tran area integ balance from=$&first to=8n
      meas tran final find latch at=8n
      let lead = area + 1e-10*final
    end
    let middles[step] = middle
    let scores[step] = 0
    if lead > 0
      let firsts[step] = 1
      let high = middle
    else
      let firsts[step] = -1
      let low = middle
    end
    let step = step + 1
  end

  * The figure is the output balance integrated over the whole 8 ns, plus a
  * small latch term. At the fast corners the timer starts a second compare
  * within that time, and near the offset it can decide the other way and
  * outweigh the first. Each bracket edge therefore runs the full 8 ns and
  * holds only if its score agrees and the other output never rose, else the
  * next step outward is tried. Both compares are monotonic in the input, so
  * every step beyond a held edge keeps its first decision.
  let edge_low = -window
  let edge_high = window
  foreach side -1 1
    let step = steps - 1
    while step >= 0
      if firsts[step] = $side
        let middle = middles[step]
        alterparam difference=$&middle
        reset
        save v(vdd) v(clkc) v(outp) v(outn) v(xcomparator.latp) v(xcomparator.latn)
        tran 20p 8n 0 20p
        let full_runs = full_runs + 1
        let half = 0.5*mean(v(vdd))
        meas tran first when v(clkc)=$&half rise=1
        let balance = v(outp) - v(outn)
        let latch = v(xcomparator.latp) - v(xcomparator.latn)
        meas tran area integ balance from=$&first to=8n
        meas tran final find latch at=8n
        let score = area + 1e-10*final
        let scores[step] = score
        let opposite = vecmax(v(outp))
        if $side > 0
          let opposite = vecmax(v(outn))
        end
        if score*($side) > 0 & opposite < decision_level
          if $side < 0
            let edge_low = middle
          else
            let edge_high = middle
          end
          break
        end
      end
      let step = step - 1
    end
  end

  * Repeat the bisection on the full score. A step between the held edges
  * runs the full 8 ns, unless an edge check has run it already.
  let low = -window
  let high = window
  let step = 0
  while step < steps
    let middle = (low + high)/2
    let score = 0
    if middle <= edge_low
      let score = -1
    end
    if middle >= edge_high
      let score = 1
    end
    let known = 0
    while known < steps
      if scores[known] <> 0 & middles[known] = middle
        let score = scores[known]
      end
      let known = known + 1
    end
    if score = 0
      alterparam difference=$&middle
      reset
      save v(vdd) v(clkc) v(outp) v(outn) v(xcomparator.latp) v(xcomparator.latn)
      tran 20p 8n 0 20p
      let full_runs = full_runs + 1
      let half = 0.5*mean(v(vdd))
      meas tran first when v(clkc)=$&half rise=1
      let balance = v(outp) - v(outn)
      let latch = v(xcomparator.latp) - v(xcomparator.latn)
      meas tran area integ balance from=$&first to=8n
      meas tran final find latch at=8n
      let score = area + 1e-10*final
    end
    if score > 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let results[index] = (low + high)/2
  let index = index + 1
  echo "full-length runs after the search at $level V: $&full_runs"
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
