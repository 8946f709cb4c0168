Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the requirements and the plan. They worked concrete cases through it (headroom, range, stability and start-up at the worst corner, the logic's sequences, the CPU time of the longest run) and reported faults that they could show. A second review of the plan added four cases (R2-1 to R2-4). This table keeps each finding, its fix and the run that covers it. A result names its run and whether it comes from the schematic, the model or an extracted layout. "Not run yet" means exactly that.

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
     - comparator_polarity at tt. RESULT_DR1
   * - DR-2
     - At ss_cold and 0.45 V common mode a tail current source has no headroom, so the pair current and the offset change with common mode.
     - critical
     - One clocked PMOS tail switch, no current source, the pair in its own n-well on its source, sized at ss_cold.
     - comparator_headroom at ss_cold, then comparator_offset at ss_cold with 20 samples. RESULT_DR2
   * - DR-3
     - The transistors hold about 0.9 ns after the clk edge at ss_hot, so a model that samples at the edge disagrees by many LSB on a fast sine.
     - critical
     - switch_thd measures the aperture delay at each corner and the model applies it.
     - switch_thd prints aperture_ns. RESULT_DR3 The model is not built yet.
   * - DR-4
     - Top-plate parasitic of 8 to 10 percent makes a -0.5 dBFS tone clip.
     - critical
     - Top-plate parasitic at most 3 percent of the array, straps over their own side, shield only at crossings.
     - weights at every corner prints cp_over_ct_pct, and spectrum and conversion print the codes at 0 and 1023. RESULT_DR4
   * - DR-5
     - An offset shift at its 1.0 mV limit alone takes 0.57 LSB of DNL at mid-scale, and settling adds to it.
     - critical
     - Per-transition DNL budget, offset-shift target 0.25 mV, settling to 0.05 LSB, ref_decap 30 to 60 pF.
     - The model's DNL at the six transitions. Not run yet, because the model is not built.
   * - DR-6
     - A 4096-point record at 61/128 of fs sees only 128 phases, and a 64-sample record at 61/128 holds 30.5 cycles.
     - critical
     - Histogram DNL and INL from about a million model samples. 64 samples use 31/64 and 32 samples 15/32 of fs. A cycle count that is not coprime with the length is rejected.
     - Unit tests in tests/test_spectrum.py (ideal 10-bit sine within 0.3 dB of 61.96 dB, non-coprime and non-integer records rejected, histogram of an ideal quantizer flat within 0.05 LSB). RESULT_DR6
   * - DR-7
     - The settling wait started at rising ready while the driver moves 0.9 ns after falling ready, and the flip-flop data led its clock by only two NOR delays.
     - major
     - The rising delay covers the logic path and settling from the driver edge at every corner. Data leads clock by at least 0.3 ns at ss_hot.
     - loop_time prints settle_min_ns (driver edge to next clkc), top_error_max_lsb (the settling tail extrapolated from three points ahead of the compare) and data_lead_min_ns (comparator output to falling ready, the input of the bit clock NOR). RESULT_DR7
   * - DR-8
     - Weights measured without the switches miss their off capacitance, 2 to 3 LSB near full scale.
     - major
     - Weights and the total top-plate capacitance are measured with both switches off and the comparator attached.
     - weights holds both switches and the comparator. RESULT_DR8 The model and the code-difference print of conversion are not built yet.
   * - DR-9
     - A ripple centred on the corner supply leaves the supply range, and a noise-free DC input makes the deviation depend on its place inside an LSB.
     - major
     - Supply mean 1.10, 1.20 and 1.30 V. The DC input is placed 0.5 LSB below a transition found without ripple, and the deviation is taken from the ripple-free code.
     - supply_ripple prints vdd_min_v and vdd_max_v at the pins and code_rms_lsb_no_ripple. RESULT_DR9
   * - DR-10
     - A conventional bootstrap puts its gate at vin plus vdd, and a cascode device sees more than the kit's 1.5 V drain-source maximum.
     - major
     - Every device keeps abs(Vgs) and abs(Vgd) at or below 1.32 V and abs(Vds) at or below 1.5 V, with a turn-off sequence that holds it.
     - switch_thd prints max_vgs_v, max_vgd_v and max_vds_v over a full-scale run. RESULT_DR10
   * - DR-11
     - The kit's cap_cmim draws nothing below 2.0 by 2.0 um, so a 5 fF unit fails LVS and every load budget was low.
     - major
     - Unit 2.0 by 2.0 um, 6.3 fF at tt, 3.24 pF a side.
     - weights prints unit_ff and array_pf. RESULT_DR11 LVS waits for the layout.
   * - DR-12
     - Behind 1 nH the macro's own 1 to 2 pF on vdd rings near 4 GHz with Q near 50.
     - major
     - vdd_decap of 150 pF with a series resistor, Q below 1.
     - The whole-circuit benches print vdd_pp during the conversion after warm-up. RESULT_DR12
   * - DR-13
     - A conversion unfinished at clk rise gave no eoc and kept the previous code.
     - major
     - sar_logic loads the bits decided so far and pulses eoc at clk rise.
     - RESULT_DR13
   * - DR-14
     - The error budget's root-sum-square, the unit count and the CPU figures were wrong.
     - minor
     - Budgets recomputed, 1024 units in all, CI planned at 40 to 60 minutes.
     - The CI time of the first full run is in the README. The datasheet error budget from measured terms is not written yet.
   * - DR-15
     - rst_n cleared only the output register, so with clk low during reset the chain, the bit flip-flops and en stayed unknown.
     - major
     - rst_n clears every register of sar_logic, and the chain loads its first bit on falling clk.
     - logic_reset in Icarus. RESULT_DR15
   * - R2-1
     - At near-zero input both latch nodes dwell near mid-supply. If the first output inverters trip there, outp and outn are both high, ready falls early and both capacitors of the bit drop.
     - major
     - The first inverters after the latch have a raised threshold (a weak stacked pull-down).
     - comparator_polarity prints both_high_v, the largest of the lower of outp and outn, at near-zero input at 0.45 V and 0.02 V common mode. RESULT_R21
   * - R2-2
     - No row checks a code made by the kit-cell logic, so a flip-flop that misses its setup passes sign-off.
     - major
     - loop_time checks its three codes against the expected ones and prints the data lead ahead of the bit clock.
     - loop_time prints code_errors and data_lead_min_ns, held by the project rows loop_codes and loop_data_lead. RESULT_R22
   * - R2-3
     - dout changes on the edge that raises eoc, so a capture register clocked by eoc can take a mixture of codes.
     - major
     - eoc rises one register after the output register load in both completion cases.
     - loop_time prints eoc_lead_ns, the time from the last dout change to the rising eoc. RESULT_R23
   * - R2-4
     - Switch leakage has a target but no bench, and the only 125 C corner uses slow devices, which leak ten times less than fast ones.
     - major
     - A droop bench with the top plate at 0.02 V and the input at 0.9 V, run with fast devices at 125 C.
     - switch_droop, project row switch_droop at ss_hot and ff_cold, both at 125 C. RESULT_R24
