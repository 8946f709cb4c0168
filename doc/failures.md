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

comparator_offset with 20 samples at each corner gave a shift between 0.45 V and 0.02 V common mode of 2.2 to 4.3 mV rms, with a worst sample of 10.5 mV at ff_cold, against 1.0 mV (`signoff sim signoff/aresma.toml comparator_offset --corner ss_cold,tt,ss_hot,ff_cold --samples 20`). Shifting one device threshold at a time at ss_cold showed the cause. At 0.02 V common mode the input pair leaves saturation once the x nodes pass its gate voltage plus its threshold, which is where the series latch PMOS turn on, so the pair's gain ahead of the latch is only about 2. A millivolt of latch PMOS mismatch then moves the offset by 0.42 mV at 0.02 V against 0.06 mV at 0.45 V. NMOS capacitors on the x nodes, as in the reference report "100 MS/s SAR ADC in TSMC 65 nm GP Process", cut that sensitivity about threefold at some cost in speed. A weaker tail, longer or lower-threshold latch devices, body ties, larger latch area, a delayed latch release and latch bleeders did not help. No sizing of this StrongARM was found that reaches 1.0 mV, so the row stays open for an architecture change (a preamplifier stage or a switching scheme that keeps the common mode up).

## Comparator and timer found no operating point at ss_cold

The comparator with its timer failed its operating point from the all-zero guess at ss_cold. The block benches start the loop in reset with `.nodeset v(clkc)=0`.

## Timer delay spread with an rhigh resistor

An rhigh delay resistor gave 2.8 to 5.9 ns over the corners, because its negative temperature coefficient adds to the wcs corner at ss_cold. The timer now uses rppd into a thin-oxide NMOS capacitor, and a ratioed NMOS detector near the NMOS threshold, because a CMOS half-supply detector was starved at ss_cold and added 1 ns. A 6 um PMOS resets the timing node within the short ready-low pulse, which the first reset device did only to 81 to 85 percent.

## Bootstrapped switch turn-off

The first turn-off kick from clksb through a capacitor was too weak, the gate fell slowly and its charge went into vin. At ss_cold a slow control edge made the sampling instant depend on vin and THD was -66.9 dBc, and a larger boost capacitor made it worse (-65 dBc). A PMOS kick device of 8 um with a 6 by 6 um kick capacitor gives -75 dBc there. A 1 um pull-up held control high at ss_cold so track never started, and is now 0.3 um. The kick node rose 0.5 V above boost_top at track start and is now driven by a slow kick driver with a re-arm device. At ss_cold the bootstrap island rose 0.4 V at turn-off and put 1.61 V across the guard cascode, which a 200 fF capacitor on the bottom plate now absorbs. The bottom plate went below ground at track start until its ground was released on the delayed edge.

## Switch leakage at 125 C with fast devices

switch_droop reads 1.68 LSB over 75 ns at ff_cold moved to 125 C, against 0.1 LSB (`signoff sim signoff/aresma.toml switch_droop --corner ss_hot,ff_cold --at temp=125`). The 24 um sampling device leaks about 120 nA with its gate at 0 V, where the budget allows 7.6 nA. Sizing can't close it, because the budget allows only about 1.5 um of width and a longer channel leaks more in this kit. Holding the gate near -0.2 V in hold cuts the leakage about 60 times, which needs a pumped negative rail in each switch. It stays open.

## Clock-edge overshoot at ff_cold

switch_thd at ff_cold reads 1.40 V of gate-source and gate-drain voltage, above 1.32 V, because clks and clksb overshoot the supply to about 1.35 V behind the bench's 1 nH and the kick node reaches 1.43 V. The boosted nodes stay within one boost voltage and every other corner stays at or below 1.28 V.

## Logic synthesis and flow

Yosys left assign statements in the netlist without `splitnets -ports`, and $scopeinfo cells without `flatten -noscopeinfo`, so two netlists are written (one for Icarus, one for the SPICE converter). The clock tree and port buffers put four buffers between ready and the bit registers (-0.47 ns setup), fixed with `DONT_BUFFER_PORTS=1` and trees on clks and finish only. The fanout limit of 8 of the kit's driving cell made the flow buffer outp (-0.08 ns setup), fixed by giving outp and outn an input transition instead of a driving cell.

## Whole-circuit transients stopped at ff_cold

loop_time and supply_ripple stopped at ff_cold with timestep too small, blamed on the supply node behind the bench's 0.5 ohm (a first full `signoff run signoff/aresma.toml`). Trapezoidal and gear integration, a 10 pF board capacitor on that node, rshunt and looser tolerances did not help. A plain 4 ohm resistor in place of the kit's rsil in vdd_decap let the run finish, so the rsil model was the cause. The damping resistor is now an rppd of 45 by 0.5 um (about 4 ohm), and the supply path still peaks by only 1.1 dB.

## Weights bench found no operating point at ff_cold

The weights bench started converting at time zero, and its operating point failed at ff_cold with both switches off. The clock now starts 20 ns early, so the operating point is found in track.

## Top plate dipped to -0.27 V after the MSB drop

loop_time at ff_cold read a lowest top plate of -273.6 mV (`signoff sim signoff/aresma.toml loop_time --corner ff_cold`, schematic). A plain ngspice run of the array behind both switches, with bit 8 dropped by two kit inverters, showed the cause at ff_cold and ss_cold: the 8 um NMOS of bit 8 pulled its bottom plate down faster than the 4 um PMOS of bit 7 held its own plate at vref, so that plate fell to 0.25 V and took the top plate 0.27 V below its final value. The PMOS drivers are now three to six times the NMOS width (24 and 4 um for bit 8). dac_step then reads no dip below the final value at tt, ss_cold, ss_hot and ff_cold, and the error 3 ns after the driver edge fell from 4 LSB to 0.02 LSB at ss_cold, because the stronger PMOS also restore the undropped plates sooner (`signoff sim signoff/aresma.toml dac_step --corner tt,ss_cold`, schematic).

## Conversion bench met its step without the kit-cell delay

The conversion bench runs the d_cosim view of sar_logic, whose falling ready to driver input took 0.197 ns at tt against 0.421 ns for the kit cells (both measured by the bench on the logic stimulus), so every step had about 0.22 ns more settling than the real loop. The bench now measures both views at its corner first and lengthens the d_cosim delay by the difference. It also measures the aperture of the front end and sets the sine phase so that one sample is held 0.3 LSB above mid-scale and another 0.3 LSB below, which converts the codes 512 and 511 where the loop is weakest (`signoff sim signoff/aresma.toml conversion --corner tt`, schematic).
