Comparator tail headroom, pair current and input capacitance
.include sources.spice
.include ../circuits/comparator.spice

.param cm=0.45

* supplies, inputs and compare clock
xsupply vdd 0 supply_source level={vdd}
xinput topp topn 0 dc_input cm={cm} difference=0.879m
xclock clkc 0 clock_source level={vdd} delay=2n high=10n period=20n

* DAC top-plate capacitance, 3.24 pF a side
xloadp topp 0 cap_cmim w=46.5u l=46.5u
xloadn topn 0 cap_cmim w=46.5u l=46.5u

* comparator clocked from the bench, outputs on their next-stage load
xcomparator topp topn clkc outp outn vdd 0 comparator
cnorp outp 0 15f $ ready gate, flip-flop and wire, estimate
cnorn outn 0 15f $ ready gate, flip-flop and wire, estimate

* input capacitance probes, one copy held in reset and one held decided
xreset_input resetp resetn 0 dc_input cm={cm} difference=10m
vreset_probe resetp reset_gate dc 0 ac 1
xreset_clock reset_clock 0 supply_source level=0
xreset reset_gate resetn reset_clock reset_outp reset_outn vdd 0 comparator
xdecided_input decidedp decidedn 0 dc_input cm={cm} difference=10m
vdecided_probe decidedp decided_gate dc 0 ac 1
xdecided_clock decided_clock 0 supply_source level={vdd}
xdecided decided_gate decidedn decided_clock decided_outp decided_outn vdd 0 comparator

.control
* every reset clears the save list, so it follows each one
let vsd = vector(2)
let current = vector(2)
let index = 0

* sample the compare phase while the x nodes integrate
foreach level 0.45 0.02
  alterparam cm=$level
  reset
  save v(vdd) v(clkc) v(xcomparator.xp) v(xcomparator.tail) @n.xcomparator.xmtail.nsg13_lv_pmos[ids] i(vreset_probe) i(vdecided_probe)
  tran 10p 5n
  let half = 0.5*mean(v(vdd))
  let drop = v(vdd) - v(xcomparator.tail)
  let pair = abs(@n.xcomparator.xmtail.nsg13_lv_pmos[ids])
  meas tran integrating when v(xcomparator.xp)=0.3 rise=1
  meas tran drop_at find drop at=$&integrating
  meas tran pair_at find pair at=$&integrating
  let vsd[index] = drop_at
  let current[index] = pair_at
  let index = index + 1
end
let tail_vsd_045_mv = 1000*vsd[0]
let tail_vsd_002_mv = 1000*vsd[1]
let pair_current_045_ua = 1e6*current[0]
let pair_current_002_ua = 1e6*current[1]
let pair_current_ratio = current[1]/current[0]
print tail_vsd_045_mv tail_vsd_002_mv pair_current_045_ua pair_current_002_ua pair_current_ratio

* input capacitance at 0.45 V common mode
alterparam cm=0.45
reset
save v(vdd) v(clkc) v(xcomparator.xp) v(xcomparator.tail) @n.xcomparator.xmtail.nsg13_lv_pmos[ids] i(vreset_probe) i(vdecided_probe)
ac lin 1 10meg 10meg
let cin_reset_ff = 1e15*abs(imag(i(vreset_probe)))/(2*pi*10e6)
let cin_decided_ff = 1e15*abs(imag(i(vdecided_probe)))/(2*pi*10e6)
print cin_reset_ff cin_decided_ff
.endc
.end
