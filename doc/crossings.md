# Crossing runs

The locked corners pair slow devices with the low supply and fast devices with the high supply. The crossings below pair them the other way, and the resistor and capacitor corners against the device corner, as crossings/aresma_crossings.toml defines them. `make crossings` runs the shortest bench of each block there. The results below come from that target, run once in this release's session on the extracted sar_dac, and they are not part of CI.

| Crossing | Process | vdd | Temperature | Resistor and capacitor corner |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 125 C | bcs |
| ss_cold_high | ss | 1.32 V | -40 C | wcs |
| ss_hot_bcs | ss | 1.08 V | 125 C | bcs |
| ff_cold_wcs | ff | 1.32 V | -40 C | wcs |

## Results

| Bench and figure | ff_hot_low | ss_cold_high | ss_hot_bcs | ff_cold_wcs | Row or target |
|---|---|---|---|---|---|
| comparator_polarity, ready in reset (V) | 1.08 | 1.32 | 1.08 | 1.32 | at least 0.97 |
| comparator_polarity, lower output at near-zero input (mV) | 27 | 24 | 20 | 31 | at most 300 |
| comparator_polarity, decision at 0.5 LSB (ns) | 1.07 | 1.02 | 1.87 | 0.65 | |
| switch_leakage, off current at +14 mV (nA) | 114 | 0.0001 | 3.6 | 0.07 | |
| switch_leakage, lowest allowed top plate (mV) | -34 | -330 | -156 | -212 | |
| weights, bit 8 (LSB) | 251.2 | 252.0 | 251.2 | 252.0 | |
| weights, Cp/Ct (%) | 1.90 | 1.59 | 1.91 | 1.59 | at most 3 |
| dac_step, lowest top plate (mV) | 5.8 | -41.6 | 6.5 | 4.1 | |
| dac_step, error 3 ns after the bit 8 edge (LSB) | 0.26 | 0.003 | 0.013 | 0.032 | 0.05 |
| loop_time, ten decisions (ns) | 53.5 | 46.6 | 61.5 | 45.3 | at most 70 |
| loop_time, wrong codes | 0 | 0 | 0 | 0 | 0 |
| loop_time, data lead (ns) | 0.49 | 0.43 | 0.70 | 0.30 | at least 0.3 |
| loop_time, lowest top plate (mV) | -0.6 | -47.0 | 0.6 | -5.9 | at least -34 |
| loop_time, extrapolated top-plate error (LSB) | 9.1 | 0.004 | 0.008 | 0.004 | |

The whole circuit ran the conversion bench at ff_hot_low only, the crossing that the off-switch leakage makes worst (`signoff sim crossings/aresma_crossings.toml conversion --corner ff_hot_low`).

| conversion at ff_hot_low | Result | Row |
|---|---|---|
| SINAD, 32 samples at 15/32 of fs | 58.2 dB | at least 55 dB |
| SFDR | 64.0 dBc | |
| Mid-scale samples, held and converted | +0.29 LSB to 513, -0.30 LSB to 510 | 512 and 511, so 2 codes off |
| Lowest top plate | -1.1 mV | at least -34 mV |
| Aperture after the start of the clk fall | 0.14 ns | |
| Falling ready to driver input, kit cells | 0.44 ns | |

Two weights runs (ff_hot_low and ff_cold_wcs) passed their 30-minute time-out in the first pass, because they ran at the lowest priority beside a CI run. They were run again alone and finished in under a minute.

## Findings

At ss_cold_high the top plate dips to -47 mV after the MSB drop in loop_time, and to -42 mV in dac_step. The bit 8 NMOS is driven from 1.32 V while the slow PMOS hold the other bottom plates from the 0.9 V reference, which is the mechanism of the dip that the driver sizing removed at the locked corners. The -34 mV limit of the top-plate rows comes from the off current at fast devices and 125 C. At this crossing the held switch passes 0.002 nA at -50 mV, so no charge is lost, but the rows' limit is not met there, and the case is listed in signoff/pending.

At ff_hot_low the off switch leaks 114 nA, as at ff_cold moved to 125 C. dac_step shows the top plate still 0.25 LSB away from its final value 2 to 4 ns after the step, and the settling extrapolation of loop_time reads 9.1 LSB, because it takes the leakage drift for an unsettled tail. The three loop_time codes are still exact. This is the leakage that the switch_droop row measures, and it stays open there.

The conversion at ff_hot_low keeps its SINAD at 58.2 dB, but both mid-scale samples convert one code away from the code of their held difference (513 for +0.29 LSB, 510 for -0.30 LSB), so the row conversion_mid_scale is missed at this crossing. dac_step at the same crossing shows the held top plate drifting by about 23 uV/ns after the step (from 5.86 mV 2 ns after the edge to 6.36 mV at 39 ns), about 70 nA on the 2.9 pF array of this capacitor corner, in line with the 114 nA that switch_leakage measures. That leakage is the likely cause of the two codes, but no run has isolated it. The case is listed in signoff/pending with the switch_droop row.
