# ARESMA

ARESMA is a 10-bit, 10 MS/s differential SAR ADC macro for IHP SG13G2, built from sg13_lv devices for a 1.08 to 1.32 V supply over -40 to 125 C. It takes a 0.9 V reference and converts a differential input of nominally 1.8 Vpp around a 0.45 V common mode. The input is sampled on the top plates of two binary cap_cmim arrays by bootstrapped NMOS switches, whose gates are held on a pumped rail near -0.2 vdd during conversion, so that the held switch does not leak at fast devices and 125 C. After each decision one capacitor of the pair drops from the reference to ground (monotonic switching), so the comparator common mode falls from 0.45 V toward ground. The comparator therefore has two dynamic stages: a PMOS input pair that integrates on its drain nodes, and a StrongARM latch with NMOS inputs behind it. An asynchronous loop times each bit. The comparator outputs feed a NOR ready detector, and a delay cell holds off the next compare until the array has settled. The SAR control is synthesisable SystemVerilog on sg13g2_stdcell.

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

Every figure below is from the clean-clone CI run of commit b3abc06 (`bash .ci/run` with an empty HOME, which runs `signoff run` on signoff/sar_dac.toml and signoff/aresma.toml), on the schematic blocks with the extracted sar_dac and, in loop_time and power, the routed kit-cell netlist of sar_logic. The model rows come from the real-number model, whose parameters the model bench measures on those netlists at each corner and mismatch sample. The worst corner is given.

| Row | Limit | Result (worst corner) | Status |
|---|---|---|---|
| conversion_time, ten decisions, extracted sar_dac, routed logic | at most 70 ns | 67.61 ns (ss_hot) | met |
| offset_shift, 20 samples a corner | at most 1.0 mV | 0.59 mV (ss_cold) | met |
| offset_shift_fast_hot (project row), 20 samples, fast devices at 125 C, 1.08 and 1.32 V | at most 1.0 mV | 0.78 mV (1.32 V) | met |
| switch_thd, 1.8 Vpp at 61/128 of fs | at most -66 dBc | -73.10 dBc (ss_cold) | met |
| supply_rejection, 40 mVpp at 1.7 MHz | at most 0.5 LSB | 0 LSB at every corner | met |
| power at 10 MS/s, routed logic | at most 300 uW | 284.6 uW (tt) | met |
| sndr_transistors, 64 samples at 31/64 of fs | at least 55 dB | 62.83 dB (tt) | met |
| conversion_sinad, 32 samples at 15/32 of fs | at least 55 dB | 60.47 dB (ss_cold) | met |
| dnl, inl, sndr, model, 6 samples a corner | 0.6 LSB, 1 LSB, 55 dB | 0.343 LSB (ss_cold sample 6), 0.412 LSB (ss_cold sample 5), 59.53 dB (ss_hot sample 5) | met, model |
| dnl_fast_hot_mismatch, inl_fast_hot_mismatch (project rows), the same 6 samples at fast devices and 125 C, 1.08 and 1.32 V | at most 0.6 LSB, 1 LSB | 0.392 LSB (1.32 V sample 4), 0.306 LSB (1.08 V sample 3) | met, model |
| model_agreement, 32 samples | at most 2 LSB | 1 LSB at every corner | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | met |
| logic_route, logic_setup, logic_hold | 0, at least 0 ns, at least 0 ns | 0 violations, 0.072 ns setup, 0.154 ns hold | met |
| logic_routed_netlist (project row) | 0 differences | 0 | met |
| top_plate_parasitic (sar_dac configuration) | at most 3 % | 1.34 % (ff_cold), extracted | met |
| loop_codes, loop_data_lead, loop_eoc_lead (project rows) | 0, at least 0.3 ns, at least 0.2 ns | 0, 0.314 ns, 0.416 ns (ff_cold) | met |
| loop_top_plate, conversion_top_plate (project rows) | at least -34 mV | -5.14 and -6.89 mV (ff_cold) | met |
| conversion_mid_scale (project row) | 0 code error | 2 at ss_hot and ss_cold, 0 at tt and ff_cold | missed, pending |
| comparator_ready_reset, comparator_outputs_exclusive (project rows) | at least 0.97 V, at most 0.3 V | 1.08 V, 31 mV | met |
| switch_droop (project row, 125 C, 1.08 and 1.32 V) | at most 0.1 LSB | 0.083 LSB (ff_cold device corner, 1.08 V) | met |
| dnl_fast_hot, inl_fast_hot (project rows, fast devices at 125 C, no mismatch) | at most 0.6 LSB, 1 LSB | 0.154 LSB, 0.253 LSB (1.08 V) | met, model |
| conversion_mid_scale_fast_hot (project row) | 0 code error | 0 (62.87 dB SINAD) | met |
| rail_start_periods, rail_start_periods_fast_hot (project rows) | at most 10 periods | 4 at every corner and at fast devices and 125 C | met |
| top_plate_balance (project row) | at most 0.8 fF | 0 fF at every corner | met |
| device_voltage_switch, device_voltage_switch_fast_hot (project rows) | 0 pairs off the safe list | 12 (ff_cold), 8 (fast devices at 125 C), 0 at tt, ss_hot, ss_cold | missed, pending |
| device_voltage_loop (project row) | 0 pairs off the safe list | 988 (ff_cold), 33 (tt), 0 at ss_hot and ss_cold, mostly lines of Newton iterations | missed, pending |
| power_netlist (project row) | 0 differences | 0 | met |
| dnl_typical (project row), model at tt without mismatch | at most 0.6 LSB | 0.108 LSB | met, model |

The comparator's latch inputs were widened in this release to hold the offset shift at fast devices and 125 C (doc/failures.md). On the former comparator the three fast-hot rows read 1.270 mV, 0.840 LSB and 0.754 LSB in single-bench runs, and the new one costs 0.7 ns of conversion time at ss_hot and 10 uW at tt.

Four planted faults are caught by the faults checks: the comparator with one output inversion fails comparator_ready_reset, a sar_dac layout with a unit on the wrong bit fails LVS, a unit plan moved in both the netlist generator and the layout fails dnl_typical, and the converting flag left out of reset fails logic_reset. All four were caught in that CI run.

`signoff` is the project's sign-off tool, and you need it installed. The last line of each `signoff run` is its verdict, and only SIGNOFF PASS is signed off. In the CI run of commit b3abc06, signoff/sar_dac.toml ended SIGNOFF PASS and signoff/aresma.toml SIGNOFF OPEN, with 36 of 40 spec items passed and the four failing rows (conversion_mid_scale, device_voltage_switch, device_voltage_switch_fast_hot and device_voltage_loop) on signoff/pending. This release is not signed off.

![Spectrum at tt](doc/spectrum_tt.png)

## CI time

The clean-clone run of `bash .ci/run` on commit b3abc06 (empty HOME, CI=true, this 8-core machine, nothing else running) took 87.4 minutes and 571 CPU minutes (user plus system time of the whole run, `/usr/bin/time -v`). A second clean-clone run, of commit 1570184 (documents changed only), gave the same figures in every row and took 86.8 minutes and 555 CPU minutes. The run of commit 1d5fb0a took 76.6 minutes and 400 CPU minutes, with its first 20 minutes shared with a stopped earlier run. The budget is 60 minutes on 8 cores and 300 CPU minutes as a first step, and 100 minutes on 2 cores (about 180 CPU minutes) in the end, so neither is met, and a 2-core machine would need about 290 minutes. signoff/pending lists ci_cpu_time.

The three project rows added in this release cost 40 comparator_offset runs (12 CPU minutes) and 12 model runs (58 CPU minutes). The other runs also read 10 to 30 % longer per run than in the run of commit 1d5fb0a (model 4.8 against 3.7 minutes, conversion 16.7 against 14.1), although their benches are unchanged apart from the comparator's four extra latch devices, and loop_time read 40 % shorter. Neither difference was traced, and the load on the machine differed between the two runs.

The table gives each bench's runs in that CI run, from the first command line to the last file of each run folder (`python3 scripts/bench_times.py build/signoff/aresma`). With eight runs on eight cores a run's wall time is close to its CPU time.

| Part | Bench | Runs | Minutes per run (mean, longest) | Minutes in all |
|---|---|---|---|---|
| spec | model | 39 | 4.8, 5.8 | 186 |
| spec | supply_ripple | 4 | 24.7, 26.3 | 99 |
| spec | conversion | 5 | 16.7, 17.5 | 84 |
| spec | loop_time | 4 | 15.1, 15.7 | 60 |
| spec | switch_thd | 4 | 11.0, 11.3 | 44 |
| spec | comparator_offset | 120 | 0.3, 0.4 | 37 |
| spec | spectrum | 1 | 26.9, 26.9 | 27 |
| spec | power | 1 | 9.6, 9.6 | 10 |
| spec | hold_rail | 5 | 1.4, 1.5 | 7 |
| spec | switch_stress | 5 | 1.1, 1.3 | 6 |
| faults | model | 1 | 4.3, 4.3 | 4 |
| spec | switch_droop | 4 | 1.0, 1.2 | 4 |
| spec | logic_flow | 1 | 0.9, 0.9 | 1 |
| spec | comparator_polarity | 4 | 0.2, 0.3 | 1 |
| spec | top_plate | 4 | 0.2, 0.2 | 1 |
| spec | logic_bench | 1 | 0.5, 0.5 | 1 |
| faults | comparator_polarity | 4 | 0.1, 0.1 | 0 |
| faults | cells | 1 | 0.0, 0.0 | 0 |
| spec | logic_reset | 1 | 0.0, 0.0 | 0 |
| faults | logic_reset | 1 | 0.0, 0.0 | 0 |
| spec | power_netlist | 1 | 0.0, 0.0 | 0 |
| all | | 211 | | 571 |

Each bench's time-out is at least twice its longest run in this table: loop_time 60 minutes, spectrum 120, supply_ripple 150, conversion 90, power 45, switch_thd 40, model 30, hold_rail and switch_droop 20, switch_stress and logic_flow 10, and signoff's own default for the rest.

### What was changed, measured bench by bench

These pairs were measured for the landing of commit 1d5fb0a. Each change was run on its bench at the corner that it affects most, before and after, with the figures compared. The CPU seconds are user time on the same loaded machine, so they move by about 10 %.

| Change | Bench and corner | CPU before | CPU after | Figures |
|---|---|---|---|---|
| Steps capped at half the latch time constant only while clkc is high (ngspice's shared library), up to 100 ps elsewhere | conversion, ss_cold and ss_cold at 125 C | 3132 s | 2083 s | all 32 codes equal at both, SINAD 60.465 and 62.824 dB at both |
| the same | spectrum, tt | 1972 s | 1221 s | all 64 codes equal, SNDR 62.827 dB at both |
| the same | power, tt | 838 s | 400 s | 248.26 and 249.22 uW |
| the same, with 100 ps steps outside the compares | loop_time, ss_cold | 677 s | 298 s | codes equal, but 3374 device-voltage pairs against 0, so loop_time keeps 20 ps outside the compares |
| supply_ripple's search as one staircase run, quiet and rippled conversions in one run | supply_ripple, ss_cold | about 35 min a corner in the release CI | 1044 s | 0 LSB rms, 0 LSB without ripple |
| comparator_offset stops at the first decision and runs the full score only at the bracket | comparator_offset, 20 samples at each corner | 31.5 CPU min for 80 runs | 19.3 CPU min | the same offsets on all 80 samples |
| the same search in the model bench | model comparator step, ff_cold sample 5 | 90.3 s | 59.3 s | the same 24 parameters |
| settling run at reltol 1e-4 with 0.5 ns steps, switch run to the last track window, logic run to its fourth decision | model, tt | 296.5 s | 232.3 s | DNL, INL, SNDR and SFDR equal at tt and ss_cold, DNL 0.1619 and 0.1597 LSB at fast devices and 125 C |
| Verilator model compiled at -O2 | the model's histogram run, 262144 conversions | 6.93 s | 5.35 s | the same codes |
| The conversion bench runs the kit-cell logic once | conversion | two kit-cell runs | one | the same delay |
| hold_rail and switch_droop at trtol 20 with a 2 ns cap (not in this landing) | hold_rail, ss_cold; switch_droop, ff_cold at 125 C | 96 s; 32 s | 50 s; 19 s | levels within 0.7 mV, 4 periods; droop 0.0829 and 0.0843 LSB |
| switch_thd with KLU, trap, trtol 20 or a 2 ns cap (not adopted) | switch_thd, ss_cold | 432 s | 339 to 437 s | THD up to 0.23 dB and held samples up to 141 uV away |

The comparator's latch regenerates with a time constant of 25.9 ps at ff_cold, 43.8 ps at tt, 75.6 ps at ss_hot and 80.0 ps at ss_cold (measured by loop_time at its corner in the CI run of commit b3abc06, schematic), so the compare cap is 12.9, 21.9, 37.8 and 40.0 ps. The former 20 ps cap over the whole run was above half the time constant at ff_cold (doc/failures.md). Two cost items stay. loop_time keeps its 20 ps steps outside the compares, because its device-voltage check counts the lines of Newton iterations, which longer steps multiply. switch_thd spends most of its steps after the clock pin's edges, where the bench's 1 nH clock path rings with the clock buffer's gate at a period near 17 ps, and no solver setting tried kept its figures.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | Input, 0.45 V common mode, 1.8 Vpp differential nominal full scale (2 vref). The codes saturate beyond 1.760 to 1.767 Vpp (datasheet, Full scale, offset and gain) |
| vref | supply | 0.9 V reference, from a source of at most 10 ohm and 1 nH |
| clk | in | Sample clock, 10 MHz. High tracks (20 to 30 ns), the falling edge samples, low converts (at least 70 ns) |
| rst_n | in | Asynchronous reset, active low, of every register of sar_logic. Pulse it low after power-up, once vdd is in range, or the macro may never convert (datasheet, Timing) |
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

On this machine `make` takes about 25 minutes (the build, with the logic placed and routed, about 3 minutes, then the spectrum run about 20 minutes on one core), and `make test` about 87 minutes on 8 cores (the CI run above). `make crossings` was not timed in this landing. While a whole-circuit run goes, `make`, `make test` and `make crossings` print its simulated time every 30 s, such as `[ 48.0 min] spectrum tt: 0.20 us simulated`.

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
