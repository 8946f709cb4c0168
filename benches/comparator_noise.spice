Comparator input noise estimate, preamplifier and latch input pair linearised at their integration bias
.include sources.spice
.include ../circuits/comparator.spice

.param cm=0.45 overdrive=0.879m
.param latch_run=0 gate_level=0.5 drain_level=0.6 latch_level=0.9

* supplies and clocks
xsupply vdd 0 supply_source level={vdd}
xclock clkc 0 clock_source level={vdd} delay=2n high=10n period=20n
xcompare compare 0 supply_source level={vdd}

* clocked copy, sets the integration times and the preamplifier gain
xinput timedp timedn 0 dc_input cm={cm} difference={overdrive}
xtimed timedp timedn clkc timed_outp timed_outn vdd 0 comparator
xtimedloadp timedp 0 cap_cmim w=46.5u l=46.5u
xtimedloadn timedn 0 cap_cmim w=46.5u l=46.5u

* linearised copy, held in compare with the drain nodes at mid-integration
* The drain nodes have no DC path in compare, so noiseless 1 kohm loads
* hold them near 0.2 V without adding noise of their own.
xplus linearp 0 reference_source level={cm} small_signal=1
xminus linearn 0 reference_source level={cm} small_signal=0
xbias bias 0 supply_source level=0.2
xlinear linearp linearn compare linear_outp linear_outn vdd 0 comparator
rholdp xlinear.xp bias 1k noisy=0
rholdn xlinear.xn bias 1k noisy=0

* linearised copy of the latch stage, held at its levels at the latch trip
* Noiseless 10 ohm holds drive the latch input gates, so the preamplifier
* noise of this copy is shunted, and noiseless 1 kohm loads hold the drain
* and latch nodes. Only the input pair's contributions are read from it. The
* copy has supplies of its own and is left out of the other runs, so their
* bias and time steps stay as they were.
.if (latch_run == 1)
xlatchsupply latchvdd 0 supply_source level={vdd}
xlatchcompare latchcompare 0 supply_source level={vdd}
xlatchinput latchin 0 supply_source level={cm}
xgatep gatep 0 reference_source level={gate_level} small_signal=1
xgaten gaten 0 reference_source level={gate_level} small_signal=0
xdrain drain 0 supply_source level={drain_level}
xlatchbias latchbias 0 supply_source level={latch_level}
xlatch latchin latchin latchcompare latch_outp latch_outn latchvdd 0 comparator
rgatep xlatch.xp gatep 10 noisy=0
rgaten xlatch.xn gaten 10 noisy=0
rdrainp xlatch.dp drain 1k noisy=0
rdrainn xlatch.dn drain 1k noisy=0
rlatchp xlatch.latp latchbias 1k noisy=0
rlatchn xlatch.latn latchbias 1k noisy=0
.endif

.control
* every reset clears the save list, so it follows each one
let noises = vector(2)
let preamplifier_noises = vector(2)
let latch_noises = vector(2)
let gains = vector(2)
let windows = vector(2)
let latch_windows = vector(2)
let trip = 0
let reversed_stop = 0
let spread = 0
let gate = 0
let latch_trip = 0
let drain_trip = 0
let bandwidth = 0
let latch_bandwidth = 0
let pair = 0
let index = 0

* integration times, clock edge to the latch trip and the latch's own fall
foreach level 0.45 0.02
  alterparam cm=$level
  alterparam overdrive=0.879m
  reset
  save v(vdd) v(clkc) v(xtimed.dp) v(xtimed.dn) v(xtimed.xp) v(xtimed.xn) v(xtimed.latp) v(xtimed.latn)
  tran 10p 6n 0 10p
  let half = 0.5*mean(v(vdd))
  let precharged = 0.9*mean(v(vdd))
  let lower = 0.5*(v(xtimed.dp) + v(xtimed.dn) - abs(v(xtimed.dp) - v(xtimed.dn)))
  meas tran start when v(clkc)=$&half rise=1
  meas tran latched when lower=$&half fall=1
  meas tran falling when lower=$&precharged fall=1
  let integration = latched - start
  let bandwidth = 1/(2*integration)
  let windows[index] = 1e9*integration
  let latch_windows[index] = 1e9*(latched - falling)
  let latch_bandwidth = 1/(2*(latched - falling))

  * latch input levels at the trip
  let gates = 0.5*(v(xtimed.xp) + v(xtimed.xn))
  let latches = 0.5*(v(xtimed.latp) + v(xtimed.latn))
  let difference = v(xtimed.xp) - v(xtimed.xn)
  meas tran gate_at_trip find gates at=$&latched
  meas tran latch_at_trip find latches at=$&latched
  meas tran spread_plus find difference at=$&latched
  let trip = latched
  let gate = gate_at_trip
  let latch_trip = latch_at_trip
  let drain_trip = half
  let spread = spread_plus

  * Preamplifier gain at the trip, from the same copy with the input
  * reversed, so that the copy's own offset cancels.
  alterparam overdrive=-0.879m
  reset
  save v(xtimed.xp) v(xtimed.xn)
  let reversed_stop = trip + 20p
  tran 10p $&reversed_stop 0 10p
  let difference = v(xtimed.xp) - v(xtimed.xn)
  meas tran spread_minus find difference at=$&trip
  let gains[index] = abs(spread - spread_minus)/(2*0.879m)

  * input-referred preamplifier noise from 1 MHz to its integration
  * noise bandwidth, after a reset that clears the save list
  reset
  noise v(xlinear.xp, xlinear.xn) v.xplus.vreference dec 20 1meg $&bandwidth
  let preamplifier_noises[index] = 1000*inoise_total

  * latch input pair noise referred to its gates, then to the input
  alterparam gate_level=$&gate
  alterparam drain_level=$&drain_trip
  alterparam latch_level=$&latch_trip
  alterparam latch_run=1
  reset
  noise v(xlatch.dp, xlatch.dn) v.xgatep.vreference dec 20 1meg $&latch_bandwidth 1
  let pair = 0
  * Each device's own total is the vector whose name ends in a space.
  foreach unit xmgp1 xmgp2 xmgp3 xmgp4 xmgn1 xmgn2 xmgn3 xmgn4
    let part = "inoise_total_n.xlatch.{$unit}.nsg13_lv_nmos "
    let pair = pair + part^2
  end
  let latch_noises[index] = 1000*sqrt(pair)/gains[index]
  let noises[index] = sqrt(preamplifier_noises[index]^2 + latch_noises[index]^2)
  alterparam latch_run=0
  let index = index + 1
end

* report
let integration_045_ns = windows[0]
let integration_002_ns = windows[1]
let latch_integration_045_ns = latch_windows[0]
let latch_integration_002_ns = latch_windows[1]
let preamplifier_gain_045 = gains[0]
let preamplifier_gain_002 = gains[1]
let preamplifier_noise_045_mv_rms_estimate = preamplifier_noises[0]
let preamplifier_noise_002_mv_rms_estimate = preamplifier_noises[1]
let latch_noise_045_mv_rms_estimate = latch_noises[0]
let latch_noise_002_mv_rms_estimate = latch_noises[1]
let noise_045_mv_rms_estimate = noises[0]
let noise_002_mv_rms_estimate = noises[1]
let noise_mv_rms_estimate = vecmax(noises)
print integration_045_ns integration_002_ns latch_integration_045_ns latch_integration_002_ns
print preamplifier_gain_045 preamplifier_gain_002
print preamplifier_noise_045_mv_rms_estimate preamplifier_noise_002_mv_rms_estimate
print latch_noise_045_mv_rms_estimate latch_noise_002_mv_rms_estimate
print noise_045_mv_rms_estimate noise_002_mv_rms_estimate noise_mv_rms_estimate
.endc
.end
