# Design failures

Each entry gives what failed, its cause and the fix. Runs are schematic unless they say otherwise.

## DAC weights read 2 to 13 percent low in the first weights bench

The bit-8 bottom plate had reached only half of vref 3 ns after its driver was released (`signoff sim signoff/aresma.toml weights --corner tt`, first version of the bench). The PMOS drivers were 2 um for bit 8 down to 0.3 um, sized like pull-ups of a logic gate, but they see only 0.9 V of drive from vref and restore up to 1.6 pF of bottom plate in the track phase. Their time constant was near 4 ns, so a bottom plate dropped in one conversion was still about 0.6 LSB short of vref when the next sample was taken. The PMOS widths now follow the NMOS widths (8 um for bit 8, binary down to 0.5 um), which gives a time constant near 1 ns and settling to 0.05 LSB within 20 ns of track. The bench also waits 10 ns per bit instead of 5 ns.

## Weights bench pushed the top plate below ground

Dropping the 256-unit bit from a 0.45 V top plate took the plate to -0.06 V, where the off sampling switch conducted and the plate lost charge, so the bit read 574 LSB instead of about 505. The bench now tracks with every bottom plate grounded and raises one bit at a time, so the top plate moves up from 0.45 V and stays inside the supply.

## Operating point of the array bench failed in AC

An AC analysis of the array with both bootstrapped switches attached had no valid operating point, because the boost capacitor's nodes and the top plates are set only by charge. The weights are now measured as top-plate steps in a transient that starts from a track phase.

## Whole circuit found no operating point

The first loop_time run stopped in gmin and source stepping (`signoff sim signoff/aresma.toml loop_time --corner tt`). The latches of the comparator and the logic, the floating top plates and the boost capacitors have no unique DC state. Every whole-circuit bench now powers up instead: supply and reference ramp from zero in 2 ns, the transient starts with `uic`, and the first conversion is a warm-up whose code is dropped, because its track phase finds the boost capacitors empty.

## Every whole-circuit deck simulated twice

ngspice in batch mode runs the netlist's `.tran` after the `.control` section, which had already run it with `run`, so each deck cost twice its time. The analysis now stands only in the `.control` section as a `tran` command.

## Whole-circuit transients too slow for CI, then wrong at ff_cold

Two conversions took 2.5 minutes at tt with gear integration at reltol 1e-4, and device evaluation was 90 percent of it. Trapezoidal integration at reltol 1e-3 ran 2.5 times faster, and the held differential top-plate voltage at five times of a conversion moved by at most 24 uV against the gear run. That check compared top-plate voltages at tt only, and it did not look at a regenerating latch. With the default maximum step of 100 ps, 6 of 30 decisions at ff_cold reversed inside one step, where the latch time constant is near 40 ps, and loop_time gave the codes 518 and 507 for 512 and 511. Every whole-circuit transient now caps its step at 20 ps (the fourth argument of `tran`). loop_time at ff_cold then converts 512, 511 and 514 exactly (`signoff sim signoff/aresma.toml loop_time --corner ff_cold`, 10.9 minutes on one core, schematic), and the earlier pending rows that blamed the flip-flop setup time for the wrong codes were wrong.

## eoc rose one period late with the kit-cell logic

In loop_time with the logic as kit cells, eoc rose at the falling clk after a conversion instead of right after its output register load (`signoff sim signoff/aresma.toml loop_time --corner tt`, row loop_codes missed with 2 codes lost). The eoc flag register took load_phase as data and loaded, the XOR of load_phase and sample_phase, as clock, so its data changed one XOR delay ahead of its own clock edge and inside the setup window. The zero-delay RTL hid the race. The flag now takes the inverse of sample_phase, which has the same value after the load and has been stable since the hold edge.

## Comparator offset shift far above its limit

comparator_offset with 20 samples at each corner gave a shift between 0.45 V and 0.02 V common mode of 2.2 to 4.3 mV rms, with a worst sample of 10.5 mV at ff_cold, against 1.0 mV (`signoff sim signoff/aresma.toml comparator_offset --corner ss_cold,tt,ss_hot,ff_cold --samples 20`). Shifting one device threshold at a time at ss_cold showed the cause. At 0.02 V common mode the input pair leaves saturation once the x nodes pass its gate voltage plus its threshold, which is where the series latch PMOS turn on, so the pair's gain ahead of the latch is only about 2. A millivolt of latch PMOS mismatch then moves the offset by 0.42 mV at 0.02 V against 0.06 mV at 0.45 V. NMOS capacitors on the x nodes, as in the comparator section of the reference report "100 MS/s SAR ADC", cut that sensitivity about threefold at some cost in speed. A weaker tail, longer or lower-threshold latch devices, body ties, larger latch area, a delayed latch release and latch bleeders did not help. No sizing of this StrongARM was found that reaches 1.0 mV, so the row stays open for an architecture change (a preamplifier stage or a switching scheme that keeps the common mode up). The two-stage comparator below replaced it.

## Two-stage comparator: offset terms and the sigma target

The two-stage comparator meets offset_shift on all 20 samples at every corner, with a worst shift of 0.73 mV at ff_cold, but the plan's sigma target of 0.3 mV is met only at ss_hot and ss_cold (sigma 0.351 mV at ff_cold, 0.306 mV at tt, 0.282 mV at ss_hot, 0.263 mV at ss_cold; `signoff sim signoff/aresma.toml comparator_offset --corner ff_cold --samples 20`, then the other corners). Perturbing one device group at a time at ff_cold (alter on delvto, factuo and l in scratch decks) found the terms that the first cut had left unattributed: length mismatch, which the kit gives as an absolute 2 nm and not scaled by area, on the short latch devices. At 0.13 um the latch PMOS took 0.082 mV a side, as much as the latch NMOS threshold, and latch input length and latch NMOS length took about 0.094 mV each. Every latch term shares the factor 1/G45 - 1/G02, and at 0.02 V the pair enters triode once its drain nodes pass about |Vtp| + 0.02 V, which caps G02. Three attempts are recorded: latch inputs of 2 by 6/0.5 um (rms 0.43 mV over 6 samples at ff_cold), inputs of 4 by 4/0.5 um (sigma 0.363 mV, but loop_time at ss_hot took 71.05 ns), and the final cut with 0.2 um latch PMOS, a 1.2 um tail and a faster reset (sigma 0.351 mV, loop_time 68.3 ns). The remaining terms at ff_cold are the latch input threshold (about 0.14 mV a side), latch NMOS threshold (0.08 mV), pair current factor (0.06 mV), latch input length and latch PMOS length (0.05 mV each). Twice the latch input area would halve the largest term, but the decision at 0.45 V then passed 2.0 ns at ss_hot. A narrower tail (0.8 um) also took 2.03 ns, and a wider tail or a wider pair made the offset worse.

## Both comparator outputs high at ff_cold

In the two-stage comparator both latch nodes dip together to 0.46 to 0.56 V before the latch regenerates. A first inverter with a lowered threshold still tripped on that dip at ff_cold (both outputs near 1.34 V, comparator_polarity) and at ss_cold near zero input. Each first inverter now takes its pull-up supply from the other latch node, so it can rise only after the winning node has recovered. comparator_polarity then reads at most 31 mV on the losing output at every corner, and the row comparator_outputs_exclusive holds it. The timing measured before this fix was optimistic, because those outputs fired on the dip.

## Two-stage comparator too slow for the conversion time

The first two-stage cuts took more than 2 ns from latch to output at ss_hot with long latch devices, and then 71.05 ns for ten decisions in loop_time at ss_hot, because the reset took 0.75 to 0.99 ns while the precharge fought latch inputs that stayed on. Shorter cross-coupled devices (NMOS 0.3 um, PMOS 0.2 um), a 1 um drain reset, 2 by 1 um precharge and a 1 um first-inverter NMOS brought the reset to 0.54 to 0.67 ns, and a 1.2 um tail brought the decision to 1.87 ns and the conversion to 68.3 ns (`signoff sim signoff/aresma.toml loop_time --corner ss_hot`, schematic array).

## Comparator noise bench saved no data

The first comparator_noise deck printed no noise figure, because a transient's save list was still active when `.noise` ran. The deck now resets before the noise analysis.

## Comparator and timer found no operating point at ss_cold

The comparator with its timer failed its operating point from the all-zero guess at ss_cold. The block benches start the loop in reset with `.nodeset v(clkc)=0`.

## Timer delay spread with an rhigh resistor

An rhigh delay resistor gave 2.8 to 5.9 ns over the corners, because its negative temperature coefficient adds to the wcs corner at ss_cold. The timer now uses rppd into a thin-oxide NMOS capacitor, and a ratioed NMOS detector near the NMOS threshold, because a CMOS half-supply detector was starved at ss_cold and added 1 ns. A 6 um PMOS resets the timing node within the short ready-low pulse, which the first reset device did only to 81 to 85 percent.

## Bootstrapped switch turn-off

The first turn-off kick from clksb through a capacitor was too weak, the gate fell slowly and its charge went into vin. At ss_cold a slow control edge made the sampling instant depend on vin and THD was -66.9 dBc, and a larger boost capacitor made it worse (-65 dBc). A PMOS kick device of 8 um with a 6 by 6 um kick capacitor gives -75 dBc there. A 1 um pull-up held control high at ss_cold so track never started, and is now 0.3 um. The kick node rose 0.5 V above boost_top at track start and is now driven by a slow kick driver with a re-arm device. At ss_cold the bootstrap island rose 0.4 V at turn-off and put 1.61 V across the guard cascode, which a 200 fF capacitor on the bottom plate now absorbs. The bottom plate went below ground at track start until its ground was released on the delayed edge.

## Switch leakage at 125 C with fast devices

switch_droop reads 1.68 LSB over 75 ns at ff_cold moved to 125 C, against 0.1 LSB (`signoff sim signoff/aresma.toml switch_droop --corner ss_hot,ff_cold --at temp=125`). switch_leakage measures the held switch there at 114 nA with the top plate at +14 mV and 566 nA at -50 mV, where the droop budget allows 7.6 nA. On the 24 um sampling device alone (fast devices, 125 C, 0.875 V across) the leakage is 114 nA with the gate at 0 V, 14.4 nA at -0.1 V and 1.9 nA at -0.2 V, so the gate must sit near -0.13 V or lower in hold. A longer channel leaks more in this kit (490 nA at 0.26 um).

The first three attempts are recorded here, and none met the row.

1. Sizing alone. The budget allows only about 1.5 um of sampling width, far below the Ron that switch_thd needs at ss_cold.
2. A sampling gate split from the bootstrap gate by a 6 um PMOS, with a cap_cmim kick below ground in hold (scratch copies of the switch_droop deck at fast devices, 125 C, 1.32 V). The PMOS pulls the gate down only to its own threshold (about 0.19 V), and the floating gate then follows the input step through the overlap capacitance, so droop read 29.6 to 30.9 LSB. A 12 um driver with a 5 by 5 um kick capacitor took the gate to -0.14 V only 45 ns after turn-off, and the held plate moved by about 20 LSB. A negative gate also puts 1.52 V across xmcharge, xmpullup and xmrearm, whose gates are on the gate node, so a working version needs its own level-shifted release and hold path.
3. A T-switch of two 48 um devices with the middle node grounded in hold. It leaked 33 nA at +14 mV (0.43 LSB over 75 ns) and doubled the hold capacitance to 36 fF, which lowers the boost and the Ron margin at ss_cold.

The row stayed open with its best figure, 1.68 LSB, until the hold rail below. The same measurement, with the gate at ground, set the lowest allowed top plate: at -34 mV the held switch passes 380 nA, which loses 0.1 LSB in a 1.5 ns dip, so the whole-circuit rows hold every top plate at or above -34 mV.

## Linearity at fast devices and 125 C

The model bench with the ff_cold device corner moved to 125 C, on the release before the hold rail, read DNL 1.089 LSB at 1.08 V and 1.107 LSB at 1.32 V against 0.6, and INL 0.990 and 0.993 LSB against 1.0 (`signoff sim signoff/aresma.toml model --corner ff_cold --at temp=125 --at vdd=1.08`, then 1.32, no mismatch). The conversion bench there read both mid-scale samples one code off (code error 2) at a SINAD of 58.2 dB (`signoff sim signoff/aresma.toml conversion --corner ff_cold --at temp=125`). The cause is the held switch's off current of about 114 nA with its gate at ground, and these cases are now the rows dnl_fast_hot, inl_fast_hot and conversion_mid_scale_fast_hot.

## Hold rail for the sampling gate

The sampling gate is now held on a rail near -0.2 vdd in hold, pumped from the clock in every track phase. Each attempt below ran switch_droop with the ff_cold device corner at 125 C (`signoff sim signoff/aresma.toml switch_droop --corner ff_cold --at temp=125 --at vdd=1.08,1.32`).

1. A 0.3 pF pump capacitor over a 1.2 pF divider and a 1 pF rail, with plain cross-coupled level shifters, and four 200 ns periods before the droop window. The rail stepped up by 75 mV when the hold devices switched, because the release node falls from about 1.2 V to the rail and the gate from ground to the rail, and it had not settled in four periods. The gate sat at -0.094 V and droop read 0.283 LSB at 1.32 V.
2. A 0.6 pF pump capacitor over a 2.4 pF PMOS divider to vdd and a 2 pF rail. The gate sat at -0.119 V (1.08 V) and -0.143 V (1.32 V), and droop read 0.157 and 0.111 LSB.
3. 0.9 pF over 3.6 pF, a 3 pF rail and eight periods before the droop window. Droop read 0.099 LSB at 1.08 V, just inside the row.

hold_rail then stopped with "timestep too small" at ss_cold. The waveform showed neghold stuck near 0.6 V while its 1 um pull-up fought the 0.3 um cross-coupled NMOS, and the crowbar current lifted the rail to +0.09 V. Each pull-down of the level shifters now has an input NMOS in series that turns off with the edge that turns its pull-up on, so they flip without contention and draw no crowbar charge from the rail. The same run showed the rail at +0.24 V at the end of the first hold after power-up, because the PMOS divider to vdd lifted the pump node with the supply ramp before its first reset, which would have left the gate above ground for the first conversions. The divider is now a cap_cmim to ground, and the rail reads at most -0.05 V at the end of the first hold after power-up. With that, the gate sits at -0.163 V (1.08 V) and -0.194 V (1.32 V), droop reads 0.070 and 0.047 LSB, and switch_leakage reads 4.0 and 2.4 nA with the plate at +14 mV against 114 nA before, all at fast devices and 125 C.

## Hold rail engaged late at ss_hot

switch_droop at the ss_hot device corner, 125 C and 1.08 V read 0.269 LSB with the top plate moving down, not up toward the input. The waveform showed holdlate rising 4.7 ns after the sampling edge, inside the droop window, and the gate's step from ground to the rail coupled 0.5 mV into both plates through the sampling device's overlap capacitance. The step is common to both sides, but it came later than the bottom plate needs (grounded within 1 ns there). The two long-channel delay stages are now 0.5 um long into 12 fF, holdlate rises 0.8 ns after the edge at ff_cold and within 2.5 ns at ss_hot, and droop there reads 0.001 LSB.

## switch_thd found no operating point at ss_cold

With the hold rail, switch_thd at ss_cold stopped in the operating point ("timestep too small"), because the rail, the pump node and the level shifters' stack nodes have no DC state of their own. switch_thd, switch_droop and switch_stress now power up from zero with uic, as the whole-circuit benches do. The clock still starts high, so the record keeps its sample instants. THD at ss_cold then read -72.8 dBc against -73.7 dBc before the rail. The power-up ramp crossed the low level of clksb without a full edge, so the buffer edge times read 100 ns until they were measured after 150 ns.

## Top plates dipped at track start

The first rail design held the boost off for about 0.3 ns after clks rose, until neghold had cut the gate's path to the rail. The conversion bench at fast devices and 125 C then read a lowest top plate of -27.4 mV (-4.6 mV before the rail). A copy of its deck over the first 620 ns showed the dip at each rising clk, while every bottom plate returned to vref and the reference sagged with the plates still floating. The hold and release paths to the rail now have a series NMOS on clksb, which lets go one buffer delay after clks rises, so the boost starts with clks again, and the same copy reads -6.7 mV.

## Device-voltage check

`.param SWSOA=1` had no effect ahead of the model library, whose own `.param SWSOA=0` comes later. The operating point's Newton iterations printed absurd values (4.97e6 V), so the counting drops every line before the initial transient solution. switch_thd with the check wrote a 70 MB log, so the check runs in switch_stress, the first 1.2 us of the same network, which reaches the extremes of the whole record. The model prints with %g, so a line reads `Vdb=1.6 has exceeded Vdb_max=1.6`, and the counting compares with at least, not above. The check also prints at Newton iterations during the transient. In loop_time those lines name flip-flops, comparator inverters and the timer's clock gate, whose accepted waveforms stay below the printed values, so device_voltage_loop counts lines that are not in the circuit, and the row stays in signoff/pending. With the hold rail the level shifters' stack nodes swing in the iterations too.

## Level shifters of the hold rail above the device limits

switch_stress confirms each line of the kit's check against the accepted waveform, which it saves. With the series input devices, the level shifters' high outputs floated while the input pull-up had let go and the other side had not yet risen, and the other side's rising edge kicked them to 1.64 V at tt and 1.77 V at ff_cold, 0.45 V above vdd, so xmtrackdownb read 1.95 V from drain to source (`signoff sim signoff/aresma.toml switch_stress --corner tt,ss_hot,ff_cold,ss_cold`, 32 unsafe pairs at ff_cold). A cross-coupled PMOS keeper on each output now holds it at vdd through the hand-over, and the count fell to 0 at tt, ss_hot and ss_cold and to 12 at ff_cold (8 at ff_cold moved to 125 C). The rest are kicks of 0.12 to 0.16 V above vdd at the clock edges, through the gate-drain capacitance of the devices that the other output drives, while the rail sits at -0.23 V, so xmpumptransfer reads 1.671 V gate-source for a few hundred ps. Input pull-ups of half the width left the figures within 5 mV. These are the three recorded attempts at the row device_voltage_switch, after the plain cross-coupled shifters of the first rail, and the row stays in signoff/pending. A rail about 70 mV shallower would remove the excess, but because the rail scales with vdd it would leave the gate near -0.1 V at 1.08 V, where the switch leaks about 14 nA, so droop at 1.08 V would pass its row (an estimate from the leakage figures above, not run).

## Model weights at -40 C with the hold rail

In the CI run of commit 8abc51b the model bench stopped at ff_cold sample 4 and ss_cold sample 4, and ff_cold samples 2, 5 and 6 and ss_cold samples 1 and 2 read DNL of 2 to 15 LSB. Their parameter files showed weights off by up to 6 LSB (weight_n0 to weight_n3 each 6.4 LSB high at ff_cold sample 4, every n weight 1.4 % low at ff_cold sample 2). The weights bench is an AC analysis without a clock, where the hold rails have no operating point of their own, and at -40 C the leakage that sets them is too small to pin them. The same weights deck with both rails held by a source read the weights of ff_cold sample 4 within 0.06 LSB of the others. The bench now holds both rails at -0.2 vdd, and the model bench at all four corners with six samples then met every row (`signoff sim signoff/aresma.toml model --corner ff_cold,ss_cold,tt,ss_hot --samples 6`).

## Mid-scale codes at ss_hot with the hold rail

The same CI run converted the two samples held at +0.258 and -0.26 LSB from mid-scale at ss_hot as 511 and 512, a code error of 2, where the release before the rail read 0. The cause has not been found. At ss_hot the gate steps from ground to the rail about 2.5 ns after the sampling edge, while the first compares run, which is one candidate, but no waveform has shown it yet. The row stays in signoff/pending.

## Model offset below 0.02 V and one-sided Cp/Ct

The model held the comparator offset at its 0.02 V value below 0.02 V, while the last decisions are taken near 0 V. With points at 0 V and -10 mV the worst model DNL rose from 0.50 to 0.53 LSB (ff_cold sample 6). The model bench took Cp/Ct from the p side alone, and sar_adc had no route wiring, so the datasheet quoted the full scale of the array alone (at least 1.776 Vpp). With the switches, the comparator and the routes it is 1.760 to 1.767 Vpp.

## Power above the block budgets

The per-block power bench reads sar_dac, comparator, compare_timer with clock_buffer and sar_logic above the architecture's budgets at tt. In compare_timer the timing capacitor is recharged with 153 fC at each falling ready, about 18 uW, and its detector draws a steady 10.4 uA while the timing node is above the detector's threshold, about 40 % of the time (a scratch copy of the timer with its PMOS sources sensed apart, not committed). vdd_decap draws 5.36 uA of gate current at tt and 64.6 uA at fast devices, 1.32 V and 125 C, which is most of the idle current. The total meets its row, and the block budgets are listed in signoff/pending.

## Gate stress at ff_cold

switch_thd at ff_cold reads 1.395 V gate-source and 1.398 V gate-drain, above 1.32 V. A scratch copy of switch_thd at ff_cold that printed every device showed that most of it comes from nodes dipping below ground, not from clock overshoot. control dips to -79 mV at the turn-off edge when vin is near 0 V, as the falling clks couples through xmstart and the falling kick through xmkick's gate-drain capacitance, which puts 1.396 V across xmguard. boost_bottom dips to -39 mV at track start (xmground, 1.362 V), and the kick node bumps to 1.336 V (xmkick and xmarm, 1.36 V). clksb reaches 1.348 V and clks 1.333 V, which are Miller bumps of the buffer inverters. A 3 by 3 um capacitor from control to boost_bottom only lowered xmguard to 1.377 V. Because vdd is exactly 1.32 V at ff_cold, any coupling bump breaks the rule, and it stays listed.

## Logic synthesis and flow

Yosys left assign statements in the netlist without `splitnets -ports`, and $scopeinfo cells without `flatten -noscopeinfo`, so two netlists are written (one for Icarus, one for the SPICE converter). The clock tree and port buffers put four buffers between ready and the bit registers (-0.47 ns setup), fixed with `DONT_BUFFER_PORTS=1` and trees on clks and finish only. The fanout limit of 8 of the kit's driving cell made the flow buffer outp (-0.08 ns setup), fixed by giving outp and outn an input transition instead of a driving cell.

## Whole-circuit transients stopped at ff_cold

loop_time and supply_ripple stopped at ff_cold with timestep too small, blamed on the supply node behind the bench's 0.5 ohm (a first full `signoff run signoff/aresma.toml`). Trapezoidal and gear integration, a 10 pF board capacitor on that node, rshunt and looser tolerances did not help. A plain 4 ohm resistor in place of the kit's rsil in vdd_decap let the run finish, so the rsil model was the cause. The damping resistor is now an rppd of 45 by 0.5 um (about 4 ohm), and the supply path still peaks by only 1.1 dB.

## Weights bench found no operating point at ff_cold

The weights bench started converting at time zero, and its operating point failed at ff_cold with both switches off. The clock now starts 20 ns early, so the operating point is found in track.

## Top plate dipped to -0.27 V after the MSB drop

loop_time at ff_cold read a lowest top plate of -273.6 mV (`signoff sim signoff/aresma.toml loop_time --corner ff_cold`, schematic). A plain ngspice run of the array behind both switches, with bit 8 dropped by two kit inverters, showed the cause at ff_cold and ss_cold: the 8 um NMOS of bit 8 pulled its bottom plate down faster than the 4 um PMOS of bit 7 held its own plate at vref, so that plate fell to 0.25 V and took the top plate 0.27 V below its final value. The PMOS drivers were first made six times the NMOS width (24 and 4 um for bit 8), and dac_step on the schematic array then read no dip below the final value at tt, ss_cold, ss_hot and ff_cold, with the error 3 ns after the driver edge down from 4 LSB to 0.02 LSB at ss_cold, because the stronger PMOS also restore the undropped plates sooner (`signoff sim signoff/aresma.toml dac_step --corner tt,ss_cold`). The extracted array then needed a stronger bit 8 NMOS, and the final drivers (6 and 32 um for bit 8, PMOS three to five times the NMOS) are described in the note on settling of the extracted array.

## Conversion bench met its step without the kit-cell delay

The conversion bench runs the d_cosim view of sar_logic, whose falling ready to driver input took 0.197 ns at tt against 0.421 ns for the kit cells (both measured by the bench on the logic stimulus), so every step had about 0.22 ns more settling than the real loop. The bench now measures both views at its corner first and lengthens the d_cosim delay by the difference. It also measures the aperture of the front end and sets the sine phase so that one sample is held 0.3 LSB above mid-scale and another 0.3 LSB below, which converts the codes 512 and 511 where the loop is weakest (`signoff sim signoff/aresma.toml conversion --corner tt`, schematic).

## sar_dac layout: LVS shorts from the device generator

The first drawn array failed LVS with vref shorted to vss and drains shorted to sources, because Magic's MOS generator puts Metal2 over every source and drain strip by default and the script's own Metal2 straps joined them. The devices are now generated with `viasrc 0 viadrn 0 viagate 0`, and the script draws its own vias. The gates of the multi-finger drivers were also shorted, because `gencell` placed each device by its bounding box, which is larger than the device, so the devices sat off-centre from the vias. They are placed with `getcell ... child 0 0 parent x y` (`signoff run signoff/sar_dac.toml`, lvs).

## sar_dac layout: first DRC

The first KLayout DRC of the array failed seven rules: M1.d on 0.16 um gate pads without the generator's vias, the Via1 enclosure rules V1.c, V1.c1 and M2.c1, MIM.e where TopMetal1 bridges between ring units came too close to the capacitors, and TM2.a and TM2.b on 1.9 um TopMetal2 stubs. The pads and straps are wider, the ring is tied through TopMetal2, and TopMetal2 buses replace the stubs. Drivers of 0.3 um width failed M1.d, V1.b and V1.c again at their gate contacts, so the smallest NMOS stay at 0.5 um.

## sar_dac layout: top plates coupled with interleaved sides

With the p and n units interleaved on one grid, extraction gave 110 fF between the two top plates and 42.6 and 24.4 fF to vss, about 7.7 percent of the array by calculation from the extracted capacitors (the Cp/Ct bench was not run on that version). Each side now takes its own half of the grid and is common-centroid about its own half. The top plates then couple by 3.4 fF, and dac_parasitic reads Cp/Ct of 1.10 to 1.33 percent over tt, ss_hot and ff_cold (`signoff run signoff/sar_dac.toml`, extracted layout).

## sar_dac layout: settling slower on the extracted array

loop_time at tt with the extracted array left 0.297 LSB of extrapolated top-plate error at the compare, against 0.085 LSB on the schematic array (first drivers, 8 um NMOS and PMOS on bit 8). A single MSB step of the DAC alone showed that bottom-plate wiring and the coupling between bottom plates of neighbouring bits cause it (0.65 LSB 3.5 ns after the edge on the first drawn array, 0.17 LSB with the bottom-to-bottom coupling removed from the extraction). Columns of the same bit now stand in pairs with a doubled gap where two bits meet (0.29 LSB), and the resized drivers (6 um NMOS and 32 um PMOS on bit 8) bring dac_step on the extracted array to 0.02 LSB at ss_hot and 0.04 LSB at ff_cold 3 ns after the edge (`signoff sim signoff/aresma.toml dac_step --corner ss_hot,ff_cold,ss_cold`).

## Cp/Ct bench printed -201 percent

The first dac_parasitic deck integrated the switched charge with the wrong sign. It was found by its impossible figure and fixed before the row was judged.

## Kit-rule script missed an odd limit

The wide-line spacing script did not catch a width limit changed to 0.305 um, because of rounding to the 5 nm grid. The tests that change each limit in turn showed it. The script now works on the shapes scaled by two.

## Data lead below 0.3 ns at ff_cold

With the two-stage comparator and the extracted array, loop_time at ff_cold read 0.212 ns from the comparator output to the falling ready, against 0.3 ns (`signoff sim signoff/aresma.toml loop_time --corner tt,ss_hot,ff_cold,ss_cold`). The ready NOR of compare_timer pulled down with 0.6 um NMOS, so ready followed outp by little more than one fast gate delay. Its pull-down devices are now 0.4/0.15 um, which gives 0.304 ns at ff_cold and 0.70 ns at ss_hot. The same change shortened the timer resistor from 44 to 36 um, because the resized drivers settle sooner, and conversion_time at ss_hot went from 68.3 to 65.4 ns.

## Logic flow missed setup with the measured ready edge

With ready given its measured falling transition (0.81 ns at ss_hot) instead of a buf_8, `make logic-flow` read -0.108 ns of setup slack on the swp outputs and -0.014 ns of hold slack at the slow corner. The slow ready edge adds 0.29 ns in the bit clock NOR, and the constraints took the fast corner's comparator reset (0.25 ns) at both corners. The constraints now take each corner's measured reset (0.92 ns at ss_hot, 0.31 ns at ff_cold) in the per-corner timing, and the driver input budget is 1.0 ns after falling ready, which loop_time's settling wait covers (at least 3.8 ns from the driver edge to the next compare at ss_hot, where dac_step settles to 0.02 LSB in 3 ns). The flow then reads 0.093 ns of setup slack and 0.152 ns of hold slack.

## Model DNL of 1.4 LSB from step weights

The first model bench took its weights from the top-plate steps of a full-scale conversion sequence, and it read a DNL of 1.22 to 1.46 LSB at codes 511 and 512 at ss_hot (`signoff sim signoff/aresma.toml model --corner ss_hot`, six samples). There the MSB read 252.57 LSB against 251.45 LSB for all lower bits and the dummy together. The MSB step ran from 0.9 to 0.45 V, where the comparator's PMOS input is off, and the small steps ran near ground, where it is on, so the voltage dependence of the top-plate capacitance was folded into the bits. At a compare both plates sit at the same level, and a code transition depends only on the capacitor ratios. The weights are now the small-signal gain from vref to each held top plate at 0.45 V, with both switches off and the comparator attached. A 10 Mohm bias holds the plates at that level, the operating point falls back to ngspice's transient operating point, and the printed held level reads 0.450 V. The MSB then equals the rest within 0.01 LSB, and the DNL at ss_hot reads 0.17 to 0.35 LSB in the same six samples.

## Model gain 0.34 percent below the transistors

With those weights the conversion bench at tt read model_error_lsb = 2, and the difference grew with the distance from mid-scale (0 within 96 codes, 2 near both ends), which a fit gives as a model gain 0.34 % low (`signoff sim signoff/aresma.toml conversion --corner tt`). The weights run switched each bit on both sides at once. An AC run with one side switched shows that a bit also moves the other side's top plate by 0.15 % of its step (bit 8 of the p side: 251.22 LSB on its own plate and 0.377 LSB on the n plate), so switching both sides added that coupling to every weight, where a conversion subtracts it. Each bit is now switched on one side alone and the coupled part is subtracted. The model rerun with those weights on the same 32 samples differs from the transistors by at most 1 LSB.

## Load pulse at rising clks below the flip-flop minimum width

In the first form of the converting flag, finish rose at rising clks through clks and converting and fell again as soon as load_phase had cleared converting, one flip-flop and two gates later. Scratch ngspice runs of the kit-cell netlist on the logic smoke stimulus (clks edges of 0.5 ns, the third conversion cut short by rising clks) gave that pulse 0.78 ns at tt, 1.25 ns at ss_hot, 0.51 ns at ff_cold and 1.32 ns at ss_cold at half supply, with rising edges of 0.39 to 0.83 ns, and it peaked at only 90 to 97 percent of the supply. At those edges the kit's Liberty asks 0.94, 1.38 and 0.65 ns of high time at the clock of sg13g2_dfrbpq_1 (typical, slow and fast files). The loads still came out right, but below the cell's characterised limit. The clks term and the enable window now take the flag from flag_phase, one register later, so the pulse spans load_phase and flag_phase. The same runs then give 1.07 ns at tt, 1.70 ns at ss_hot, 0.70 ns at ff_cold and 1.76 ns at ss_cold, each reaching the supply. The margin at ff_cold is only 0.05 ns, and it comes from the slow clks edge of the stimulus, which widens the limit. In the final form the loads after decision 9 give 0.96 to 2.46 ns with edges of 0.21 to 0.44 ns, well above their limit. Because decided[9] now falls only after flag_phase has toggled, a conversion that ends just as clks rises also gives a single finish edge.

## Logic flow timed the converting flag against en

With the first form of the converting flag in sar_logic, where en and the enable window took the flag from load_phase, `make logic-flow` read -1.465 ns of setup slack at the slow corner and -0.355 ns at the fast corner. The path ran from load_phase to the en output, which is timed against the driver budget of 1.0 ns after a falling ready. That path is false in operation, because load_phase toggles only at a load, when en is already held low by last (after decision 9) or by clks (at rising clks). The final form takes en and the window from flag_phase, one register later (see the note on the finish pulse). flag_phase is clocked by the end of converting, which STA does not trace as a clock, so that path is not timed, and it is false in operation for the same reason. The flow then needs no exception and reads 0.098 ns of setup slack and 0.153 ns of hold slack with no route violation.

## Model block benches lost their operating point at ss_cold

Two of six mismatch samples of the model bench at ss_cold stopped in the switch run with "Transient op failed, timestep too small" at node xsupply.mid (`signoff sim signoff/aresma.toml model --corner tt,ff_cold,ss_cold`). The operating point with the boost capacitors and floating top plates has no unique solution, and some mismatch draws left ngspice without one. The switch and settling runs now power up from zero (supply and reference ramped in 2 ns, `uic`), and they use only the holds after a full precharge of the boost capacitors, from 105 ns on. The six ss_cold samples then ran, and the rerun of the failing sample's switch run gave an aperture of 0.22 ns.

## Model faults found by the logic bench

The first logic bench around the model showed three faults of the model itself. A parameter file missing timer_delay_ns was accepted with the timer at 0, because the reader only counted lines (a run then read settling_error_lsb = 179 LSB). The clock buffer copied clk into clks in an initial block, so a testbench that set clk at time zero could leave clks low until the first edge and convert a sample never taken. A compare cut short by a brief drop of en waited for en to fall again, which stalled the loop until rising clk. The reader now requires every parameter exactly once, the buffer copies clk in its first pass, and an interrupted compare restarts as soon as en is high again. logic_bench then read 0 failures.

## CI run of the model rows took 151 minutes

The clean-clone CI run of commit 913e665 took 9039 s. Its rows took 90 minutes, but the faults check reran the dnl row for the planted array fault, 24 model runs at two at a time, for 59 minutes. The fault is now aimed at dnl_typical, the same DNL of the model at tt without mismatch, which reruns one model run and fails at 4.03 LSB with the fault (against 0.13 LSB without it).

## Compare step cap above half the latch time constant at ff_cold

Every whole-circuit deck capped its step at 20 ps, half of the 40 ps time constant of the first single-stage comparator. comparator_polarity now times the latch split growing from 20 to 200 mV at a near-zero input, and the two-stage comparator regenerates with 27.0 ps at ff_cold, 46.3 ps at tt, 79.2 ps at ss_hot and 81.6 ps at ss_cold (`signoff sim signoff/aresma.toml comparator_polarity --corner tt,ss_hot,ff_cold,ss_cold`, schematic). A scratch run of the same deck at ff_cold with 5 ps steps read 30 ps between 1 and 300 mV of split. So the 20 ps cap was above half the time constant at ff_cold. Each whole-circuit run now measures the time constant at its own corner with the comparator_polarity deck, and benches/capped_deck.py, conversion and supply_ripple drive ngspice's shared library so that a step taken while clkc is high is cut to half of it (13.5 ps at ff_cold, 40.8 ps at ss_cold). Outside the compares ngspice's own error control sets the step, up to 100 ps. loop_time at ff_cold with the new cap converts 512, 511 and 514 as before, with 40.27 ns for ten decisions and the same 0.304 ns data lead (`signoff sim signoff/aresma.toml loop_time --corner ff_cold`).

## More device-voltage lines with longer steps in loop_time

loop_time through the shared library with steps of up to 100 ps outside the compares read the same codes at ss_cold (512, 511 and 514), but the kit's device-voltage check printed 15405 lines, 3374 device and terminal pairs off the safe list, against none with the 20 ps steps (`signoff sim signoff/aresma.toml loop_time --corner ss_cold`). The printed values reach 3.9 V in a 1.08 V circuit, and the check prints at every Newton iteration, and loop_time does not yet confirm its lines on the accepted waveform. loop_time therefore keeps its 20 ps step outside the compares, and only the compare cap from the latch applies on top of it.

## Power measures failed in the shared library

power's measures averaged par() expressions, which ngspice turns into vectors of their own. Run through the shared library with a save list, those vectors were not saved, and every share read "failed". The measures now average the plain node voltages and branch currents and scale them in param measures. power at tt then reads 249.2 uW against 248.3 uW with the former 20 ps steps everywhere (`signoff sim signoff/aresma.toml power --corner tt`).

## Logic delay read 25 to 33 percent short

The logic runs of the model bench and of the conversion bench drove ready from a kit nor2_2, about ten times stronger than compare_timer's NOR. Falling ready to the bit-8 driver input read 0.457 ns at tt and 0.720 ns at ss_hot, where the whole circuit takes 0.600 and 0.979 ns. The stimulus now takes ready from compare_timer with its en load, and the runs read 0.602, 0.977, 0.384 and 1.089 ns at tt, ss_hot, ff_cold and ss_cold, within 8 ps of the whole circuit's bit-8 delay. With the weak NOR, decisions forced for 1 ns ended before ready had fallen at ss_hot and ss_cold, so the bit clock never fired. The forced decisions are now held for 2 ns.

## comparator_offset's score counts a second compare

The offset search judges each step by the output balance integrated over 8 ns. At the fast corners the timer starts a second compare within that time, and within about 24 uV of the offset the second compare decided the other way in 8 of 480 search runs at ff_cold, and set the score in 3 of them. Stopping each run at its first decision would move offset_002_mv of ff_cold sample 5 from -0.903 to -0.854 mV. The faster search keeps today's score exactly: it bisects on first decisions, runs the full 8 ns at the final bracket and on every step between the checked edges, and gives the same offsets on all 80 samples of the four corners.

## Ten decisions took 70.2 ns on the routed logic

With the flow's loads taken from the drivers' gate capacitance (33 to 94 fF a line against 4 to 36 fF) and loop_time simulating the flow's own netlist with its extracted wire, ten decisions took 70.18 ns at ss_hot against the 70 ns row, because ready carried 109 fF: ten bit-clock NOR gates, the ten counter registers' clocks and 23 fF of wire (scratch configuration of loop_time on the routed netlist at ss_hot). nor2_1 bit-clock gates lowered ready to 51 fF but cut the data lead at ff_cold to 0.255 ns, below its 0.3 ns row, and nor2_1 gates without a buffer still read 69.21 ns. The counter registers now take ready through one buf_1, kept by the flow, which leaves about 74 fF on ready and one NOR between ready and each bit register. loop_time on that netlist reads 66.91 ns at ss_hot and 41.03 ns at ff_cold with the codes 512, 511 and 514 and a data lead of 0.721 and 0.314 ns. The routed logic also raises power at tt from 248.3 to 272.1 uW, because its extracted wire is 522 fF against the 151 fF estimate and its sw routes add 545 fF.

## Kit-cell logic run stopped at ss_cold sample 5

In the clean-clone CI run of commit 1d5fb0a the model bench at ss_cold, mismatch sample 5, stopped in its kit-cell logic run with timestep too small at 41.3 ns on the supply node, after a singular-matrix warning on a flip-flop's internal clock node. That run had been given a 0.5 ns maximum step to save time, which the other 23 samples and the four conversion runs survived. The same deck with ngspice's default 50 ps maximum step ran through (a direct ngspice run of the failed sample's deck), so the logic runs keep the default step.

## Offset shift above 1.0 mV at fast devices and 125 C

comparator_offset read a worst offset shift of 1.074 mV at fast devices, 1.08 V and 125 C and 1.270 mV at 1.32 V (sample 15, sigma 0.321 and 0.401 mV over 20 samples), against 1.0 mV (`signoff sim signoff/aresma.toml comparator_offset --corner ff_cold --at temp=125 --at vdd=1.08,1.32 --samples 20`). The locked corners put fast devices only at -40 C, where the worst sample read 0.73 mV. The model bench there, with the dnl row's six samples, read DNL up to 0.662 LSB at 1.08 V and 0.840 LSB at 1.32 V (sample 5), 5 of 12 above 0.6 LSB.

Scratch copies of the 20 runs at 1.32 V, with the mismatch of all but one device group switched off (mm_ok=0), gave an rms shift of 0.363 mV from the latch inputs, 0.266 mV from the latch NMOS, 0.252 mV from the latch PMOS and 0.129 mV from the input pair, and at most 0.061 mV from each other group. With mm_ok=0 each group draws other values than in the full run, so these figures compare groups, not samples. The latch therefore carries most of the shift through the preamplifier's gain. A nominal run at the same condition with a 1 mV input shows the cause in the x-node waveforms. At 0.02 V common mode the differential x voltage per input volt grows only from 1.26 to 1.36 between x levels of 0.3 and 0.4 V, where the pair's drains come within about its threshold of its gates, while at 0.45 V common mode it grows from 1.49 to 2.43. The latch inputs had pulled dp only down to 0.90 V at x = 0.4 V, so the latch decided on the stalled gain. The runs show the stall and the shift growing with temperature at fast devices. The thresholds at each corner were not read out, so the reason that fast devices at 125 C stall the most is not shown.

Wider and shorter latch inputs pull dp down at a lower x level. With six units a side of 4 by 0.4 um in place of four of 4 by 0.5 um (9.6 against 8 um2 a side), dp reaches 0.53 V at x = 0.4 V in the same run. The larger x-node load slowed the decision at ss_hot, so the tail went from 1.2 to 1.4 um. Each cut below was run on scratch copies with comparator_offset at both conditions (20 samples each) and comparator_polarity at ss_hot.

| Latch inputs a side, tail | Shift sigma at 1.08 and 1.32 V (mV) | Worst of 40 (mV) | Decision at ss_hot (ns) |
|---|---|---|---|
| 4 of 4/0.5 um, 1.2 um (before) | 0.321, 0.401 | 1.270 | 1.868 |
| before, pair n-well on vdd | 0.230, 0.239 | 0.830 | 1.989 |
| 4 of 4/0.3 um, 1.2 um | 0.410, 0.501 | 1.563 | 1.662 |
| 5 of 4/0.5 um, 1.2 um | 0.236, 0.255 | 0.879 | 1.990 |
| 5 of 4/0.4 um, 1.2 um | 0.242, 0.275 | 0.977 | 1.878 |
| 6 of 4/0.5 um, 1.2 um | 0.147, 0.157 | 0.586 | 2.111 |
| 6 of 4/0.4 um, 1.2 um | 0.140, 0.155 | 0.586 | 1.996 |
| 6 of 4/0.35 um, 1.2 um | 0.142, 0.157 | 0.684 | 1.943 |
| 8 of 4/0.3 um, 1.2 um | 0.156, 0.176 | 0.732 | 2.129 |
| 6 of 4/0.4 um, 1.4 um (adopted) | 0.164, 0.194 | 0.781 | 1.885 |

Area alone did not decide it: five units of 4 by 0.5 um hold more gate area than six of 4 by 0.4 um and shift about 1.7 times as much. The adopted cut gives up a little of the best offset for a decision within 17 ps of the former one at ss_hot.

On the committed netlist, comparator_offset reads a worst shift of 0.684 and 0.781 mV at fast devices and 125 C (1.08 and 1.32 V, sigma 0.164 and 0.191 mV) and 0.342, 0.488, 0.391 and 0.586 mV at tt, ss_hot, ff_cold and ss_cold (sigma 0.102 to 0.129 mV, `signoff sim signoff/aresma.toml comparator_offset --samples 20`). The model bench at fast devices and 125 C reads DNL up to 0.392 LSB and INL up to 0.306 LSB over the same six samples at both supplies. loop_time at ss_hot reads ten decisions in 67.61 ns against 66.91 ns before, and power at tt 284.6 against 274.2 uW, because the wider tail draws more current (single-bench runs of this change).
