#!/usr/bin/env python3
"""Supply ripple rejection of the whole circuit"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from aresma import records  # noqa: E402

LSB = 1.8 / 1024
PERIOD = 100e-9
START_DIFFERENCE = 200 * LSB
RIPPLE_CONVERSIONS = 32
REFERENCE_CONVERSIONS = 8
BISECTIONS = 4
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open", re.I | re.M)

folder = Path(os.environ["SIGNOFF_DIR"])
header = Path(os.environ["SIGNOFF_HEADER"])
netlist = Path(os.environ["SIGNOFF_NETLIST"])
vdd = float(os.environ["SIGNOFF_VDD"])
vref = float(os.environ.get("SIGNOFF_VREF", "0.9"))
mean = min(max(vdd, 1.10), 1.30)
kit_cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
cosim = (ROOT / "rtl/sar_logic_cosim.spice").read_text().replace("$ROOT", str(ROOT))
(folder / "sar_logic_cosim.spice").write_text(cosim)

DECK = """* supply ripple run {name}
.include "{header}"
.include "{netlist}"
.include "{kit_cells}"
.include "{root}/benches/sources.spice"
.include "{root}/circuits/sar_adc.spice"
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
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(name=name, header=header, netlist=netlist, kit_cells=kit_cells, root=ROOT, mean=mean,
                                ripple=ripple, vref=vref, difference=difference, stop=stop))
    print(f"run {name}: difference {difference * 1e3:.4f} mV, ripple {ripple * 1e3:.0f} mVpp, {conversions} conversions", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        sys.exit(f"ngspice failed in run {name}; see {folder / (name + '.log')}")
    codes = records.codes_at_eoc(records.read_wrdata(folder / f"{name}.txt"), mean / 2)
    if codes.size < conversions + 1:
        sys.exit(f"run {name} ended {codes.size} conversions, not {conversions + 1}")
    return codes[1:conversions + 1], log


def level(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not match:
        sys.exit(f"the measure {name} is missing")
    return float(match[1])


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
print(f"vdd_min_v = {level(log, 'vdd_min'):.4f}")
print(f"vdd_max_v = {level(log, 'vdd_max'):.4f}")
