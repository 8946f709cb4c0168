# ARESMA

ARESMA is a 10-bit, 10 MS/s differential SAR ADC macro for IHP SG13G2, built from sg13_lv devices for a 1.08 to 1.32 V supply over -40 to 125 C. It takes a 0.9 V reference and converts a 1.8 Vpp differential input around a 0.45 V common mode. The input is sampled on the top plates of two binary cap_cmim arrays by bootstrapped NMOS switches. After each decision one capacitor of the pair drops from the reference to ground (monotonic switching), so the comparator common mode falls from 0.45 V toward ground, and the StrongARM comparator has a PMOS input pair to decide down there. An asynchronous loop times each bit. The comparator outputs feed a NOR ready detector, and a delay cell holds off the next compare until the array has settled. The SAR control is synthesisable SystemVerilog on sg13g2_stdcell.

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

Every figure below is from the schematic (no block is drawn yet, and the model is not built), taken from the CI rehearsal (`bash .ci/run` on a clean clone, which runs `signoff run signoff/aresma.toml`) unless the row says otherwise. The worst corner is given, and the datasheet in doc/datasheet.md has each corner.

| Row | Limit | Result (worst corner) | Status |
|---|---|---|---|
| sndr_transistors, 64 samples at 31/64 of fs | at least 55 dB | 60.2 dB (tt) | met |
| conversion_sinad, 32 samples at 15/32 of fs | at least 55 dB | 55.2 dB (ff_cold), 61.0 dB at tt | met |
| conversion_time, ten decisions | at most 70 ns | 65.1 ns (ss_hot) | met, schematic DAC |
| switch_thd, 1.8 Vpp at 61/128 of fs | at most -66 dBc | -75.1 dBc (ss_cold) | met |
| supply_rejection, 40 mVpp at 1.7 MHz | at most 0.5 LSB | 0.35 LSB (ff_cold), 0 elsewhere | met |
| power at 10 MS/s | at most 300 uW | 175 uW (tt): 146 uW supply, 29 uW reference | met |
| offset_shift, 20 samples | at most 1.0 mV | 10.5 mV (ff_cold) | missed, pending |
| dnl, inl, sndr on the model | 0.6 LSB, 1 LSB, 55 dB | not measured | model not built, pending |
| model_agreement | at most 2 LSB | not measured | model not built, pending |
| logic_reset | 0 unknown outputs | 0 | met |
| logic_route, logic_setup, logic_hold | 0, at least 0 ns, at least 0 ns | 0 violations, 0.046 ns setup, 0.104 ns hold | met |
| logic_bench | 0 failures | not measured | needs the model, pending |
| loop_codes (project row) | 0 wrong codes | 2 (ff_cold) | missed, pending |
| loop_data_lead (project row) | at least 0.3 ns | 0.228 ns (ff_cold) | missed, pending |
| loop_eoc_lead (project row) | at least 0.2 ns | 0.254 ns (ff_cold) | met |
| switch_droop (project row, 125 C) | at most 0.1 LSB | 1.68 LSB (ff_cold at 125 C) | missed, pending |
| comparator_ready_reset (project row) | at least 0.97 V | 1.08 V (slow corners) | met |

CI took 33 minutes on 8 cores for the rehearsal. Its last line was SIGNOFF OPEN. Only SIGNOFF PASS is signed off, and this release is not, because the rows above marked pending are open.

![Spectrum at tt](doc/spectrum_tt.png)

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

You need the tools of this machine's image (ngspice 45 with OSDI and d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD-flow-scripts, the IHP SG13G2 kit under `$PDK_ROOT`) and `signoff`, the project's sign-off command. `bash .ci/run` installs the Debian and Python packages that the project uses (numpy, pytest, matplotlib) and runs the same steps as below.

    make          # builds every view, then runs the whole circuit on a sine at the typical corner
    make test     # unit tests of the measurement code, then signoff run on signoff/aresma.toml

`make` prints the spectrum bench's figures (SNDR, SFDR, ENOB, codes at the ends) and writes `build/plots/spectrum_tt.png`. `make test` ends with the verdict of `signoff run`, whose last line is one of SIGNOFF PASS, SIGNOFF OPEN or SIGNOFF FAIL. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints, with its reason and its best figure. To run one bench at one corner while you work, use `signoff sim signoff/aresma.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit per block, and sar_adc.spice, which only connects them. sar_dac.spice is generated by circuits/generators/sar_dac.tcl |
| rtl/ | sar_logic in SystemVerilog, its d_cosim wrapper, the synthesis, SPICE and flow scripts |
| benches/ | ngspice testbenches, their post scripts and the shared sources (benches/sources.spice) |
| python/aresma/ | Measurement code: coherent SNDR, SFDR and THD, sine-fit SINAD, histogram DNL and INL, record decoding |
| signoff/ | The locked limits (an equal copy), the configuration, one bench file per block and the pending list |
| tests/ | Unit tests of the measurement code, with their inputs in tests/cases/ |
| doc/ | Datasheet, design review table, design failures, spectrum plot |
