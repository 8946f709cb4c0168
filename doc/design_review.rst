Design review
=============

The plan went through four independent reviews before design work, each reading only the requirements and the plan. The reviews worked concrete cases through it (headroom, range, stability and start-up at the worst corner, the logic's sequences, the CPU time of the longest run) and reported only faults that they could show. A second review of the plan added four cases (R2-1 to R2-4). This table keeps each finding, its fix and the run that covers it. A result names its run and whether it comes from the schematic, the model or an extracted layout. "Not run yet" means exactly that.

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
     - outp and outn are taken from the latch nodes through two inversions, so both are low in reset and one rises on a decision. clkc high means compare.
     - comparator_polarity at tt. ready sits at the supply in reset and below 24 mV after a decision, outp reaches the supply within 30 mV for +0.5 LSB and the losing output stays below 7 mV, at all four corners (schematic, `signoff sim signoff/aresma.toml comparator_polarity --corner tt,ss_hot,ff_cold,ss_cold`). The project row comparator_ready_reset holds ready in reset at every corner, and the planted fault tests/faults/comparator_single_inversion.patch, which takes the outputs through one inversion, must fail it.
   * - DR-2
     - At ss_cold and 0.45 V common mode a tail current source has no headroom, so the pair current and the offset change with common mode.
     - critical
     - One clocked PMOS tail switch, no current source, the pair in its own n-well on its source, sized at ss_cold.
     - comparator_headroom at ss_cold, then comparator_offset at ss_cold with 20 samples. At ss_cold the tail Vsd is 55.7 mV at 0.45 V and 368.5 mV at 0.02 V, with pair currents of 42.7 and 180.4 uA (schematic, comparator_headroom). comparator_offset misses its row, with a worst shift of 5.05 mV at ss_cold and 10.5 mV at ff_cold over 20 samples (CI rehearsal, schematic). The row is open.
   * - DR-3
     - The transistors hold about 0.9 ns after the clk edge at ss_hot, so a model that samples at the edge disagrees by many LSB on a fast sine.
     - critical
     - switch_thd measures the aperture delay at each corner and the model applies it.
     - switch_thd prints aperture_ns. The held value equals the input 0.52 ns (tt), 0.69 ns (ss_hot), 0.39 ns (ff_cold) and 0.58 ns (ss_cold) ahead of the clk pin's falling edge (CI rehearsal, schematic). The model is not built yet.
   * - DR-4
     - Top-plate parasitic of 8 to 10 percent makes a -0.5 dBFS tone clip.
     - critical
     - Top-plate parasitic at most 3 percent of the array, straps over their own side, shield only at crossings.
     - weights at every corner prints cp_over_ct_pct, and spectrum and conversion print the codes at 0 and 1023. Cp/Ct is 1.56 % (tt), 1.43 % (ss_hot), 1.72 % (ff_cold) and 1.43 % (ss_cold) with both switches off and the comparator attached (schematic with estimated wire loads, `signoff sim signoff/aresma.toml weights --corner tt,ss_hot,ff_cold,ss_cold`). spectrum at tt and conversion at every corner read no code 0 or 1023 (CI rehearsal, schematic).
   * - DR-5
     - An offset shift at its 1.0 mV limit alone takes 0.57 LSB of DNL at mid-scale, and settling adds to it.
     - critical
     - Per-transition DNL budget, offset-shift target 0.25 mV, settling to 0.05 LSB, ref_decap 30 to 60 pF.
     - The model's DNL at the six transitions. Not run yet, because the model is not built.
   * - DR-6
     - A 4096-point record at 61/128 of fs sees only 128 phases, and a 64-sample record at 61/128 holds 30.5 cycles.
     - critical
     - Histogram DNL and INL from about a million model samples. 64 samples use 31/64 and 32 samples 15/32 of fs. A cycle count that is not coprime with the length is rejected.
     - Unit tests in tests/test_spectrum.py (ideal 10-bit sine within 0.3 dB of 61.96 dB, non-coprime and non-integer records rejected, histogram of an ideal quantizer flat within 0.05 LSB). All 17 tests pass (CI rehearsal).
   * - DR-7
     - The settling wait started at rising ready while the driver moves 0.9 ns after falling ready, and the flip-flop data led its clock by only two NOR delays.
     - major
     - The rising delay covers the logic path and settling from the driver edge at every corner. Data leads clock by at least 0.3 ns at ss_hot.
     - loop_time prints settle_min_ns (driver edge to next clkc), top_error_max_lsb (the settling tail extrapolated from three points ahead of the compare) and data_lead_min_ns (comparator output to falling ready, the input of the bit clock NOR). Driver edge to next clkc is at least 3.66 ns (tt), 4.09 ns (ss_hot), 3.06 ns (ff_cold) and 3.32 ns (ss_cold). The extrapolated settling error at the compare is 0.10, 0.47, 0.13 and 2.10 LSB, above the 0.05 LSB target at every corner. The data lead is 0.33, 0.52, 0.23 and 0.47 ns, so ff_cold misses 0.3 ns (CI rehearsal, schematic, logic as kit cells). Both stay open. loop_time compares its codes with the expected ones, not with the d_cosim view.
   * - DR-8
     - Weights measured without the switches miss their off capacitance, 2 to 3 LSB near full scale.
     - major
     - Weights and the total top-plate capacitance are measured with both switches off and the comparator attached.
     - weights holds both switches and the comparator. The bit weights are measured that way, for example 504.6 LSB for bit 8 at tt. The model and the code-difference print of conversion are not built yet.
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
     - weights prints unit_ff and array_pf. The unit is 6.32 fF (tt), 6.92 fF (ss_hot and ss_cold) and 5.72 fF (ff_cold), and the array 3.24, 3.54, 2.93 and 3.54 pF a side (same run). LVS waits for the layout.
   * - DR-12
     - Behind 1 nH the macro's own 1 to 2 pF on vdd rings near 4 GHz with Q near 50.
     - major
     - vdd_decap of 150 pF with a series resistor, Q below 1.
     - The whole-circuit benches print vdd_pp during the conversion after warm-up. vdd_pp in the second period is 4.3 mV at tt and 2.4 mV at ss_hot in conversion (CI rehearsal, schematic).
   * - DR-13
     - A conversion unfinished at clk rise gave no eoc and kept the previous code.
     - major
     - sar_logic loads the bits decided so far and pulses eoc at clk rise.
     - The logic smoke decks at tt with both views raise clk after six decisions and read the bits decided so far (code 704) with an eoc pulse (schematic, benches/logic_smoke_cosim.spice and benches/logic_smoke_cells.spice, run in plain ngspice outside signoff).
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
     - The first inverters after the latch have a raised threshold (a weak stacked pull-down).
     - comparator_polarity prints both_high_v, the largest of the lower of outp and outn, at near-zero input at 0.45 V and 0.02 V common mode. both_high_v is at most 31 mV at every corner at 0.45 V and 0.02 V common mode, against at least 540 mV for half the supply (schematic, comparator_polarity at the four corners).
   * - R2-2
     - No row checks a code made by the kit-cell logic, so a flip-flop that misses its setup passes sign-off.
     - major
     - loop_time checks its three codes against the expected ones and prints the data lead ahead of the bit clock.
     - loop_time prints code_errors and data_lead_min_ns, held by the project rows loop_codes and loop_data_lead. The three codes are exact at tt, ss_hot and ss_cold. At ff_cold two codes are off (518 and 507 for 512 and 511) and the data lead is 0.23 ns (CI rehearsal, schematic). Both rows are open.
   * - R2-3
     - dout changes on the edge that raises eoc, so a capture register clocked by eoc can take a mixture of codes.
     - major
     - eoc rises one register after the output register load in both completion cases.
     - loop_time prints eoc_lead_ns, the time from the last dout change to the rising eoc. The last dout change leads the rising eoc by 0.43 ns (tt), 0.68 ns (ss_hot), 0.25 ns (ff_cold) and 0.71 ns (ss_cold), and the row loop_eoc_lead holds at least 0.2 ns (CI rehearsal, schematic).
   * - R2-4
     - Switch leakage has a target but no bench, and the only 125 C corner uses slow devices, which leak ten times less than fast ones.
     - major
     - A droop bench with the top plate at 0.02 V and the input at 0.9 V, run with fast devices at 125 C.
     - switch_droop, project row switch_droop at ss_hot and ff_cold, both at 125 C. 0.042 LSB at ss_hot and 1.68 LSB at ff_cold, both at 125 C (schematic, `signoff sim signoff/aresma.toml switch_droop --corner ss_hot,ff_cold --at temp=125`). The row is open, and the model has no leakage term yet.
