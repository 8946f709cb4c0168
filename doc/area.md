# Device area estimates

This file is written by scripts/device_area.py (`make area`). Edit the script or the netlists, not this file.

The device area of each schematic block is summed from its netlist in circuits/. A MOS counts its gate (w times l, with w the width over every finger) and the drain and source areas ad and as that its line gives. A cap_cmim counts w times l. An rppd counts its body (w times l) and its two contact heads, 0.86 um of poly at the resistor width in all, which is lhead of the kit's ngspice rppd model. Kit cells count their LEF size, and wire-load capacitors count nothing. These are estimates, because they leave out wiring, spacing, wells, substrate ties and guard rings. A drawn block will be larger.

| Block | Instances | Device area (um2) | Contains (um2) |
|---|---|---|---|
| clock_buffer | 1 | 19.0 | 8 MOS (gate 3.9, drain and source 15.1) |
| bootstrap_switch | 2 | 4,480.5 | 62 MOS (gate 13.0, drain and source 49.9), 12 cap_cmim (4,417.5) |
| comparator | 1 | 112.3 | 62 MOS (gate 31.9, drain and source 80.4) |
| compare_timer | 1 | 57.9 | 21 MOS (gate 16.5, drain and source 23.0), 1 rppd (body 18.0, contact heads 0.4) |
| ref_decap | 1 | 4,320.0 | 9 MOS (gate 3,600.0, drain and source 720.0) |
| vdd_decap | 1 | 14,461.2 | 15 MOS (gate 12,000.0, drain and source 2,400.0), 1 rppd (body 22.5, contact heads 38.7) |
| sar_dac | 1 | 25,813.3 | drawn layout, cell area from build/signoff/sar_dac/report.json |
| sar_logic | 1 | 2,507.5 | kit cells after Yosys synthesis, before placement, from build/logic/sar_logic_cells.stat |
| Total | | 56,252.2 | schematic estimates times their instances, with the drawn sar_dac and the cell area of sar_logic |
