#!/usr/bin/env python3
"""Supply ripple rejection of the whole circuit"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from aresma import records  # noqa: E402
from aresma.benchkit import Bench, measure  # noqa: E402

LSB = 1.8 / 1024
PERIOD = 100e-9
START_DIFFERENCE = 200 * LSB
RIPPLE_CONVERSIONS = 32
REFERENCE_CONVERSIONS = 8
BISECTIONS = 4

bench = Bench.from_environment()
vref = bench.vref
mean = min(max(bench.vdd, 1.10), 1.30)
bench.cosim_netlist()

DECK = """* supply ripple run {name}
{includes}.include "{root}/circuits/sar_adc.spice"
.include "sar_logic_cosim.spice"
.option method=trap reltol=1e-3 klu

xsupply vdd 0 rippled_supply level={mean} ripple={ripple} freq=1.7meg ramp=2n
xreference vref 0 reference_source level={vref} ramp=2n
xclock clk 0 clock_source level={mean} period=100n high=25n
xreset rst_n 0 step_source level={mean} delay=5n
xinput vinp vinn 0 dc_input cm=0.45 difference={difference}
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

.meas tran vdd_min min v(vdd) from=100n to={stop}
.meas tran vdd_max max v(vdd) from=100n to={stop}
.control
save v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vdd)
tran 0.1n {stop} 0 20p uic
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
"""


def convert(name, difference, ripple, conversions):
    """Codes of the given conversions after the first, and the run's log."""
    stop = (conversions + 1) * PERIOD + 30e-9
    print(f"{name}: difference {difference * 1e3:.4f} mV, ripple {ripple * 1e3:.0f} mVpp, {conversions} conversions",
          file=sys.stderr)
    log = bench.simulate(name, DECK.format(name=name, includes=bench.includes, root=ROOT, mean=mean, ripple=ripple,
                                           vref=vref, difference=difference, stop=stop))
    codes = records.codes_at_eoc(records.read_wrdata(bench.folder / f"{name}.txt"), mean / 2)
    if codes.size < conversions + 1:
        sys.exit(f"run {name} ended {codes.size} conversions, not {conversions + 1}")
    return codes[1:conversions + 1], log


# Find a transition without ripple
low = START_DIFFERENCE
low_code = int(np.median(convert("start", low, 0, 1)[0]))
high = low + 1.2 * LSB
high_code = int(np.median(convert("above", high, 0, 1)[0]))
if high_code <= low_code:
    sys.exit(f"no transition found above {low_code} within 1.2 LSB")
for step in range(BISECTIONS):
    middle = (low + high) / 2
    code = int(np.median(convert(f"bisection{step}", middle, 0, 1)[0]))
    if code <= low_code:
        low = middle
    else:
        high = middle
transition = (low + high) / 2
difference = transition - 0.5 * LSB
print(f"transition above code {low_code} at {transition * 1e3:.4f} mV", file=sys.stderr)

# Reference code without ripple
quiet, _ = convert("quiet", difference, 0, REFERENCE_CONVERSIONS)
reference = int(np.bincount(quiet).argmax())
quiet_rms = float(np.sqrt(np.mean((quiet - reference) ** 2)))

# Ripple
rippled, log = convert("rippled", difference, 0.04, RIPPLE_CONVERSIONS)
deviation = rippled - reference
print(f"reference_code = {reference}")
print(f"code_rms_lsb_no_ripple = {quiet_rms:.4f}")
print(f"code_rms_lsb = {float(np.sqrt(np.mean(deviation ** 2))):.4f}")
print(f"code_peak_lsb = {int(np.abs(deviation).max())}")
print(f"vdd_min_v = {measure(log, 'vdd_min'):.4f}")
print(f"vdd_max_v = {measure(log, 'vdd_max'):.4f}")
