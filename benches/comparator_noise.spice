Comparator input noise estimate, preamplifier linearised at its integration bias
.include sources.spice
.include ../circuits/comparator.spice

.param cm=0.45

* supplies and clocks
xsupply vdd 0 supply_source level={vdd}
xclock clkc 0 clock_source level={vdd} delay=2n high=10n period=20n
xcompare compare 0 supply_source level={vdd}

* clocked copy, sets the integration time
xinput timedp timedn 0 dc_input cm={cm} difference=0.879m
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

.control
* every reset clears the save list, so it follows each one
let noises = vector(2)
let windows = vector(2)
let index = 0

* integration time, clock edge to the latch taking over
foreach level 0.45 0.02
  alterparam cm=$level
  reset
  save v(vdd) v(clkc) v(xtimed.dp) v(xtimed.dn)
  tran 10p 6n 0 10p
  let half = 0.5*mean(v(vdd))
  let lower = 0.5*(v(xtimed.dp) + v(xtimed.dn) - abs(v(xtimed.dp) - v(xtimed.dn)))
  meas tran start when v(clkc)=$&half rise=1
  meas tran latched when lower=$&half fall=1
  let integration = latched - start
  let bandwidth = 1/(2*integration)
  let windows[index] = 1e9*integration

  * input-referred noise from 1 MHz to the integration noise bandwidth,
  * after a reset that clears the save list
  reset
  noise v(xlinear.xp, xlinear.xn) v.xplus.vreference dec 20 1meg $&bandwidth
  let noises[index] = 1000*inoise_total
  let index = index + 1
end

* report
let integration_045_ns = windows[0]
let integration_002_ns = windows[1]
let noise_045_mv_rms_estimate = noises[0]
let noise_002_mv_rms_estimate = noises[1]
let noise_mv_rms_estimate = vecmax(noises)
print integration_045_ns integration_002_ns
print noise_045_mv_rms_estimate noise_002_mv_rms_estimate noise_mv_rms_estimate
.endc
.end
