Design review
=============

The plan went through four independent reviews before design work, each reading only the requirements and the plan. The reviews worked concrete cases through it (headroom, range, stability and start-up at the worst corner, the logic's sequences, the CPU time of the longest run) and reported only faults that they could show. A second review of the plan added four cases (R2-1 to R2-4). The first whole circuit was then reviewed from its netlists, benches and waveforms (DR-16 to DR-24), and the revised plan once more (DR-25 to DR-29). This table keeps each finding, its fix and the run that covers it. A result names its run and whether it comes from the schematic, the model or an extracted layout. "Not run yet" means exactly that. "CI run" is the clean-clone run of `bash .ci/run` on commit 913e665, and later rows name their own run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - DR-1
     - A PMOS StrongARM resets its latch nodes to ground. Behind one inversion both outputs are high in reset, ready never rises and no conversion starts.
     - critical
     - outp and outn are taken from the latch nodes through three inversions in the two-stage comparator, whose latch nodes precharge high, so both outputs are low in reset and one rises on a decision. clkc high means compare.
     - comparator_polarity at every corner: ready sits at the supply in reset (1.2, 1.08, 1.32 and 1.08 V at tt, ss_hot, ff_cold and ss_cold), and the losing output stays at or below 31 mV (schematic, `signoff sim signoff/aresma.toml comparator_polarity --corner tt,ss_hot,ff_cold,ss_cold`). The row comparator_ready_reset holds ready in reset, and the planted fault tests/faults/comparator_single_inversion.patch, which drops the output inverters, fails it (faults check of the CI run).
   * - DR-2
     - At ss_cold and 0.45 V common mode a tail current source has no headroom, so the pair current and the offset change with common mode.
     - critical
     - One clocked PMOS tail switch, no current source, the pair in its own n-well on its source, sized at ss_cold.
     - comparator_headroom at every corner prints a tail Vsd of 65 to 299 mV at 0.45 V and 394 to 652 mV at 0.02 V common mode and an input capacitance of 13.4 to 15.4 fF (`signoff sim signoff/aresma.toml comparator_headroom --corner tt,ss_hot,ff_cold,ss_cold` on commit a546ce9). comparator_offset with 20 samples meets offset_shift at every corner, worst 0.34 mV at tt, 0.49 mV at ss_hot, 0.39 mV at ff_cold and 0.59 mV at ss_cold (schematic, CI run of commit b3abc06).
   * - DR-3
     - The transistors hold about 0.9 ns after the clk edge at ss_hot, so a model that samples at the edge disagrees by many LSB on a fast sine.
     - critical
     - switch_thd measures the aperture delay at each corner and the model applies it.
     - The switch run of the model bench fits the aperture at each corner and mismatch sample, 0.13 ns (tt, ff_cold) to 0.22 ns (ss_cold) after the start of the clk pin's falling edge, and the model samples there. The conversion bench converts its 32 samples on the transistors and with the model at the same corner: the largest difference is 1 LSB at tt, ss_hot, ff_cold and ss_cold (schematic blocks with the extracted array, `signoff sim signoff/aresma.toml conversion`, and the CI run). The review's aim of below 1 LSB is not reached, because a held value within a fraction of an LSB of a transition can fall either way. The previous release's 0.52 ns at tt is not reproduced, and the datasheet's Aperture section explains the gap between the gate edge and the aperture.
   * - DR-4
     - Top-plate parasitic of 8 to 10 percent makes a -0.5 dBFS tone clip.
     - critical
     - Top-plate parasitic at most 3 percent of the array, straps over their own side, shield only at crossings.
     - dac_parasitic on the extracted array prints Cp/Ct of 1.21 % (tt), 1.10 % (ss_hot) and 1.33 % (ff_cold) (`signoff run signoff/sar_dac.toml`, extracted layout). weights with both switches off and the comparator attached reads 1.73 % at tt on the extracted array. The conversion bench prints the counts of codes 0 and 1023, which are 0 (CI run).
   * - DR-5
     - An offset shift at its 1.0 mV limit alone takes 0.57 LSB of DNL at mid-scale, and settling adds to it.
     - critical
     - Per-transition DNL budget, offset-shift target 0.25 mV, settling to 0.05 LSB, ref_decap 30 to 60 pF.
     - The model bench prints the DNL at codes 255, 256, 511, 512, 767 and 768 for every sample, and dnl holds the largest DNL of every sample at every corner (CI run). With the offset shift forced to 1.0 mV, the model at tt without mismatch reads -0.62 LSB at code 511 and +0.60 LSB at code 512, against -0.04 and +0.03 LSB with the measured shift of 0.04 mV (`make model-offset-shift`, and the same bench without the forced shift, outside CI).
   * - DR-6
     - A 4096-point record at 61/128 of fs sees only 128 phases, and a 64-sample record at 61/128 holds 30.5 cycles.
     - critical
     - Histogram DNL and INL from about a million model samples. 64 samples use 31/64 and 32 samples 15/32 of fs. A cycle count that is not coprime with the length is rejected.
     - Unit tests in tests/test_spectrum.py (ideal 10-bit sine within 0.3 dB of 61.96 dB, non-coprime and non-integer records rejected, histogram of an ideal quantizer flat within 0.05 LSB). All 17 tests pass (CI rehearsal).
   * - DR-7
     - The settling wait started at rising ready while the driver moves 0.9 ns after falling ready, and the flip-flop data led its clock by only two NOR delays.
     - major
     - The rising delay covers the logic path and settling from the driver edge at every corner. Data leads clock by at least 0.3 ns at ss_hot.
     - loop_time prints settle_min_ns, top_error_max_lsb and data_lead_min_ns. On the extracted array, with the shorter timer delay, the driver edge leads the next compare by at least 3.33 ns (tt), 3.82 ns (ss_hot), 3.11 ns (ff_cold) and 3.04 ns (ss_cold), the extrapolated top-plate error at the compare is at most 0.031 LSB, and the data leads the falling ready by at least 0.30 ns (ff_cold) to 0.70 ns (ss_hot) (`signoff sim signoff/aresma.toml loop_time --corner tt,ss_hot,ff_cold,ss_cold`, and the CI run).
   * - DR-8
     - Weights measured without the switches miss their off capacitance, 2 to 3 LSB near full scale.
     - major
     - Weights and the total top-plate capacitance are measured with both switches off and the comparator attached.
     - The model bench measures the weights as the small-signal gain from vref to each held top plate, with both switches off and the comparator attached, one side switched at a time, less the 0.14 to 0.18 % that each bit couples into the other side's plate. The conversion bench writes the code difference against the distance from mid-scale (model_agreement.txt) and prints it within and beyond 256 codes of mid-scale: at most 1 LSB in both parts at every corner (`signoff sim signoff/aresma.toml conversion`, and the CI run). A DC point near 0.84 V was not run, because the sine's samples reach 0.84 V of difference.
   * - DR-9
     - A ripple centred on the corner supply leaves the supply range, and a noise-free DC input makes the deviation depend on its place inside an LSB.
     - major
     - Supply mean 1.10, 1.20 and 1.30 V. The DC input is placed 0.5 LSB below a transition found without ripple, and the deviation is taken from the ripple-free code.
     - supply_ripple prints vdd_min_v and vdd_max_v at the pins and code_rms_lsb_no_ripple. vdd at the pins stays within 1.077 to 1.121 V at the slow corners, 1.177 to 1.221 V at tt and 1.275 to 1.322 V at ff_cold. The ripple-free run prints 0 at tt, ss_hot and ss_cold, but 0.35 LSB at ff_cold, where the code moves by one LSB between conversions even without ripple (CI rehearsal, schematic). That case stays open.
   * - DR-10
     - A conventional bootstrap puts its gate at vin plus vdd, and a cascode device sees more than the kit's 1.5 V drain-source maximum.
     - major
     - Every device keeps abs(Vgs) and abs(Vgd) at or below 1.32 V and abs(Vds) at or below 1.5 V, with a turn-off sequence that holds it.
     - switch_thd prints max_vgs_v, max_vgd_v and max_vds_v over a full-scale run. Largest abs(Vgs), abs(Vgd) and abs(Vds) are 1.28, 1.28 and 1.34 V at tt, 1.15, 1.15 and 1.21 V at ss_hot, 1.39, 1.40 and 1.46 V at ff_cold and 1.16, 1.16 and 1.33 V at ss_cold (CI rehearsal, schematic). ff_cold exceeds 1.32 V, because the clock edges overshoot the supply behind the bench's 1 nH, and stays open.
   * - DR-11
     - The kit's cap_cmim draws nothing below 2.0 by 2.0 um, so a 5 fF unit fails LVS and every load budget was low.
     - major
     - Unit 2.0 by 2.0 um, 6.3 fF at tt, 3.24 pF a side.
     - weights prints unit_ff and array_pf (6.32 fF and 3.24 pF at tt). sar_dac is drawn with 2.0 by 2.0 um units and matches its schematic in LVS (`signoff run signoff/sar_dac.toml`, extracted layout).
   * - DR-12
     - Behind 1 nH the macro's own 1 to 2 pF on vdd rings near 4 GHz with Q near 50.
     - major
     - vdd_decap of 150 pF with a series resistor, Q below 1.
     - The whole-circuit benches print vdd_pp during the conversion after warm-up. vdd_pp in the second period is 4.3 mV at tt and 2.4 mV at ss_hot in conversion (CI rehearsal, schematic).
   * - DR-13
     - A conversion unfinished at clk rise gave no eoc and kept the previous code.
     - major
     - sar_logic loads the bits decided so far and pulses eoc at clk rise.
     - logic_bench raises clk after 0 to 9 decisions in 129 conversions of the model and checks that eoc pulses and dout holds the decided bits: 0 failures (CI run). The logic smoke decks at tt with both views raise clk after six decisions and read code 704 with an eoc pulse (schematic, run in plain ngspice outside signoff).
   * - DR-14
     - The error budget's root-sum-square, the unit count and the CPU figures were wrong.
     - minor
     - Budgets recomputed, 1024 units in all, CI planned at 40 to 60 minutes.
     - The CI time of the first full run is in the README. The datasheet error budget from measured terms is not written yet.
   * - DR-15
     - rst_n cleared only the output register, so with clk low during reset the chain, the bit flip-flops and en stayed unknown.
     - major
     - rst_n clears every register of sar_logic, and the chain loads its first bit on falling clk.
     - logic_reset in Icarus. unknown_outputs is 0 on the RTL and on the kit-cell netlist, with clk held low and then high during reset (CI rehearsal). A test copy with eoc left out of reset gave 1.
   * - R2-1
     - At near-zero input both latch nodes dwell near mid-supply. If the first output inverters trip there, outp and outn are both high, ready falls early and both capacitors of the bit drop.
     - major
     - Each first inverter behind the latch takes its pull-up supply from the other latch node, so it can rise only after the winning node has recovered. A raised threshold alone still tripped on the common-mode dip of the two-stage latch at ff_cold.
     - comparator_polarity prints both_high_v at near-zero input at 0.45 V and 0.02 V common mode: at most 31 mV at every corner, held by the row comparator_outputs_exclusive (schematic, CI run).
   * - R2-2
     - No row checks a code made by the kit-cell logic, so a flip-flop that misses its setup passes sign-off.
     - major
     - loop_time checks its three codes against the expected ones and prints the data lead ahead of the bit clock.
     - loop_time prints code_errors and data_lead_min_ns, held by loop_codes and loop_data_lead. With the 20 ps step cap all three codes are exact at every corner, and the data lead is at least 0.304 ns at ff_cold after the ready NOR was made weaker (extracted array, `signoff sim signoff/aresma.toml loop_time --corner tt,ss_hot,ff_cold,ss_cold`, and the CI run).
   * - R2-3
     - dout changes on the edge that raises eoc, so a capture register clocked by eoc can take a mixture of codes.
     - major
     - eoc rises one register after the output register load in both completion cases.
     - loop_time prints eoc_lead_ns: 0.46 ns (tt), 0.73 ns (ss_hot), 0.30 ns (ff_cold) and 0.72 ns (ss_cold) with the converting flag, held by loop_eoc_lead at 0.2 ns (extracted array, CI run).
   * - R2-4
     - Switch leakage has a target but no bench, and the only 125 C corner uses slow devices, which leak ten times less than fast ones.
     - major
     - A droop bench with the top plate at 0.02 V and the input at 0.9 V, run with fast devices at 125 C.
     - switch_droop at ss_hot and ff_cold, both at 125 C: 0.042 and 1.68 LSB (schematic, `signoff sim signoff/aresma.toml switch_droop --corner ss_hot,ff_cold --at temp=125`). Three recorded attempts did not reach 0.1 LSB (doc/failures.md), and the row stays open with its best figure.
   * - DR-16
     - In the single-stage PMOS StrongARM the pair is in triode at 0.02 V once the latch PMOS conduct, so the latch mismatch reaches the input: worst shift 10.5 mV against 1.0 mV.
     - critical
     - Two dynamic stages: the PMOS pair integrates on its drain nodes, which drive the NMOS inputs of a StrongARM latch.
     - comparator_offset with 20 samples at every corner meets offset_shift, worst 0.59 mV at ss_cold with the latch inputs of DR-50 (CI run of commit b3abc06); comparator_polarity and loop_time as in DR-1 and DR-26 (schematic comparator).
   * - DR-17
     - Whole-circuit decks ran trapezoidal steps up to 100 ps, so at ff_cold 6 of 30 decisions reversed inside a step and codes 518 and 507 came out.
     - critical
     - Every whole-circuit transient caps its step at 20 ps, and the failure note that justified the coarse step is corrected.
     - loop_codes is met at every corner (codes 512, 511 and 514 exactly), and supply_ripple's ripple-free run prints 0 at ff_cold (`signoff sim signoff/aresma.toml supply_ripple --corner ff_cold`, schematic array, and the CI run at every corner).
   * - DR-18
     - After the MSB drop the top plate dipped to about -275 mV for 1.5 ns, because the bit 8 NMOS outran the bit 7 PMOS.
     - major
     - PMOS drivers three to five times the NMOS width, sized on the extracted array. The lowest allowed top plate is -34 mV, derived from switch_leakage (380 nA at ff and 125 C, 0.1 LSB in 1.5 ns).
     - dac_step shows no dip below the final value at any corner. loop_time reads a lowest top plate of -5.5 mV (ff_cold), held by loop_top_plate, and conversion prints top_min_mv, held by conversion_top_plate (extracted array, CI run).
   * - DR-19
     - No sample of the 15/32 or 31/64 record landed near mid-scale, and the d_cosim logic answered 0.7 ns faster than the kit cells.
     - major
     - The conversion bench measures the aperture at its corner and places one sample 0.3 LSB above mid-scale and one 0.3 LSB below. It measures falling ready to driver input on both logic views at its corner and lengthens the d_cosim delay by the difference (0.22 ns at tt).
     - conversion prints the held differences and codes of both samples, held by conversion_mid_scale. At tt they hold +0.30 and -0.31 LSB and convert to 512 and 511 (`signoff sim signoff/aresma.toml conversion --corner tt`), and the CI run repeats it at every corner.
   * - DR-20
     - The offset search window of plus and minus 20 mV ended both searches at one rail for a large offset and printed a shift of 0.
     - major
     - The window is plus and minus 100 mV, and the deck exits with an error when a result lies within two steps of an edge.
     - A copy with the window narrowed to 2 mV exits with an error and no figure. The planted copy tests/faults/comparator_pair_unit_removed.patch shifts by 2.88 to 3.17 mV over 3 samples at tt, which fails offset_shift (run once on a copy, not a [[fault]], because it reruns 80 offset samples).
   * - DR-21
     - The weights bench printed each weight at twice its LSB value.
     - major
     - Weights in differential LSB of 1.8 V/1024.
     - weights reads bit 8 at 252.1 LSB and Cp/Ct 1.56 % at tt on the schematic array, and 251.7 LSB on the extracted one (`signoff sim signoff/aresma.toml weights --corner tt`).
   * - DR-22
     - 61/128 of fs in 4096 points is 1952 cycles, which the spectrum code refused.
     - major
     - The record is accepted by the explicit option locked_record, and every other record that shares a factor with its length is still refused.
     - Unit tests: an ideal 10-bit quantizer at 1952 of 4096 within 1 dB of 61.96 dB (less its amplitude), 1952 refused without the option, 1950 of 4096 and 976 of 2048 refused with it (tests/test_spectrum.py, CI run).
   * - DR-23
     - The flow's constraints drove ready with a buf_8 and timed the half-cycle path over a 0.4 ns low time.
     - minor
     - ready has its measured falling transition (0.81 ns at ss_hot, 0.37 ns at ff_cold) and low time (0.58 ns), and the comparator reset its measured delay, per corner. The driver input budget is 1.0 ns, which loop_time's settling margin covers.
     - logic_flow: no route violation, setup slack 0.093 ns and hold slack 0.152 ns at the worst corner (`make logic-flow`, and the CI run).
   * - DR-24
     - records.py had no test, so swapped crossing branches or a reversed bit order went unseen.
     - major
     - Short tests of crossings in both directions, the decoder on a known and a truncated table, and a positive DC sample.
     - tests/test_records.py: crossings of a ramp to 1 ps each way, codes 772 and 35 from a typed table, a cut table, and code 512 from a loop_time record at ff_cold with a +0.5 LSB input (CI run).
   * - DR-25
     - The revised plan left the pair term at 0.4 to 0.5 mV and about 0.48 mV sigma at ff_cold.
     - critical
     - Every latch term was attributed by perturbing one device group at a time. The unattributed part was the kit's absolute 2 nm length mismatch on the short latch devices.
     - comparator_offset, 20 samples at each corner, with the latch inputs of DR-50: sigma 0.108 mV (tt), 0.121 mV (ss_hot), 0.102 mV (ff_cold) and 0.129 mV (ss_cold), worst 0.59 mV, within the 0.3 mV sigma target (schematic, CI run of commit b3abc06).
   * - DR-26
     - The second stage and a larger latch input could push ten decisions at ss_hot to about 72 ns.
     - critical
     - Faster reset and a 1.2 um tail in the comparator, a shorter timer delay once the resized drivers settle sooner.
     - conversion_time on the extracted array: 49.0 ns (tt), 65.2 ns (ss_hot), 40.3 ns (ff_cold) and 59.4 ns (ss_cold) with the converting flag, limit 70 ns (`signoff sim signoff/aresma.toml loop_time --corner tt,ss_hot,ff_cold,ss_cold`, and the CI run).
   * - DR-27
     - At 20 ps a 32-conversion run might take 35 to 50 minutes and CI 76 to 99 minutes.
     - major
     - One capped run timed first, KLU in every whole-circuit transient, time-outs at least twice each bench's time.
     - loop_time at ff_cold took 10.9 minutes, conversion at tt 15.5 minutes, supply_ripple at ff_cold 28 minutes and spectrum at tt 31 minutes on one core. KLU took loop_time at tt from 12.2 to 11.1 minutes with equal codes. The README gives each bench's time and the CI time.
   * - DR-28
     - The dip rule and the droop target came from two estimates, and leakage had no line in the error budget.
     - major
     - Both come from one off-current measurement at ff and 125 C (input 0.875 V, top plate at +14 and -50 mV).
     - switch_leakage: 114 nA at +14 mV, 566 nA at -50 mV, dip limit -34 mV, droop 1.51 LSB over 75 ns (`signoff sim signoff/aresma.toml switch_leakage --corner ff_cold --at temp=125`). The conversion crossing at ff, 125 C and 1.08 V is in doc/crossings.md. The error budget waits for the model.
   * - DR-29
     - rst_n released while clk is low gives code 0 and an eoc for a sample never taken.
     - minor
     - A converting flag, toggled on falling clk and cleared by rst_n and by the load, gates the load at rising clk and the enable window. The load and the window both wait until eoc has risen, so the self-timed load pulse spans two registers and a conversion that ends at rising clk loads once.
     - logic_reset releases rst_n while clk is low and reads spurious_eoc = 0, spurious_codes = 0 and unknown_outputs = 0 on the RTL and the kit-cell netlist, where the previous RTL gave 1 and 1. logic_bench releases rst_n at 2, 30 and 70 ns after a falling clk and reads 0 failures, where the previous RTL gave 6. The planted fault tests/faults/sar_logic_flag_not_reset.patch fails logic_reset with 1 unknown output. loop_time at tt with the kit-cell logic reads codes 512, 511 and 514 and an eoc lead of 0.457 ns, and logic_flow 0 violations, 0.098 ns setup and 0.153 ns hold slack (CI run).
   * - DR-30
     - With monotonic switching the width of code 512 is about 256 times the P-side step less 255 times the N-side step, so a gain difference δ between the sides gives a mid-scale DNL of about 255.5·δ, 0.08 LSB per fF of top plate. The routes from the array to the switches and the comparator were not estimated, and dac_parasitic printed only the larger side.
     - major
     - dac_parasitic, the model bench and the new top_plate bench print each side's parasitic (cp_p, cp_n) and Cp/Ct. sar_adc holds top_plate_routes, 17 plus 60 um of 2 um TopMetal2 a side at 68.8 aF/um (the kit's Magic extraction table, nominal), from a floorplan mirrored about the array's centre line, and the model's decks use the same subcircuit. The row top_plate_balance holds the difference at 0.8 fF: 255.5/2990 fF is 0.085 LSB per fF at ff_cold, and the worst model DNL of 0.53 LSB leaves 0.07 LSB.
     - `signoff sim signoff/aresma.toml top_plate` reads 0.000 fF at all four corners (extracted sar_dac, schematic blocks), and dac_parasitic reads 41.15 and 41.17 fF at tt. A scratch copy with 1 fF added to the p route read 0.95 fF and moved the model's DNL at codes 511 and 512 by +0.072 and -0.086 LSB against the predicted 0.077 LSB. That copy was not committed.
   * - DR-31
     - The common mode at the last decisions is near 0 V, while the model held the comparator offset at its 0.02 V value below 0.02 V, so its mid-scale DNL was optimistic.
     - major
     - The model bench also searches the offset at 0 V and -10 mV, and the model interpolates over the six points. loop_time prints the common mode at the tenth compare. offset_shift stays defined between 0.45 V and 0.02 V.
     - loop_time reads the lowest common mode at the tenth compare as 1.22 mV (tt), 2.46 mV (ss_hot), -0.31 mV (ff_cold), 2.12 mV (ss_cold) and 1.47 mV (ff_cold at 125 C), on the switch before the hold rail. With the low offset points the worst model DNL at ff_cold rose from 0.504 to 0.532 LSB (sample 6) and INL from 0.437 to 0.484 LSB, both within their rows (model, scratch runs of the model bench at tt and ff_cold before the hold rail).
   * - DR-36
     - The datasheet quoted the full scale from the array's own Cp/Ct, without the held switch, the comparator and the routes.
     - minor
     - Cp/Ct with the switches, the comparator and the routes, from the model bench and the top_plate bench, and the full scale 1.8 Vpp/(1 + Cp/Ct) from it.
     - `signoff sim signoff/aresma.toml top_plate`: Cp/Ct 2.06 % (tt), 1.90 % (ss_hot), 2.26 % (ff_cold) and 1.89 % (ss_cold), a full scale of 1.764, 1.767, 1.760 and 1.767 Vpp (extracted sar_dac, schematic blocks, switch before the hold rail).
   * - DR-37
     - The switch's gate stress was held to a 1.32 V design target that is not the kit's limit, and no bench looked at the other blocks' device voltages. The kit allows 1.6 V on every terminal pair in its model cards and 1.65 V gate-source at 125 C in the SG13G2 Process Specification (sections 2.1 and 2.2).
     - major
     - The 1.32 V target is dropped. The kit's own check (SWSOA=1) runs in switch_stress (switch_thd's sampling network over 1.2 us) and in loop_time, and python/aresma/stress.py counts every excess by device and terminal pair against a short safe list with its reasons (datasheet, Device voltages). The rows device_voltage_switch and device_voltage_loop allow no other excess, at every corner, and device_voltage_switch_fast_hot at fast devices and 125 C.
     - On the switch before the hold rail, switch_stress read no unlisted excess at tt, ss_hot, ff_cold, ss_cold and ff_cold at 125 C. loop_time read 11, 0, 523, 0 and 90, almost all lines that the check prints at Newton iterations which the accepted waveforms do not reach, and one real excess inside the kit flip-flop x_73_ at ff_cold (1.63 V drain to source for 1.1 ns). device_voltage_loop stays in signoff/pending. The hold rail's span from vdd is 1.554 V at ff_cold (hold_rail).
   * - DR-38
     - With fast devices at 125 C the held switch leaked about 114 nA with its gate at 0 V. The model read DNL 1.089 and 1.107 LSB at 1.08 and 1.32 V and INL 0.990 and 0.993 LSB, and the whole circuit converted both mid-scale samples one code off at 58.2 dB SINAD.
     - critical
     - The sampling gate is held in hold on a rail near -0.2 vdd, pumped from the clock in every track phase (a 0.6 pF capacitor over a 2.4 pF divider, a 3 pF rail, all cap_cmim to ground), through cascoded NMOS devices whose gates come from level shifters down to the rail. The release device has its own control node, cut in late hold, and the hold paths let go with clksb at track start. Rows dnl_fast_hot, inl_fast_hot and conversion_mid_scale_fast_hot hold the case, switch_droop runs at both ends of the supply, and rail_start_periods holds the rail's start-up at every corner.
     - On the schematic: switch_leakage reads 4.0 nA (1.08 V) and 2.4 nA (1.32 V) with the plate at +14 mV at fast devices and 125 C, against 114 nA before. switch_droop reads at most 0.076 LSB (ff_cold device corner at 125 C and 1.08 V). The model reads DNL 0.144 and 0.143 LSB and INL 0.226 and 0.199 LSB at 1.08 and 1.32 V there (`signoff sim signoff/aresma.toml model --corner ff_cold --at temp=125 --at vdd=1.08,1.32 --samples 0`), and the conversion bench there reads code error 0 at mid-scale and 62.8 dB SINAD. The rail holds its level after 4 periods at every corner and at fast devices and 125 C (hold_rail). switch_thd reads -72.8 dBc at ss_cold, conversion_time 65.2 ns at ss_hot. The figures of the last CI run are in the README.
   * - DR-39
     - The datasheet gave no static offset or gain error, which a user of an uncalibrated converter needs.
     - minor
     - The model bench prints the end-point offset and gain errors in LSB and mV, and comparator_offset prints the offset at 0.45 V per sample.
     - Model, no mismatch: gain error -19.9 LSB (tt) and -21.8 LSB (ff_cold), full scale from the end points 1.765 and 1.762 Vpp. comparator_offset with 20 samples: offset at 0.45 V of sigma 4.20, 3.93 and 4.49 mV, worst 4.99, 4.49 and 5.46 LSB at tt, ss_hot and ff_cold (schematic). ss_cold has not run.
   * - DR-32
     - The flow's constraints loaded the swp and swn lines with 36 fF down to 4 fF, not the drivers' gate capacitance, and loop_time and power simulated the synthesis netlist rather than the netlist that the flow signs off.
     - minor
     - Each swp and swn line is loaded with its sar_dac driver pair's gate width times the Liberty input capacitance per um of sg13g2_inv_1 (1.483 fF/um slow, 1.667 fF/um fast), plus a 175 um route at 0.173 fF/um (30.3 fF), 33 to 94 fF in all. The build places and routes the logic and writes the kit-cell netlist from the flow's final netlist with its extracted wire, and loop_time and power simulate it. logic_flow prints the lines in which its own netlist differs from the built one, held at 0 by the project row logic_routed_netlist. On that netlist ten decisions took 70.18 ns at ss_hot, because ready carried 109 fF, so the counter registers now take ready through one buf_1.
     - CI run of commit 1d5fb0a: logic_flow reads 0 route violations, 0.072 ns setup and 0.154 ns hold slack and 0 netlist differences. loop_time on the routed netlist reads ten decisions in 50.09, 66.91, 41.01 and 60.99 ns at tt, ss_hot, ff_cold and ss_cold, the codes 512, 511 and 514 at every corner, a data lead of at least 0.314 ns and an eoc lead of at least 0.413 ns (ff_cold), and power reads 274.2 uW at tt (schematic blocks, extracted sar_dac, routed kit cells). The model's logic delay and the d_cosim correction still run the synthesis netlist (signoff/pending, logic_delay_netlist).
   * - DR-33
     - The model's logic delay and the conversion bench's d_cosim correction drove ready from a kit nor2_2, about ten times stronger than compare_timer's NOR, so the model's loop was 0.72 ns at ss_hot where the whole circuit takes 0.78 to 0.98 ns, and spectrum and supply_ripple applied no correction.
     - minor
     - The logic stimulus takes ready from compare_timer with its en load, and holds each forced decision for 2 ns, because a 1 ns decision ended before the weak NOR's ready had fallen at ss_hot. spectrum and supply_ripple lengthen the d_cosim delay to the kit cells' as the conversion bench does.
     - Logic runs of the model bench read 0.602, 0.977, 0.384 and 1.089 ns at tt, ss_hot, ff_cold and ss_cold, against 0.457, 0.720, 0.297 and 0.733 ns before, and the whole circuit's bit-8 delay of 0.600, 0.979, 0.381 and 1.081 ns (synthesis netlist, scratch copies of loop_time). In the CI run of commit 1d5fb0a the model bench reads logic_delay_ns of 0.610, 0.993, 0.385 and 1.101 ns (sample 1 at tt, ss_hot, ff_cold and ss_cold), and spectrum lengthens the d_cosim core delay to 355 ps at tt, with the same 64 codes and 62.83 dB SNDR as the uncorrected run before.
   * - DR-34
     - comparator_noise read the preamplifier's drain nodes only, without the latch input pair's noise.
     - minor
     - A latch-stage copy, held at the latch levels of the trip, adds the eight latch input devices' noise, referred to the input through the preamplifier gain at the trip, measured with the input reversed so that the copy's offset cancels. It is still a .noise estimate.
     - `signoff sim signoff/aresma.toml comparator_noise --corner tt,ss_hot,ff_cold,ss_cold`: 0.297, 0.339, 0.267 and 0.226 mV rms against 0.261, 0.296, 0.234 and 0.190 mV without the latch, the preamplifier gain at the trip 1.75 to 3.17 (schematic). In the CI run of commit 1d5fb0a the model's comparator noise term reads 0.172, 0.193, 0.155 and 0.137 LSB rms at tt, ss_hot, ff_cold and ss_cold (sample 1, .noise estimate).
   * - DR-35
     - supply_ripple parks its input 0.5 LSB below a transition, so any supply error below half an LSB reads 0, and the error budget took that 0 as its supply term.
     - minor
     - supply_ripple compares the top-plate difference at the tenth compare of each rippled conversion with the mean of the quiet conversions at the same input, and prints its rms (supply_error_rms_lsb), which the error budget takes.
     - CI run of commit 1d5fb0a: supply_error_rms_lsb reads 0.0038, 0.0032, 0.0044 and 0.0082 LSB at tt, ss_hot, ff_cold and ss_cold, and the code deviation 0 LSB with and without ripple at every corner. scripts/error_budget.py takes the largest.
   * - DR-40
     - The clean-clone CI of the release took 86 minutes on 8 cores and about 600 CPU minutes, which a 2-core machine cannot finish in 120 minutes.
     - major
     - Every whole-circuit run measures the latch's regeneration time constant at its corner and caps only the steps taken while clkc is high at half of it, through ngspice's shared library (python/aresma/stepping.py); elsewhere ngspice's error control sets the step up to 100 ps (20 ps in loop_time, whose device-voltage count grows with longer steps). supply_ripple runs its search as a staircase in one run and its quiet and rippled conversions in one more. comparator_offset stops each search run at its first decision and runs the full score only at the bracket. The model bench's settling, switch and logic runs are cut to what each parameter needs, and the conversion bench runs the kit-cell logic once.
     - See DR-47.
   * - DR-41
     - `make`, the README's main command, ran the 64-sample spectrum and printed nothing for about 40 minutes.
     - minor
     - The whole-circuit runs print the simulated time every 0.2 us, and `make`, `make test` and `make crossings` print the newest of those lines every 30 s (scripts/show_progress.py). The README gives each long target's expected time.
     - The CI run of commit 1d5fb0a printed a progress line at least every few minutes from its first whole-circuit run on, for example "[ 48.0 min] spectrum tt: 0.20 us simulated". `make` alone was not rerun on a clean clone: its spectrum run took 1221 s of CPU at tt in a single-bench run (`signoff sim signoff/aresma.toml spectrum --corner tt`).
   * - DR-47
     - The hold-rail landing's clean-clone CI took 116 minutes and 643 CPU minutes, more than five hours on 2 cores.
     - critical
     - As DR-40.
     - The clean-clone CI run of commit 1d5fb0a on this 8-core machine took 76.6 minutes and 400 CPU minutes (`/usr/bin/time -v bash .ci/run`), against 116 minutes and 643 CPU minutes for the hold-rail landing. The README gives its minutes per bench and the before and after pair of each change. The target of 300 CPU minutes, and of 100 minutes on 2 cores, is not met, and signoff/pending keeps ci_cpu_time. That run ended SIGNOFF FAIL only because the model bench stopped at ss_cold sample 5 (fixed in commit 34e4a04 and checked with `signoff sim signoff/aresma.toml model --corner ss_cold --samples 6`).
   * - DR-50
     - Offset shift 1.27 mV and model DNL 0.84 LSB at fast devices and 125 C.
     - critical
     - Six 4/0.4 um latch inputs a side, 1.4 um tail.
     - offset_shift_fast_hot 0.78 mV, dnl_fast_hot_mismatch 0.39 LSB, inl_fast_hot_mismatch 0.31 LSB (CI run of commit b3abc06; schematic comparator, model).
