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

Every figure below is from the CI run of commit 8abc51b (`bash .ci/run` on a clean clone with an empty HOME, which runs `signoff run` on signoff/sar_dac.toml and signoff/aresma.toml), except the model rows dnl, inl and sndr, which that run could not judge (see below). sar_dac is drawn and every bench that holds it simulates the extracted array (capacitance only). The other blocks are schematics with junction areas and estimated wire loads. The model rows come from the real-number model, whose parameters the model bench measures on those netlists at each corner and mismatch sample. The worst corner is given, and doc/datasheet.md has each corner.

| Row | Limit | Result (worst corner) | Status |
|---|---|---|---|
| conversion_time, ten decisions, extracted sar_dac | at most 70 ns | 65.2 ns (ss_hot) | met |
| offset_shift, 20 samples a corner | at most 1.0 mV | 0.73 mV (ff_cold) | met |
| switch_thd, 1.8 Vpp at 61/128 of fs | at most -66 dBc | -73.1 dBc (ss_cold) | met |
| supply_rejection, 40 mVpp at 1.7 MHz | at most 0.5 LSB | 0 LSB at every corner | met |
| power at 10 MS/s | at most 300 uW | 248 uW (tt) | met |
| sndr_transistors, 64 samples at 31/64 of fs | at least 55 dB | 62.8 dB (tt) | met |
| conversion_sinad, 32 samples at 15/32 of fs | at least 55 dB | 60.5 dB (ss_cold) | met |
| dnl, inl, sndr, model, 6 samples a corner | 0.6 LSB, 1 LSB, 55 dB | see below | not judged in that run, met in the rerun below |
| model_agreement, 32 samples | at most 2 LSB | 1 LSB at every corner | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | met |
| logic_route, logic_setup, logic_hold | 0, at least 0 ns, at least 0 ns | 0 violations, 0.098 ns setup, 0.153 ns hold | met |
| top_plate_parasitic (sar_dac configuration) | at most 3 % | passed in signoff/sar_dac.toml, extracted | met |
| loop_codes, loop_data_lead, loop_eoc_lead (project rows) | 0, at least 0.3 ns, at least 0.2 ns | 0, 0.304 ns, 0.304 ns (ff_cold) | met |
| loop_top_plate, conversion_top_plate (project rows) | at least -34 mV | -6.4 and -7.2 mV (ff_cold) | met |
| conversion_mid_scale (project row) | 0 code error | 2 at ss_hot, 0 elsewhere | missed, pending |
| comparator_ready_reset, comparator_outputs_exclusive (project rows) | at least 0.97 V, at most 0.3 V | 1.08 V, 31 mV | met |
| switch_droop (project row, 125 C, 1.08 and 1.32 V) | at most 0.1 LSB | 0.083 LSB (ff_cold device corner, 1.08 V) | met |
| dnl_fast_hot, inl_fast_hot (project rows, fast devices at 125 C) | at most 0.6 LSB, 1 LSB | 0.158 LSB, 0.251 LSB (1.08 V) | met, model |
| conversion_mid_scale_fast_hot (project row) | 0 code error | 0 | met |
| rail_start_periods, rail_start_periods_fast_hot (project rows) | at most 10 periods | 4 at every corner and at fast devices and 125 C | met |
| top_plate_balance (project row) | at most 0.8 fF | 0 fF at every corner | met |
| device_voltage_switch, device_voltage_switch_fast_hot (project rows) | 0 pairs off the safe list | 12 (ff_cold), 8 (fast devices at 125 C), 0 at tt, ss_hot, ss_cold | missed, pending |
| device_voltage_loop (project row) | 0 pairs off the safe list | 621 (ff_cold), mostly lines of Newton iterations | missed, pending |
| power_netlist (project row) | 0 differences | 0 | met |
| dnl_typical (project row), model at tt without mismatch | at most 0.6 LSB | 0.127 LSB | met, model |

The dnl, inl and sndr rows were not judged in that run. At ss_cold sample 4 and ff_cold sample 4 the model bench stopped, and several other samples at ff_cold and ss_cold read DNL of 2 to 15 LSB, while tt and ss_hot read at most 0.39 LSB and 59.9 dB. The weights of those samples were wrong by up to 6 LSB, because the weights bench is an AC analysis without a clock, where the new hold rails have no operating point of their own, and at -40 C some mismatch samples found one that left a held switch partly on. The weights bench now holds both rails at the pump's level. After that change `signoff sim signoff/aresma.toml model --corner ff_cold,ss_cold,tt,ss_hot --samples 6` read a largest DNL of 0.49 LSB (ff_cold sample 6), a largest INL of 0.47 LSB (ff_cold sample 6), a lowest SNDR of 59.8 dB (tt sample 6) and a lowest SFDR of 71.9 dBc (ss_cold sample 5) over the 24 samples, every row met. That is a run of the model bench alone on the final netlists, not a whole sign-off.

Four planted faults are caught by the faults checks: the comparator with one output inversion fails comparator_ready_reset, a sar_dac layout with a unit on the wrong bit fails LVS, a unit plan moved in both the netlist generator and the layout fails dnl_typical, and the converting flag left out of reset fails logic_reset. All four were caught in that CI run.

`signoff` is the project's sign-off tool, and you need it installed. The last line of each `signoff run` is its verdict, and only SIGNOFF PASS is signed off. In the CI run of commit 8abc51b, signoff/sar_dac.toml ended SIGNOFF PASS and signoff/aresma.toml SIGNOFF FAIL, because the model rows could not be judged and conversion_mid_scale and the device-voltage rows were not yet listed. The weights bench is mended and the missed rows are in signoff/pending, so the run should end SIGNOFF OPEN, and this release is not signed off.

![Spectrum at tt](doc/spectrum_tt.png)

## CI time

The CI run of commit 8abc51b took about 106 minutes on 8 cores: 5851 s for the rows of signoff/aresma.toml, 344 s for its faults and a few minutes for the build, the unit tests and signoff/sar_dac.toml. That is within CI's 120 minutes, but far above the budget of 60 minutes on 8 cores and 300 CPU minutes. The sign-off's CPU time was not measured per bench in that run. With the 8 cores busy for most of it, it is estimated at about 700 CPU minutes, and signoff/pending lists it as ci_cpu_time. The hold rail added the rows at fast devices and 125 C (two model runs and one conversion run of about 30 minutes), the hold_rail, switch_droop and switch_stress runs, and about a minute to every model run, whose settling run now waits four periods for the rails.

| Bench | Runs in CI | Time-out |
|---|---|---|
| spectrum (tt) | 1 | 120 min |
| supply_ripple | 4 | 150 min |
| conversion, with the model on the same input | 5 | 90 min |
| power (tt) | 1 | 45 min |
| loop_time, with the kit's device-voltage check | 4 | 45 min |
| switch_thd | 4 | 40 min |
| model | 27, and one more in the faults check | 30 min |
| comparator_offset | 80 | 30 min |
| hold_rail | 5 | 20 min |
| switch_droop | 4 | 20 min |
| switch_stress | 5 | 10 min |
| logic_flow, logic_bench | 1 each | 10 and 30 min |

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
