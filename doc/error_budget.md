# Error budget

This file is written by scripts/error_budget.py from the sign-off run in build/signoff/aresma, whose verdict was SIGNOFF OPEN aresma. Edit the script, not this file.

Every term is taken at the corner and mismatch sample where it is largest, so the sum bounds the corners rather than describing one of them. Figures are in LSB rms of 1.8 V/1024 (1.758 mV). The implied SNDR is for a full-scale sine of 362.0 LSB rms.

| Term | Worst corner | LSB rms | Source |
|---|---|---|---|
| Quantization | | 0.289 | ideal 10-bit, 1/sqrt(12) |
| kT/C noise | ff_cold_temp_125_vdd_1.08 | 0.035 | model bench, ktc_noise_lsb, kT/C of the extracted array |
| Comparator noise (estimate) | ff_cold_temp_125_vdd_1.32, sample 4 | 0.243 | model bench, comparator_noise_lsb_estimate, a .noise estimate of the comparator, because ngspice has no periodic noise analysis |
| Capacitor weights and mismatch | ff_cold, sample 1 | 0.096 | model bench, weights_error_lsb, rms code error of the static transfer from the extracted weights and capacitor mismatch |
| DAC and reference settling | ss_cold, sample 5 | 0.053 | model bench, settling_error_lsb, largest residual at a decision, counted as if it were rms |
| Switch distortion | ss_cold, sample 5 | 0.078 | model bench, switch_distortion_lsb, rms of the fitted nonlinear part of the held value over a full-scale sine. The switch_thd bench gives 0.080 LSB (-73.1 dBc at ss_cold) for comparison, not added |
| Off-switch leakage | ff_cold_temp_125_vdd_1.08, sample 3 | 0.100 | model bench, leakage_drift_lsb, drift of the held value over one conversion, counted as if it were rms |
| Supply coupling | ss_cold | 0.008 | supply_ripple bench, supply_error_rms_lsb, rms change of the top-plate difference at the last compare with 40 mVpp at 1.7 MHz on the supply, against the same input without ripple |
| Root sum of squares | | 0.415 | |
| Implied SNDR | | 58.8 dB | |
| Model SNDR | ff_cold_temp_125_vdd_1.32, sample 1 | 58.6 dB | model bench, sndr_db, lowest over every corner and sample |

The offset shift between input common modes is static. It moves the transitions decided at a low common mode against those decided at a high one, which shows in the DNL near mid-scale, so it is listed here and left out of the sum. The off-switch droop at 125 C is listed here too, because it holds the worst input and plate levels for a whole conversion.

| Static term | Worst corner | LSB | Source |
|---|---|---|---|
| Offset shift with common mode | ff_cold_temp_125_vdd_1.32, sample 4 | 0.267 | model bench, offset_shift_mv, largest magnitude 0.469 mV over the samples |
| Off-switch droop at 125 C | ff_cold at 125 C, vdd 1.08 | 0.083 | switch_droop bench, droop_lsb, plate at 0.02 V and input at 0.9 V over 75 ns. These input and plate levels are the worst case for a whole conversion, while the leakage term above is the drift in the model's own conversions, so it is left out of the sum |
