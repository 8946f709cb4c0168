# ARESMA datasheet

ARESMA converts a differential input of 1.8 Vpp nominal full scale (2 vref) around 0.45 V into a 10-bit offset-binary code at 10 MS/s. The codes reach 0 and 1023 at 1.760 to 1.767 Vpp, depending on the corner, and saturate beyond (see Full scale, offset and gain). It is built from sg13_lv devices of IHP SG13G2 and runs from 1.08 to 1.32 V over -40 to 125 C with a 0.9 V reference. The capacitor array (sar_dac) is drawn, and every figure of a bench that holds it comes from the extracted array (capacitance only). The other blocks are schematics with junction areas and estimated wire loads. DNL, INL and the long-record SNDR come from the real-number model, whose parameters are measured on those netlists at each corner and mismatch sample.

## Hold rail and start-up

Each bootstrapped switch holds its sampling gate near -0.2 vdd while the input is converted, on a rail that a small capacitor pump inside the switch refreshes in every track phase. With fast devices at 125 C the held switch would leak about 114 nA with its gate at ground, and on the rail it leaks 4.0 nA at 1.08 V and 2.4 nA at 1.32 V (switch_leakage, plate at +14 mV, input at 0.875 V). Every capacitor of the pump and the rail goes to ground, so the supply ramp cannot lift the rail above ground, and the rail stays within 1.56 V of vdd at 1.32 V.

The rail needs the clock. After the supply ramp it holds its level (within 10 mV) from the fifth clock period on, at every corner and with fast devices at 125 C (row rail_start_periods, hold_rail bench). Until then the gate sits between ground and the rail. At the locked corners the switch then leaks no more than it did with its gate at ground, which met every row, but with fast devices at 125 C that costs up to 1.6 LSB of droop. Discard the first four conversions after power-up, and after the clock has been stopped, because the rail is refreshed only in track phases.

| Figure, schematic | tt | ss_hot | ff_cold | ss_cold | ff_cold at 125 C |
|---|---|---|---|---|---|
| Rail at the end of a hold phase (V) | -0.195 | -0.180 | -0.208 | -0.180 | -0.194 |
| Deepest rail (V) | -0.214 | -0.195 | -0.231 | -0.195 | -0.224 |
| Periods until the rail holds its level | 4 | 4 | 4 | 4 | 4 |

The rail figures come from `signoff sim signoff/aresma.toml hold_rail --corner tt,ss_hot,ff_cold,ss_cold`, which also runs each corner at 125 C, on commit 8abc51b.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdd | 1.08 to 1.32 V, behind at most 0.5 ohm and 1 nH |
| Reference vref | 0.9 V, behind at most 10 ohm and 1 nH |
| Temperature | -40 to 125 C |
| Input | 0.45 V common mode, 1.8 Vpp differential nominal full scale (2 vref), codes saturated beyond 1.760 to 1.767 Vpp (see Full scale, offset and gain), behind 50 ohm a side |
| Clock | 10 MHz, high 20 to 30 ns (track), low at least 70 ns (convert), 0.5 ns edges |
| Corners simulated | tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C), ff_cold (1.32 V, -40 C), ss_cold (1.08 V, -40 C), with the kit's matching resistor, capacitor and bipolar corners |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | Input |
| vref | supply | 0.9 V reference |
| clk | in | Sample clock. The falling edge samples |
| rst_n | in | Asynchronous reset, active low. Pulse it low after power-up, once vdd is in range (see Timing) |
| dout9..dout0 | out | Code, offset binary (vinp above vinn reads 512 or more), valid from the rising eoc for one period |
| eoc | out | End of conversion, rises at least 0.30 ns after the last dout change and falls at the next falling clk |
| vdd, vss | supply | Supply and ground |

## Timing

The conversion starts at the falling clk. Each decision takes the comparator time, the ready detector and the timer's rising delay, which covers the logic path and the array settling. The tenth decision loads the output register. If clk rises first, the register takes the bits decided so far, with the rest read as 0, and eoc still pulses. A conversion runs only after a falling clk has sampled, so if rst_n is released while clk is low, no code and no eoc come until the next full sample period.

You must pulse rst_n low after power-up, once vdd is in range. The four phase registers of sar_logic (sample_phase, load_phase, flag_phase and clear_phase) power up in an unknown state, and without a reset the macro can stay in a state in which the conversion window never opens. It then never converts and never pulses eoc. An RTL run of sar_logic in Icarus with rst_n held high, started from each of the 16 states of those registers and clocked for 20 periods, gave no conversion at all in 8 of them, after at most one eoc (a scratch testbench around the logic bench's comparator stimulus, outside CI).

![One conversion of the loop_time bench at tt](loop_timing_tt.png)

The figure shows the first conversion after the warm-up period of the loop_time bench at tt, with the input 0.5 LSB above mid-scale (code 512). It comes from the CI run of commit b3abc06, with the analog blocks as schematics, sar_logic as kit cells and the extracted sar_dac, and is drawn by scripts/plot_loop_timing.py from the bench's loop.txt (`make plots`). Each dashed line is a falling ready, which marks a decision. After each of the first nine decisions one more switch line is asserted, and the top plate of that side drops by the weight of its capacitor. The decisions are 5.1 to 5.4 ns apart, the tenth is taken 50.1 ns after the falling clk, and eoc rises 2.7 ns later.

## Performance

Figures in this section are from the clean-clone CI run of commit b3abc06 (`bash .ci/run`), with the analog blocks as schematics, the extracted sar_dac and, in the conversion time, the two leads and the power, the routed kit-cell netlist of sar_logic. The switch Ron row is older, from the CI run of commit 913e665 before the hold rail. The sections on the hold rail, device voltages, power, full scale and side balance name their own runs.

| Figure | tt | ss_hot | ff_cold | ss_cold | Limit |
|---|---|---|---|---|---|
| SINAD, 32 samples at 15/32 of fs (dB) | 61.6 | 62.7 | 62.6 | 60.5 | at least 55 |
| SFDR, same record (dBc) | 62.8 | 67.3 | 65.5 | 65.5 | |
| SNDR, 64 samples at 31/64 of fs (dB) | 62.8 | | | | at least 55 |
| Conversion time, ten decisions (ns) | 50.6 | 67.6 | 41.4 | 62.0 | at most 70 |
| Switch THD at 61/128 of fs (dBc) | -81.3 | -77.0 | -84.9 | -73.1 | at most -66 |
| Switch Ron near full scale (ohm) | 35 | 56 | 27 | 50 | |
| Supply ripple, rms code deviation (LSB) | 0 | 0 | 0 | 0 | at most 0.5 |
| Offset shift, worst of 20 samples (mV) | 0.34 | 0.49 | 0.39 | 0.59 | at most 1.0 |
| Lowest top plate in a conversion (mV) | -4.1 | -1.2 | -6.9 | -1.2 | at least -34 |
| Settling wait after the driver edge, shortest (ns) | 3.51 | 4.10 | 3.23 | 3.29 | |
| Comparator output ahead of falling ready (ns) | 0.45 | 0.72 | 0.31 | 0.65 | at least 0.3 |
| Last dout change ahead of rising eoc (ns) | 0.62 | 0.98 | 0.42 | 0.99 | at least 0.2 |
| Falling ready to driver input, kit cells (ns) | 0.60 | 0.99 | 0.38 | 1.10 | |
| Off-switch droop at 125 C and 1.08 V over 75 ns (LSB) | | 0.001 | 0.083 | | at most 0.1 |
| Power, supply plus reference (uW) | 285 | | | | at most 300 |

At fast devices and 125 C (the ff_cold device corner moved to 125 C) the worst of 20 samples shifts its offset by 0.68 mV at 1.08 V and 0.78 mV at 1.32 V (row offset_shift_fast_hot), and the conversion bench at 1.32 V reads 62.9 dB SINAD with both mid-scale codes right. The droop row runs the ss_hot and ff_cold device corners at 125 C, and at 1.32 V they read 0.001 and 0.053 LSB. The ready-to-driver row comes from the model bench's logic run with ready taken from compare_timer, sample 1 of each corner, on the synthesis netlist of sar_logic. The power splits into 253 uW from vdd and 32 uW from vref.

### Model figures

The model bench runs at every corner on six mismatch samples. The table gives the worst sample of each figure (the lowest SNDR and SFDR, the largest DNL and INL magnitude), from the CI run of commit b3abc06. The record is 4096 points of a -0.5 dBFS sine at 61/128 of fs, and the histogram is 2^20 conversions of a sine 3.6 % beyond full scale, with the end codes excluded.

| Figure, model, worst of 6 samples | tt | ss_hot | ff_cold | ss_cold | Limit |
|---|---|---|---|---|---|
| SNDR (dB) | 59.8 | 59.5 | 59.6 | 60.0 | at least 55 (stretch 58) |
| SFDR (dBc) | 73.4 | 74.3 | 75.1 | 70.8 | stretch 66 |
| DNL (LSB) | 0.29 | 0.31 | 0.32 | 0.34 | at most 0.6 |
| INL (LSB) | 0.27 | 0.25 | 0.28 | 0.41 | at most 1.0 |
| DNL at codes 511 and 512 (LSB) | -0.13 to 0.27 | -0.10 to 0.24 | -0.14 to 0.28 | -0.09 to 0.17 | |
| DNL at codes 255, 256, 767, 768 (LSB) | -0.06 to 0.29 | -0.04 to 0.31 | -0.08 to 0.32 | -0.05 to 0.34 | |
| Largest model difference from the transistors, 32 samples (LSB) | 1 | 1 | 1 | 1 | at most 2 |
| Model SINAD on those 32 samples (dB) | 61.0 | 59.9 | 59.7 | 61.0 | |

At fast devices and 125 C the same six samples at 1.08 and 1.32 V read at worst 58.6 dB SNDR, 73.6 dBc SFDR, 0.39 LSB DNL (-0.23 to 0.36 LSB at codes 511 and 512) and 0.31 LSB INL (rows dnl_fast_hot_mismatch and inl_fast_hot_mismatch).

With the offset shift forced to 1.0 mV, the model at tt without mismatch reads -0.62 LSB of DNL at code 511 and +0.60 LSB at code 512, against -0.04 and +0.03 LSB with its measured shift of 0.04 mV (`make model-offset-shift`, run once outside CI). An offset shift at the specification's 1.0 mV limit would therefore use the whole DNL limit at mid-scale by itself. The shifts that the model bench measures in its 24 samples at the locked corners reach 0.43 mV between 0.45 V and the lowest common mode it reads (-10 mV), and 0.55 mV at fast devices and 125 C, and the DNL at codes 511 and 512 stays within 0.36 LSB.

![Model spectrum at tt](model_spectrum_tt.png)

![Model DNL and INL at tt](model_linearity_tt.png)

Both curves come from mismatch sample 1 at tt of the CI run of commit b3abc06 and are drawn by scripts/plot_model.py (`make plots`).

| Figure, block benches | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Comparator decision at 0.5 LSB (ns) | 1.09 | 1.89 | 0.65 | 2.74 |
| Comparator noise, .noise estimate (mV rms) | 0.28 | 0.31 | 0.26 | 0.21 |
| Offset shift sigma, 20 samples (mV) | 0.108 | 0.121 | 0.102 | 0.129 |
| Comparator input capacitance (fF) | 13.4 to 15.4 over the corners | | | |
| Off current of the held switch at 125 C, plate at +14 mV (nA) | | 3.6 | 114 | |
| Top-plate parasitic Cp/Ct, extracted (%) | 1.21 | 1.10 | 1.33 | |

The comparator figures come from `signoff sim signoff/aresma.toml comparator_polarity`, `comparator_noise`, `comparator_offset --samples 20` and `comparator_headroom` at each corner, on commit a546ce9. At fast devices and 125 C the offset shift sigma is 0.164 mV at 1.08 V and 0.191 mV at 1.32 V. The noise is a .noise estimate of the preamplifier at its integration bias plus the latch input pair referred through the preamplifier's gain at the trip, because ngspice has no periodic noise analysis. The off current comes from `signoff sim signoff/aresma.toml switch_leakage --corner ss_hot,ff_cold --at temp=125`, and the held switch adds 21 fF to each top plate. This Cp/Ct is the array's alone, from `signoff run signoff/sar_dac.toml`. The full scale also counts the switches, the comparator and the routes, and is given under Full scale, offset and gain.

## Real-number model

The model (rtl/model/sar_adc_model.sv) has the ports of sar_adc and runs the RTL of sar_logic unchanged inside an event-driven description of the analog blocks. Its parameters come from short block benches that the model bench runs at the corner and mismatch sample it is judged at, through the same netlists as every other bench (extracted sar_dac, schematic blocks). python/aresma/model_parameters.py holds those benches and writes the parameter file into the run folder.

The model follows these equations, with times in ns from the falling clk pin and voltages in V:

| Step | Equation |
|---|---|
| Clock buffer | clks follows clk after the measured buffer delay |
| Sampling instant | t_s = t_clk + t_a, with t_a the aperture delay |
| Held difference | v_h = c0 + g v_d(t_s) + c2 v_d(t_s)^2 + c3 v_d(t_s)^3 + n_kTC, with n_kTC of rms sqrt(2kT/C_t) |
| Held common mode | v_cm,h = v_cm(t_s) + delta_cm |
| Top plate p (n alike) | v_p(t) = v_cm,h + v_h/2 + d_p(t) - sum over switched bits of w_p,k vref/512 (1 - r(t - t_k - t_logic)) |
| Hold leakage | d d_p/dt = lambda (v_inp(t_s) - v_p) |
| Compare input | v_p - v_n - V_os(v_cm) + n_c at the compare start, n_c of rms sigma_n |
| Decision time | t_dec = t_1mV(v_cm) + tau(v_cm) ln(1 mV/abs(input)), inputs above 100 mV taken as 100 mV |
| Loop | ready falls t_dec after the compare start and rises t_reset later; the next compare starts t_timer after that, while en is high |
| Completion | sar_logic RTL: the tenth decision loads dout, or rising clks loads the bits decided so far |

The weights w_k are the small-signal gains from vref to each held top plate with both switches off, the comparator attached and the plates at 0.45 V. At a compare both plates sit at the same level, so only these capacitor ratios set a code transition. Each bit is switched on one side at a time, and the 0.14 to 0.18 % of its step that reaches the other side's plate is subtracted, because a conversion moves one side at a time. Weights taken from large steps would fold the voltage dependence of the switch and comparator capacitance into the bits: on the extracted array at ss_hot, large steps gave an MSB 1.1 LSB heavier than the rest and a mid-scale DNL of 1.4 LSB that the charge balance does not have. The settling residual r(t) is the measured MSB step of the same array, driven as the logic drives it, and the compare takes its input at the compare start, where the array has settled least.

| Parameter | Block bench in the model bench |
|---|---|
| t_a, g, c0, c2, c3, delta_cm, buffer delay | switch: both bootstrapped switches with the array, comparator and decoupling, 12 held samples of the 61/128 tone, least-squares fit of the held difference on the source at t_s + its slope, iterated on t_a |
| w_p,k, w_n,k, C_t | weights: AC gain of vref to the held top plates for every bit switched alone, 10 MHz, top plates held at 0.45 V through 10 Mohm |
| r(t), lambda | settling: MSB step of each side in hold, residual at 0.5 to 5 ns after the driver input, then the drift of both plates near ground over 40 ns, in the fifth hold after a power-up from zero, once the hold rails hold their level |
| V_os at 0.45, 0.225, 0.1125, 0.02, 0 and -0.01 V | comparator: bisection of the first decision in the comparator's own timed loop, 11 steps over plus and minus 40 mV, loaded by 3.24 pF a side. The model interpolates between the points and holds the -0.01 V value below it |
| t_1mV, tau, t_reset, t_timer | comparator timing: the same loop at 10 mV and 0.3 mV beyond the offset, at 0.45 and 0.02 V |
| sigma_n | comparator_noise: .noise of the preamplifier at its integration bias, an estimate because ngspice has no periodic noise analysis |
| t_logic | kit-cell netlist of sar_logic on the forced-decision stimulus, falling ready to the driver input, worst bit |

## Aperture

The held value equals the source voltage 0.136 ns (tt) and 0.132 ns (ff_cold) after the start of the clk pin's 0.5 ns falling edge, which puts it 0.12 ns ahead of the pin's half-supply crossing, as switch_thd also fits it. The switch gate falls through vin + 0.5 V 0.61 ns (tt) and 0.50 ns (ff_cold) after the start of that edge. The gap of 0.47 ns at tt between the two is the tracking lag of the switch. Its on-state part, (50 ohm + Ron) times the top-plate capacitance with Ron = 30 ohm and 3.29 pF, is 0.26 ns, a little over half the gap. The rest comes from the switch's resistance rising while its gate falls, so the plate stops following the source before the gate reaches vin + 0.5 V. These figures come from the switch run of the model bench (`signoff sim signoff/aresma.toml model --corner tt,ff_cold`, sample 1, extracted sar_dac), and the model uses its own fitted aperture at each corner and sample. The conversion bench measures the same instant separately, 0.12 ns at tt, before it places its mid-scale samples. The previous release reported the held value 0.52 ns ahead of the pin's crossing at tt, with the same gate crossing. That figure is reproduced neither by switch_thd nor by the model bench's fit, and its cause has not been traced.

## Device voltages

The kit's PSP model cards limit every terminal pair of the sg13_lv devices (Vgs, Vgd, Vds, Vgb, Vsb, Vdb) to 1.6 V, and the model prints each excess when the parameter SWSOA is 1. Two benches run with that check. switch_stress is switch_thd's sampling network and input over its first 1.2 us, in which the full-scale input peaks inside the track phase on alternate sides. loop_time is the whole circuit over three conversions near mid-scale. Their post scripts count the excesses by device and terminal pair, and every excess that is not listed below counts against the rows device_voltage_switch and device_voltage_loop, which allow none.

The listed excesses are all in bootstrap_switch, on the boosted gate and control nodes, and they hold only where the sign and the range (up to 2.5 V, the 1.6 V limit above the top of the input) are as given. The largest values come from `signoff sim signoff/aresma.toml switch_stress --corner tt,ss_hot,ff_cold,ss_cold` and `--corner ff_cold --at temp=125` (schematic blocks, extracted sar_dac).

| Devices | Pair | tt | ss_hot | ff_cold | ss_cold | ff_cold at 125 C | Reason |
|---|---|---|---|---|---|---|---|
| xmsample, xminput, xmkeeper | gate to bulk | 1.99 | 1.89 | 2.08 | 1.90 | 2.08 | The gate is above 1.6 V only in track, with the source near vin and the channel inverted, so the oxide sees Vgs and Vgd, which stay below 1.6 V and are counted on their own |
| xmrelease | gate to bulk | 2.00 | 1.89 | 2.10 | 1.90 | 2.08 | control is above 1.6 V only at turn-off, while boost_bottom (the source) is still at vin, so the channel is inverted |
| xmguard, xmkeeper, xmholdcas, xmrelease | drain to bulk | 2.00 | 1.89 | 2.11 | 1.90 | 2.08 | Reverse-biased drain diode on the control or gate node, far below the 12 V junction breakdown of the SG13G2 Process Specification (section 2.1). The 2.0 V drain breakdown of that section is measured with gate and bulk at the source, and Vds and Vgd, which it depends on, are counted on their own |
| xmhold (drain), xmholdcas (source) | diode to bulk on holdmid | | | | | 1.61 | The rising clksb edge lifts holdmid from 1.21 V to 1.61 V for about 0.1 ns at turn-off, a reverse-biased diode far below its breakdown |

All figures are in volts. At tt, ss_hot and ss_cold, switch_stress reads none of the other pairs above 1.6 V in its own network (both switches, the array and the input). At ff_cold and at fast devices, 1.32 V and 125 C, the hold rail's level shifters in bootstrap_switch exceed 1.6 V on the accepted waveform at the clock edges. At ff_cold xmpumptransfer reaches 1.671 V from gate to drain and 1.670 V from gate to source, xmreleasehold 1.668 V from gate to source, and xmholddownb and xmtrackdownb 1.634 and 1.633 V from drain to source, which is also above the 1.65 V of the process specification. At fast devices, 1.32 V and 125 C xmpumptransfer reaches 1.635 V and xmreleasehold 1.628 V from gate to source. These are unmet, and signoff/pending lists them as device_voltage_switch and device_voltage_switch_fast_hot (switch_stress in the CI run of commit b3abc06, 12 and 8 unsafe pairs).

loop_time does not meet its row. With slow devices (ss_hot, ss_cold) it prints no excess at all. On the routed logic netlist it counts 33 excesses at tt and 988 at ff_cold (CI run of commit b3abc06), and it does not yet confirm them against the accepted waveform. The rest of this paragraph describes an earlier run on the synthesis netlist, which printed 11 excesses at tt, 523 at ff_cold and 90 at ff_cold moved to 125 C, 611 of those 624 one to four lines long. They sat in the kit's flip-flops, the comparator's inverters and the switch's kick path, at clock edges. The kit's check prints at every Newton iteration, not only at accepted time points. Copies of the tt and ff_cold runs that also save the inner nodes of the printed devices reproduce the same lines, and where their accepted waveforms were examined they stay below the printed values. The flip-flop x_84_ of sar_logic prints a gate-drain voltage of 1.66 V at tt and 2.30 V at ff_cold, and its accepted waveform never exceeds 1.27 V and 1.40 V. The flip-flops x_61_ and x_73_ print 1.63 V at tt and reach 1.27 V. At ff_cold the comparator inverter xmbnp prints 1.84 V and reaches 1.41 V, the first inverter xmhnp prints 1.91 V and reaches 1.41 V, and the timer's clock-gate device xmgp3 prints 1.64 V and reaches 1.57 V. One excess at ff_cold is in the accepted waveform. In the flip-flop x_73_ (the last bit), net6 rises from 0 to 1.32 V about 0.8 ns after the clk rise while the cell's clkpos stays low, and the stack node net9 below the off NMOS xn5 falls to -0.33 V at the same moment, so xn5 holds 1.63 V from drain to source for about 1.1 ns. The path that pulls net9 below ground has not been isolated. The node is inside the kit's sg13g2_dfrbpq_1 cell, so no resize of a project block reaches it.

## Power

At 10 MS/s and tt the macro takes 227.9 uW, 196.1 uW from vdd and 31.8 uW from vref. The table splits it by block and sets it against the budget of the architecture.

| Block | Budget (uW) | tt (uW) |
|---|---|---|
| sar_dac, switching from vref | 15 | 31.5 |
| comparator, both stages | 50 | 67.3 |
| bootstrap_switch, both | 30 | 4.8 |
| compare_timer | 20 with clock_buffer | 45.1 |
| clock_buffer | | 2.0 |
| sar_logic, kit cells | 40 | 70.5 |
| vdd_decap | | 6.4 |
| ref_decap | | 0.3 |
| Total | 155 | 227.9 (limit 300) |

The figures come from `signoff sim signoff/aresma.toml power --corner tt` on commit e5cb104, with the extracted sar_dac, the other blocks as schematics and sar_logic as kit cells, converting a 31/64 of fs sine. The bench runs a copy of the top level (benches/sar_adc_supplies.spice) in which every block's vdd or vref pin is fed through its own zero-volt source, and the power_netlist row fails if that copy and circuits/sar_adc.spice differ. Each share is the block's average current over the four periods after the first, times the source level (1.2 V or 0.9 V) as for the total, so the shares add up to the total. The residue at tt was 2e-11 uW. The total is the same measurement as before the split, 227.92 uW against 227.93 uW without the sensing sources. The clock pin, the input and rst_n are driven by the bench and are not counted.

Four blocks are above their budget: sar_dac by 16.5 uW, comparator by 17.3 uW, compare_timer with clock_buffer by 27.1 uW and sar_logic by 30.5 uW. Both switches take 25 uW less than their budget. The total stays 72 uW below its limit. A hold-rail pump inside bootstrap_switch will appear in the bootstrap_switch row, because the shares are sensed at the block pins.

### Idle current

When you stop clk, the macro draws only static current. The table gives the average currents from vdd and vref over 100 ns, starting 80 ns after clk rises and stays high (tracking), and starting 200 ns after clk falls and stays low, once that sample's conversion has ended.

| Condition | clk high, vdd (uA) | clk high, vref (uA) | clk low, vdd (uA) | clk low, vref (uA) |
|---|---|---|---|---|
| tt, 1.20 V, 27 C | 5.41 | 0.32 | 5.40 | 0.32 |
| ss_hot, 1.08 V, 125 C | 1.72 | 0.15 | 1.71 | 0.16 |
| ff_cold, 1.32 V, -40 C | 19.24 | 0.70 | 19.24 | 0.70 |
| ss_cold, 1.08 V, -40 C | 0.45 | 0.05 | 0.45 | 0.05 |
| fast devices, 1.08 V, 125 C | 25.68 | 2.47 | 26.23 | 2.34 |
| fast devices, 1.32 V, 125 C | 70.39 | 2.47 | 71.03 | 2.32 |

Most of the idle current is the gate current of the MOS capacitors in vdd_decap and ref_decap, which does not depend on the clock. vdd_decap draws 5.36 uA at tt, both with clk stopped and in the power bench, and 64.6 uA with fast devices at 1.32 V and 125 C, where ref_decap draws 2.3 uA and the rest of the macro 6.4 uA (sar_logic 3.9 uA and the comparator 2.0 uA with clk low). Over each window the supply current moved by less than 0.01 uA between its two halves.

The figures come from `signoff sim signoff/aresma.toml power_idle` on commit 16ca9fd, run with `--corner tt`, with `--corner ss_hot,ff_cold,ss_cold -j 1` and with `--corner ff_cold --at temp=125 --at vdd=1.08,1.32 -j 1`, on the same netlists as the power bench. The bench holds sar_logic as kit cells, because the d_cosim view draws no supply current, and it reads every current from a solved source branch, because at these currents the drop across the bench's source resistors, a few microvolts, is far below the solver's voltage tolerance.

## Full scale, offset and gain

The input is sampled on the top plates, so every DAC step is scaled by Ct/(Ct + Cp), where Cp is the capacitance of one top plate to fixed nets (the held switch, the comparator input, the routes and the array's own wiring) and Ct is the array. The input full scale is therefore 1.8 Vpp/(1 + Cp/Ct), and the -0.5 dBFS test tone (1.70 Vpp) stays inside it at every corner. The table gives Cp/Ct from the small-signal weights of the model bench, with the switches, the comparator and the route estimate attached, and without mismatch (`signoff sim signoff/aresma.toml top_plate`, extracted sar_dac, schematic blocks).

| Corner | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Cp/Ct, each side (%) | 2.06 | 1.90 | 2.26 | 1.89 |
| Full scale, 1.8 Vpp/(1 + Cp/Ct) (Vpp) | 1.764 | 1.767 | 1.760 | 1.767 |

The model bench also measures the end points of the model's transfer from its histogram, whose sine has a known peak of 0.92 V. The offset error is the mean of the first and last transitions (0 to 1 and 1022 to 1023), positive when the converter needs more input than ideal. The gain error is the distance between them less the ideal 1022 LSB, negative when the end codes are reached before 1.8 Vpp. An LSB is 1.8 V/1024 (1.758 mV).

| Figure, model | tt | ff_cold |
|---|---|---|
| Gain error, no mismatch (LSB) | -19.9 (-34.9 mV) | -21.8 (-38.3 mV) |
| Gain error, mismatch samples (LSB) | -19.86 and -19.84 (samples 1 and 2) | -21.75 to -21.83 (samples 1 to 6) |
| Full scale from the end points (Vpp) | 1.765 | 1.762 |
| Offset error, no mismatch (mV) | -0.01 | 0.02 |
| Offset error, mismatch samples (mV) | 8.11 and -0.28 | -1.37 to 8.51 |
| Comparator offset at 0.45 V, same samples (mV) | 7.52 and 0.02 | -1.43 to 7.91 |

These figures come from `signoff sim` of the model bench at tt (2 samples and no mismatch) and ff_cold (6 samples and no mismatch) on commit cb81362. The gain error is nearly the same in every sample, because it comes from Cp/Ct and the held gain of the switch (0.998), not from mismatch. The offset error is set by the comparator's own offset, read at the low common mode of the last decisions, and differs from the offset at 0.45 V only by the offset shift. It varies from part to part, so its spread is taken from comparator_offset over 20 mismatch samples at each corner (offset_045_mv and offset_045_lsb).

| Comparator offset at 0.45 V, 20 samples | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Sigma (mV) | 4.06 (2.31 LSB) | 3.76 (2.14 LSB) | 4.37 (2.49 LSB) | 3.63 (2.07 LSB) |
| Extremes (mV) | -7.89 and +8.96 | -7.10 and +7.79 | -8.37 and +9.74 | -6.76 and +7.30 |
| Worst sample (LSB) | 5.10 | 4.43 | 5.54 | 4.15 |

These come from `signoff sim signoff/aresma.toml comparator_offset --samples 20` on the schematic comparator of commit a546ce9.

## Side balance

With monotonic switching the width of code 512 is 256 p-side steps less 255 n-side steps, and that of code 511 the reverse. A relative gain difference δ between the two sides (the p-side gain less the n-side gain, over their mean) therefore gives a DNL of about +255.5δ at code 512 and -255.5δ at code 511. A side holds 3.30 pF at tt and 2.99 pF at ff_cold, so 1 fF more on one top plate moves each of these codes by 0.077 to 0.085 LSB.

The two halves of sar_dac are mirror images about the array's centre line, and the extraction gives both top plates the same capacitance to every other net. The routes to the switches and the comparator follow a floorplan that is mirrored about the same line. The comparator sits on the centre line to the right of the array, each switch sits beyond the right end of its own top-plate bus, and both routes run on TopMetal2, 2 um wide, at 68.8 aF/um (the kit's Magic extraction table, nominal variant).

| Route, each side | Length | Capacitance to substrate |
|---|---|---|
| End of the top-plate bus to the switch output | 17 um | 1.17 fF |
| Switch output to the comparator input | 60 um | 4.13 fF |

The row top_plate_balance holds the difference between the two sides' Cp, measured with the switches, the comparator and the routes attached and without mismatch, to at most 0.8 fF. It reads 0.000 fF at every corner. dac_parasitic prints each side of the array alone in the sar_dac configuration: 41.15 and 41.17 fF at tt, 40.84 and 40.87 fF at ss_hot, 41.34 and 41.35 fF at ff_cold. The extracted netlist gives both plates identical capacitances, so the 0.01 to 0.03 fF between these two figures is not in the drawing. Note that this bench steps the two plates in opposite directions.

A trial with 1 fF added to the p route alone, in a scratch copy at tt without mismatch, read 0.95 fF on the row's figure and moved the model's DNL at code 511 from -0.028 to +0.044 LSB and at code 512 from +0.016 to -0.071 LSB, against the 0.077 LSB that 255.5δ predicts.

## Area

| Block | Area | Source |
|---|---|---|
| sar_dac | 25,813 um2 | drawn layout, `signoff run signoff/sar_dac.toml` |
| sar_logic | 2,508 um2 of kit cells | Yosys synthesis, before placement |
| bootstrap_switch, two | 4,481 um2 each of devices | estimate from the schematic |
| comparator | 112 um2 of devices | estimate from the schematic |
| compare_timer | 58 um2 of devices | estimate from the schematic |
| clock_buffer | 19 um2 of devices | estimate from the schematic |
| ref_decap | 4,320 um2 of devices | estimate from the schematic |
| vdd_decap | 14,461 um2 of devices | estimate from the schematic |
| Total | 56,252 um2 | drawn, synthesised and estimated areas added |

The estimates add up the device areas of each schematic block: MOS gates with the drain and source areas of their lines, cap_cmim plates, and rppd bodies with their contact heads. They leave out wiring, spacing, wells and substrate ties, so a drawn block will be larger, and the total is a lower bound for the macro. [area.md](area.md) gives what each figure contains. It is written by scripts/device_area.py (`make area`) from circuits/, the kit's standard-cell LEF, and the sar_dac and sar_logic figures of the CI run of commit b3abc06. Most of each switch's area is the cap_cmim of its boost capacitor and hold rail.

![sar_dac layout](sar_dac_layout.png)

The picture is made by scripts/plot_layout.py from the GDS that layout/sar_dac.tcl writes. The p array takes the upper half of the grid and the n array the lower half, each common-centroid about its own half, inside a ring of dummies. The drivers of each side stand in a row on its own edge.

## Error budget

| Term, worst corner and sample | LSB rms |
|---|---|
| Quantization | 0.289 |
| Comparator noise, .noise estimate (fast devices, 125 C, 1.32 V) | 0.243 |
| Off-switch leakage over a conversion (fast devices, 125 C, 1.08 V) | 0.100 |
| Capacitor weights and mismatch, extracted (ff_cold) | 0.096 |
| Switch distortion (ss_cold) | 0.078 |
| Settling at the decision (ss_cold) | 0.053 |
| kT/C of the extracted array (fast devices, 125 C, 1.08 V) | 0.035 |
| Supply coupling, 40 mVpp at 1.7 MHz (ss_cold) | 0.008 |
| Root sum of squares | 0.415 |
| Implied SNDR for a full-scale sine | 58.8 dB |
| Lowest model SNDR (fast devices, 125 C, 1.32 V, sample 1) | 58.6 dB |

Each term is its largest value over the corners and mismatch samples of the CI run of commit b3abc06, the fast-device rows at 125 C included, so the sum bounds the corners rather than describing one of them. The model's SNDR sits 0.2 dB below the implied figure, which is for a full-scale sine, while the model's record is a -0.5 dBFS sine. The settling and leakage terms are peak values counted as rms, which makes the sum pessimistic. The comparator noise, an estimate because ngspice has no periodic noise analysis, is the largest term after quantization. Two terms are kept out of the sum. The offset shift with common mode is static and moves the mid-scale transitions, which the DNL rows hold. comparator_offset reads at most 0.59 mV at the locked corners and 0.78 mV (0.44 LSB) at fast devices, 1.32 V and 125 C, and the model bench reads at most 0.47 mV between 0.45 and 0.02 V in its own samples. With the hold rail, the off-switch droop over 75 ns with the plate at 0.02 V and the input at 0.9 V reads 0.083 LSB at fast devices, 1.08 V and 125 C, within its 0.1 LSB row (switch_droop). The full table with each source is in [error_budget.md](error_budget.md), which scripts/error_budget.py writes from the run folder of `signoff run signoff/aresma.toml` (`make budget`).
