# ARESMA datasheet

ARESMA converts a differential input of 1.8 Vpp full scale around 0.45 V into a 10-bit offset-binary code at 10 MS/s. It is built from sg13_lv devices of IHP SG13G2 and runs from 1.08 to 1.32 V over -40 to 125 C with a 0.9 V reference. Every figure below comes from the schematic, with junction areas and estimated wire loads, because no block is drawn yet. None comes from the model, which is not built yet, or from an extracted layout.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdd | 1.08 to 1.32 V, behind at most 0.5 ohm and 1 nH |
| Reference vref | 0.9 V, behind at most 10 ohm and 1 nH |
| Temperature | -40 to 125 C |
| Input | 0.45 V common mode, 1.8 Vpp differential full scale, behind 50 ohm a side |
| Clock | 10 MHz, high 20 to 30 ns (track), low at least 70 ns (convert), 0.5 ns edges |
| Corners simulated | tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C), ff_cold (1.32 V, -40 C), ss_cold (1.08 V, -40 C), with the kit's matching resistor, capacitor and bipolar corners |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | Input |
| vref | supply | 0.9 V reference |
| clk | in | Sample clock. The falling edge samples |
| rst_n | in | Asynchronous reset, active low |
| dout9..dout0 | out | Code, offset binary (vinp above vinn reads 512 or more), valid from the rising eoc for one period |
| eoc | out | End of conversion, rises at least 0.2 ns after the last dout change and falls at the next falling clk |
| vdd, vss | supply | Supply and ground |

## Timing

The conversion starts at the falling clk. Each decision takes the comparator time, the ready detector and the timer's rising delay, which covers the logic path and the array settling. The tenth decision loads the output register. If clk rises first, the register takes the bits decided so far, with the rest read as 0, and eoc still pulses.

## Performance

Figures are from the schematic in the CI rehearsal (`bash .ci/run` on a clean clone), except those marked with a bench command, which were run with `signoff sim` on the same netlists.

| Figure | tt | ss_hot | ff_cold | ss_cold | Limit |
|---|---|---|---|---|---|
| SINAD, 32 samples at 15/32 of fs (dB) | 61.0 | 61.5 | 55.2 | 63.0 | at least 55 |
| SNDR, 64 samples at 31/64 of fs (dB) | 60.2 | | | | at least 55 |
| Conversion time, ten decisions (ns) | 50.5 | 65.1 | 42.8 | 57.9 | at most 70 |
| Switch THD at 61/128 of fs (dBc) | -83.2 | -77.9 | -86.2 | -75.1 | at most -66 |
| Aperture, ahead of the clk pin edge (ns) | 0.52 | 0.69 | 0.39 | 0.58 | |
| Switch Ron near full scale (ohm) | 35 | 55 | 27 | 50 | |
| Supply ripple, rms code deviation (LSB) | 0 | 0 | 0.35 | 0 | at most 0.5 |
| Offset shift, worst of 20 samples (mV) | 8.8 | 7.2 | 10.5 | 5.0 | at most 1.0 |
| Comparator decision, 0.5 LSB (ns) | 1.14 | 2.05 | 0.68 | 2.87 | |
| Timer rising delay (ns) | 3.51 | 3.90 | 3.39 | 3.03 | |
| Off-switch droop at 125 C over 75 ns (LSB) | | 0.042 | 1.68 | | at most 0.1 |
| Top-plate parasitic Cp/Ct (%) | 1.56 | 1.43 | 1.72 | 1.43 | at most 3 |
| Unit capacitor (fF) | 6.32 | 6.92 | 5.72 | 6.92 | |
| Power, supply plus reference (uW) | 175 | | | | at most 300 |

The droop row runs the ss_hot and ff_cold device corners at 125 C (`signoff sim signoff/aresma.toml switch_droop --corner ss_hot,ff_cold --at temp=125`). The capacitor figures come from `signoff sim signoff/aresma.toml weights --corner tt,ss_hot,ff_cold,ss_cold`. The measured full scale is 1.8 Vpp/(1 + Cp/Ct), at least 1.769 Vpp at ff_cold.

## Area

The area is reported once sar_dac is drawn. The kit-cell netlist of sar_logic after synthesis holds 73 cells in 2391 um2.
