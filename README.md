# ARESMA

ARESMA is a 10-bit, 10 MS/s differential SAR ADC macro for IHP SG13G2, built from sg13_lv devices for a 1.08 to 1.32 V supply over -40 to 125 C. It takes a 0.9 V reference and converts a 1.8 Vpp differential input around a 0.45 V common mode. The input is sampled on the top plates of two binary cap_cmim arrays by bootstrapped NMOS switches, whose gates are held on a pumped rail near -0.2 vdd during conversion, so that the held switch does not leak at fast devices and 125 C. After each decision one capacitor of the pair drops from the reference to ground (monotonic switching), so the comparator common mode falls from 0.45 V toward ground. The comparator therefore has two dynamic stages: a PMOS input pair that integrates on its drain nodes, and a StrongARM latch with NMOS inputs behind it. An asynchronous loop times each bit. The comparator outputs feed a NOR ready detector, and a delay cell holds off the next compare until the array has settled. The SAR control is synthesisable SystemVerilog on sg13g2_stdcell.

```
 vinp --[bootstrap_switch]--+-- topp ----------------------+
                     sar_dac (P array, drivers on vref)     |       +--------------+
                            |  swp8..0                      +--inp--|              |--outp--+
 vinn --[bootstrap_switch]--+-- topn ----------------------+--inn--|  comparator  |--outn--+
                     sar_dac (N array, drivers on vref)            +------^-------+        |
                            ^  swn8..0                                    | clkc           |
 vref --[pins]-- ref_decap                                 +-----------------------+       |
 vdd  --[pins]-- vdd_decap                                 |     compare_timer     |<------+
 clk  --[pin]--- clock_buffer -- clks --+                  |  NOR ready, delay, en |
                                        v                  +--ready--------^en-----+
                                +-------------------------------------------+
                                |        sar_logic (sg13g2_stdcell)         |--> dout9..0, eoc
                                +-------------------------------------------+
```

## Results

Every figure below is from the CI run of commit 913e665 (`bash .ci/run` on a clean clone with an empty HOME, which runs `signoff run` on signoff/sar_dac.toml and signoff/aresma.toml), except the dnl_typical row added after it. sar_dac is drawn and every bench that holds it simulates the extracted array (capacitance only). The other blocks are schematics with junction areas and estimated wire loads. The model rows come from the real-number model, whose parameters the model bench measures on those netlists at each corner and mismatch sample. The worst corner is given, and doc/datasheet.md has each corner.

| Row | Limit | Result (worst corner) | Status |
|---|---|---|---|
| conversion_time, ten decisions, extracted sar_dac | at most 70 ns | 65.2 ns (ss_hot) | met |
| offset_shift, 20 samples a corner | at most 1.0 mV | 0.73 mV (ff_cold) | met |
| switch_thd, 1.8 Vpp at 61/128 of fs | at most -66 dBc | -73.7 dBc (ss_cold) | met |
| supply_rejection, 40 mVpp at 1.7 MHz | at most 0.5 LSB | 0 LSB at every corner | met |
| power at 10 MS/s | at most 300 uW | 228 uW (tt): 196 uW supply, 32 uW reference | met |
| sndr_transistors, 64 samples at 31/64 of fs | at least 55 dB | 59.4 dB (tt) | met |
| conversion_sinad, 32 samples at 15/32 of fs | at least 55 dB | 61.0 dB (ff_cold) | met |
| dnl, model, 6 samples a corner | at most 0.6 LSB | 0.50 LSB (ff_cold) | met, model |
| inl, model, 6 samples a corner | at most 1 LSB | 0.44 LSB (ff_cold) | met, model |
| sndr, model, 4096 points at 61/128 of fs | at least 55 dB | 59.7 dB (ss_hot) | met, model |
| sndr_stretch, sfdr_stretch (printed) | 58 dB, 66 dBc | 59.7 dB (ss_hot), 71.6 dBc (ss_cold) | met, model |
| dnl_typical (project row), model at tt without mismatch | at most 0.6 LSB | 0.13 LSB (tt), from `signoff sim signoff/aresma.toml model --corner tt --samples 0` on the final commit | met, model |
| model_agreement, 32 samples | at most 2 LSB | 1 LSB at every corner | met |
| logic_bench | 0 failures | 0 | met |
| logic_reset | 0 unknown outputs | 0 | met |
| logic_route, logic_setup, logic_hold | 0, at least 0 ns, at least 0 ns | 0 violations, 0.098 ns setup, 0.153 ns hold | met |
| top_plate_parasitic (sar_dac configuration) | at most 3 % | 1.33 % (ff_cold) | met, extracted |
| loop_codes, loop_data_lead, loop_eoc_lead (project rows) | 0, at least 0.3 ns, at least 0.2 ns | 0, 0.304 ns, 0.304 ns (ff_cold) | met |
| loop_top_plate, conversion_top_plate (project rows) | at least -34 mV | -5.5 and -6.0 mV (ff_cold) | met |
| conversion_mid_scale (project row) | 0 code error | 0 at every corner | met |
| comparator_ready_reset, comparator_outputs_exclusive (project rows) | at least 0.97 V, at most 0.3 V | 1.08 V, 31 mV | met |
| switch_droop (project row, 125 C) | at most 0.1 LSB | 1.65 LSB (ff_cold at 125 C) | missed, pending |

Four planted faults are caught by the faults checks: the comparator with one output inversion fails comparator_ready_reset, a sar_dac layout with a unit on the wrong bit fails LVS, a unit plan moved in both the netlist generator and the layout fails the model's DNL (dnl in that CI run, dnl_typical now), and the converting flag left out of reset fails logic_reset.

The last line of signoff/sar_dac.toml's run was SIGNOFF PASS, and that of signoff/aresma.toml SIGNOFF OPEN. Only SIGNOFF PASS is signed off, and this release is not, because switch_droop is open (signoff/pending gives its reason and its three recorded attempts).

![Spectrum at tt](doc/spectrum_tt.png)

## CI time

The CI run of commit 913e665 spent 90 minutes in the models configuration's rows on 8 cores. Its faults check then reran the dnl row for the planted array fault, 24 model runs two at a time, which took the whole run to 9039 s (151 minutes), past the 120 minutes that CI allows. The array fault is now aimed at dnl_typical, a row of the model at tt without mismatch, so it reruns one model run. That change, a refactor of the logic bench and the documentation are the only changes after commit 913e665. A clean-clone CI run of the final commit was started but had not finished when this README was written, so the time of the final commit is an estimate: about 105 minutes, the 90 minutes of the rows, the build and a faults check of a few model and comparator runs.

The table gives each bench's wall time per corner or sample in that run, on a machine running eight simulations at once. Every time-out in signoff/ is at least twice these figures.

| Bench | Time per corner or sample | Time-out |
|---|---|---|
| spectrum (tt) | 42.7 min | 120 min |
| supply_ripple | 33 to 35 min | 150 min |
| conversion, with the model on the same input | 29 to 32 min | 90 min |
| power (tt) | 17.7 min | 45 min |
| loop_time | 14.0 to 14.4 min | 45 min |
| switch_thd | 7.8 to 8.2 min | 40 min |
| model, one sample | 4.2 to 5.9 min (24 runs, about 125 min in all) | 30 min |
| comparator_offset, one sample | at most 0.9 min (80 runs, 52 min in all) | 30 min |
| logic_flow | 1.8 min | 10 min |
| logic_bench | 0.6 min | 30 min (default) |

One model sample, timed first at ss_hot with six samples at once, took 4.1 CPU minutes: about 50 s for the switch run, 45 s for the offset search, 80 s for the kit-cell logic run, 20 s for the weights, 35 s for the two Verilator runs and the rest for the settling, timing and noise runs. The sign-off spends about 600 CPU minutes. On a machine with two cores it would need about five hours, so signoff/pending lists the CPU time as an open item.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | Input, 0.45 V common mode, 1.8 Vpp differential full scale |
| vref | supply | 0.9 V reference, from a source of at most 10 ohm and 1 nH |
| clk | in | Sample clock, 10 MHz. High tracks (20 to 30 ns), the falling edge samples, low converts (at least 70 ns) |
| rst_n | in | Asynchronous reset, active low, of every register of sar_logic |
| dout9..dout0 | out | Output code, offset binary, valid from the rising edge of eoc for one period |
| eoc | out | End of conversion, one pulse every period |
| vdd, vss | supply | 1.08 to 1.32 V and ground |

## Using it

You need the tools of this machine's image (ngspice 45 with OSDI and d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD-flow-scripts, Magic, the IHP SG13G2 kit under `$PDK_ROOT`) and `signoff`, the project's sign-off command. `bash .ci/run` installs the Debian and Python packages that the project uses (numpy, pytest, matplotlib, klayout) and runs the same steps as below.

    make            # builds every view and draws sar_dac, then runs the whole circuit on a sine at the typical corner
    make test       # unit tests, then signoff run on signoff/sar_dac.toml and signoff/aresma.toml
    make crossings  # the shortest bench of each block at the crossings of the ranges (doc/crossings.md)
    make area       # device-area estimates of the schematic blocks (doc/area.md), after signoff run on signoff/sar_dac.toml
    make budget     # error budget (doc/error_budget.md) from the last signoff run on signoff/aresma.toml
    make plots               # model spectrum, DNL/INL and loop-timing curves (doc/) from the same run
    make logic-bench         # self-checking logic testbench around the model, in Verilator
    make model-offset-shift  # the model at tt with the comparator's offset shift forced to 1.0 mV

`make` prints the spectrum bench's figures (SNDR, SFDR, ENOB, codes at the ends) and writes `build/plots/spectrum_tt.png`. `make test` ends with the verdict of each `signoff run`, whose last line is one of SIGNOFF PASS, SIGNOFF OPEN or SIGNOFF FAIL. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints, with its reason and its best figure. To run one bench at one corner while you work, use `signoff sim signoff/aresma.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit per block, and sar_adc.spice, which only connects them. sar_dac.spice is generated by circuits/generators/sar_dac.tcl, with the driver sizes in circuits/generators/sar_dac_sizes.tcl |
| layout/ | The Magic Tcl script that draws sar_dac from the kit's device generators, and the project's own kit-rule script (LU.b and wide-line spacing) |
| rtl/ | sar_logic in SystemVerilog, its d_cosim wrapper, the synthesis, SPICE and flow scripts, and the real-number model in rtl/model/ (the analog blocks around the unchanged sar_logic RTL, and its testbench) |
| benches/ | ngspice testbenches, their post scripts and the shared sources (benches/sources.spice) |
| python/aresma/ | Measurement code: coherent SNDR, SFDR and THD, sine-fit SINAD, histogram DNL and INL, record decoding, the static transfer of the array weights, the block benches that give the model its parameters, and the helpers that the command benches share |
| signoff/ | The locked limits (an equal copy), the models configuration with one bench file per block, the analog configuration of sar_dac and the pending list |
| crossings/ | The corners of the crossing runs, outside CI |
| tests/ | Unit tests of the measurement, kit-rule, device-area and error-budget code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | Datasheet, design review table, design failures, crossing runs, spectrum, loop-timing and layout plots (made by the plot scripts in scripts/), and the generated area estimates and error budget |
| scripts/ | Plot scripts, the device-area estimator and the error-budget generator |
