#!/usr/bin/env python3
"""Supply ripple rejection of the whole circuit"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from aresma import records, wholecircuit  # noqa: E402
from aresma.benchkit import Bench, measure  # noqa: E402

LSB = 1.8 / 1024
PERIOD = 100e-9
START_DIFFERENCE = 200 * LSB
RIPPLE_CONVERSIONS = 32
REFERENCE_CONVERSIONS = 8

# The search converts a staircase of differences over 1.2 LSB, one level a
# period, so the transition is known within 0.075 LSB either way.
SEARCH_LEVELS = 9
SEARCH_SPAN = 1.2 * LSB

bench = Bench.from_environment()
vref = bench.vref
mean = min(max(bench.vdd, 1.10), 1.30)
cap = wholecircuit.compare_cap(bench)
wholecircuit.cosim_with_kit_delay(bench)

DECK = """* supply ripple run {name}
{includes}.include "{root}/circuits/sar_adc.spice"
.include "sar_logic_cosim.spice"
.option method=trap reltol=1e-3 klu

xsupply vdd 0 rippled_supply level={mean} ripple={ripple} freq=1.7meg ramp=2n start={ripple_start}
xreference vref 0 reference_source level={vref} ramp=2n
xclock clk 0 clock_source level={mean} period=100n high=25n
xreset rst_n 0 step_source level={mean} delay=5n
vplus rawp 0 pwl({plus})
vminus rawn 0 pwl({minus})
rplus rawp vinp 50
rminus rawn vinn 50
xadc vinp vinn vref clk rst_n dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vdd 0 sar_adc
cload9 dout9 0 10f
cload8 dout8 0 10f
cload7 dout7 0 10f
cload6 dout6 0 10f
cload5 dout5 0 10f
cload4 dout4 0 10f
cload3 dout3 0 10f
cload2 dout2 0 10f
cload1 dout1 0 10f
cload0 dout0 0 10f
cloadeoc eoc 0 10f

.meas tran vdd_min min v(vdd) from={ripple_start} to={stop}
.meas tran vdd_max max v(vdd) from={ripple_start} to={stop}
.control
save v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vdd) v(xadc.clkc)
+ v(xadc.topp) v(xadc.topn)
tran 0.1n {stop} 0 {maximum_step} uic
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xadc.clkc) v(xadc.topp) v(xadc.topn)
.endc
.end
"""


def staircase(levels, sign):
    """PWL points of one input side, 0.45 V plus or minus half of each conversion's difference, stepped in track."""
    points = [(0.0, 0.45 + sign * levels[0] / 2)]
    for conversion in range(1, len(levels)):
        if levels[conversion] != levels[conversion - 1]:
            points.append((conversion * PERIOD + 1e-9, 0.45 + sign * levels[conversion - 1] / 2))
            points.append((conversion * PERIOD + 2e-9, 0.45 + sign * levels[conversion] / 2))
    return " ".join(f"{time:.12g} {value:.12g}" for time, value in points)


def last_residues(columns, conversions):
    """Top-plate difference at the tenth compare of each conversion after the warm-up one."""
    time = columns["time"]
    difference = columns["v(xadc.topp)"] - columns["v(xadc.topn)"]
    compares = records.crossings(time, columns["v(xadc.clkc)"], mean / 2, "rise")
    residues = []
    for conversion in range(1, conversions + 1):
        hold = conversion * PERIOD + 25e-9
        inside = compares[(compares > hold) & (compares < hold + 75e-9)]
        if inside.size < 10:
            sys.exit(f"conversion {conversion} has {inside.size} compares, not 10")
        residues.append(records.value_at(time, difference, inside[9]))
    return np.array(residues)


def convert(name, levels, ripple, ripple_start):
    """Codes of every conversion after the warm-up one, and the run's log; levels[0] is the warm-up's."""
    conversions = len(levels) - 1
    stop = (conversions + 1) * PERIOD + 30e-9
    print(f"{name}: {conversions} conversions, ripple {ripple * 1e3:.0f} mVpp from {ripple_start * 1e9:.0f} ns",
          file=sys.stderr)
    log = wholecircuit.simulate(bench, name, DECK.format(
        name=name, includes=bench.includes, root=ROOT, mean=mean, ripple=ripple, ripple_start=ripple_start, vref=vref,
        plus=staircase(levels, 1), minus=staircase(levels, -1), stop=stop, maximum_step=wholecircuit.TRANSIENT_CAP), cap)
    columns = records.read_wrdata(bench.folder / f"{name}.txt")
    codes = records.codes_at_eoc(columns, mean / 2)
    if codes.size < conversions + 1:
        sys.exit(f"run {name} ended {codes.size} conversions, not {conversions + 1}")
    return codes[1:conversions + 1], last_residues(columns, conversions), log


# Find a transition without ripple
steps = START_DIFFERENCE + SEARCH_SPAN * np.arange(SEARCH_LEVELS) / (SEARCH_LEVELS - 1)
found, _, _ = convert("search", [steps[0], *steps], 0, 0)
low_code = int(found[0])
above = np.flatnonzero(found > low_code)
if found[-1] <= low_code or not above.size:
    sys.exit(f"no transition found above {low_code} within 1.2 LSB: codes {list(found)}")
if np.any(np.diff(found) < 0):
    sys.exit(f"the search codes fall as the difference rises: {list(found)}")
first = int(above[0])
transition = 0.5 * (steps[first - 1] + steps[first])
difference = transition - 0.5 * LSB
print(f"transition above code {low_code} at {transition * 1e3:.4f} mV", file=sys.stderr)

# Convert without ripple, then with it, at the same difference
ripple_start = (REFERENCE_CONVERSIONS + 1) * PERIOD
codes, residues, log = convert("rippled", [difference] * (REFERENCE_CONVERSIONS + RIPPLE_CONVERSIONS + 1), 0.04,
                              ripple_start)
quiet = codes[:REFERENCE_CONVERSIONS]
rippled = codes[REFERENCE_CONVERSIONS:]
reference = int(np.bincount(quiet).argmax())
quiet_rms = float(np.sqrt(np.mean((quiet - reference) ** 2)))
deviation = rippled - reference

# Supply error on the top plates at the last compare, against the quiet conversions
# The codes stay put while the error is below half an LSB, so the budget takes
# the residue's change, which scales with the error. Conversions that change
# code hold another DAC state, and with fewer than half left the figure is nan.
same = rippled == reference
shift = residues[REFERENCE_CONVERSIONS:][same] - np.mean(residues[:REFERENCE_CONVERSIONS])
if same.sum() < RIPPLE_CONVERSIONS // 2:
    print(f"only {same.sum()} rippled conversions keep the quiet code, too few to compare residues", file=sys.stderr)
    shift = np.array([np.nan])

print(f"transition_mv = {transition * 1e3:.4f}")
print(f"reference_code = {reference}")
print(f"code_rms_lsb_no_ripple = {quiet_rms:.4f}")
print(f"code_rms_lsb = {float(np.sqrt(np.mean(deviation ** 2))):.4f}")
print(f"code_peak_lsb = {int(np.abs(deviation).max())}")
print(f"vdd_min_v = {measure(log, 'vdd_min'):.4f}")
print(f"vdd_max_v = {measure(log, 'vdd_max'):.4f}")
print(f"quiet_residue_spread_lsb = {np.ptp(residues[:REFERENCE_CONVERSIONS]) / LSB:.4f}")
print(f"supply_error_rms_lsb = {float(np.sqrt(np.mean(shift ** 2))) / LSB:.4f}")
print(f"supply_error_peak_lsb = {float(np.max(np.abs(shift))) / LSB:.4f}")
print(f"compare_step_max_ps = {measure(log, 'compare_step_max_ps'):.3f}")
