"""Whole-circuit transients with the compare step capped from the latch"""

import math
import os
import re
import subprocess
import sys

from .benchkit import ERROR, ROOT, measure
from .model_parameters import LOGIC_STOP

# comparator_polarity prints the latch's regeneration time constant from a
# near-zero input at both ends of the common mode, and each whole-circuit run
# measures it again at its own corner with the same deck.
POLARITY = ROOT / "benches/comparator_polarity.spice"

# Steps outside the compares are left to ngspice's own error control up to
# 100 ps, and the compare clock counts as high from a tenth of the supply.
TRANSIENT_CAP = 100e-12
COMPARE_FRACTION = 0.1


def latch_tau(bench):
    """Regeneration time constant of the comparator's latch at the bench's corner, seconds."""
    text = POLARITY.read_text().replace(".include sources.spice", bench.includes)
    text = text.replace(".include ../circuits/comparator.spice\n", "").replace(".include ../circuits/compare_timer.spice\n", "")
    log = bench.simulate("latch_tau", text)
    tau = measure(log, "latch_tau_ps") * 1e-12
    if not 1e-12 < tau < 1e-9:
        sys.exit(f"latch time constant {tau * 1e12:.2f} ps is not a regeneration time constant")
    return tau


def compare_cap(bench):
    """Half the latch time constant, printed with it."""
    tau = latch_tau(bench)
    print(f"latch_tau_ps = {tau * 1e12:.3f}")
    print(f"latch tau {tau * 1e12:.1f} ps, compare step cap {tau * 0.5e12:.1f} ps", file=sys.stderr, flush=True)
    return 0.5 * tau


def simulate(bench, name, text, cap, node="xadc.clkc"):
    """Run one whole-circuit deck with its compare steps capped; any ngspice error ends the bench."""
    if not math.isfinite(cap) or cap <= 0:
        sys.exit(f"compare step cap {cap} is not a step")
    deck = bench.folder / f"{name}.sp"
    deck.write_text(text)
    print(f"run {name}, compare step cap {cap * 1e12:.1f} ps", file=sys.stderr, flush=True)
    command = [sys.executable, "-m", "aresma.stepping", str(deck), "--node", node, "--cap", repr(cap),
               "--threshold", repr(COMPARE_FRACTION * bench.vdd)]
    # Let the progress lines through to the bench's own log as they come
    done = subprocess.run(command, cwd=bench.folder, stdout=subprocess.PIPE, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT / "python")))
    log = done.stdout
    (bench.folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        sys.exit(f"ngspice failed in run {name}; see {bench.folder / (name + '.log')}")
    return log


def cosim_with_kit_delay(bench):
    """Write the d_cosim view with its core delay lengthened to the kit cells' ready to driver delay at this corner."""
    cells_delay = bench.driver_delay("cells", ROOT / "build/logic/sar_logic_cells.spice", stop=LOGIC_STOP)
    cosim_text = bench.cosim_netlist()
    cosim_delay = bench.driver_delay("cosim", bench.folder / "sar_logic_cosim.spice", stop=LOGIC_STOP)
    added = max(cells_delay - cosim_delay, 0.0)
    core_delay = re.search(r"d_cosim\s.*\bdelay=(\d+)p", cosim_text)
    if not core_delay:
        sys.exit("the d_cosim model has no delay to lengthen")
    delay_ps = int(core_delay[1]) + round(added * 1e12)
    cosim_text = re.sub(r"(d_cosim\s.*\bdelay=)\d+p", rf"\g<1>{delay_ps}p", cosim_text)
    (bench.folder / "sar_logic_cosim.spice").write_text(cosim_text)
    print(f"ready to driver: kit cells {cells_delay * 1e9:.3f} ns, d_cosim {cosim_delay * 1e9:.3f} ns, "
          f"core delay {delay_ps} ps", file=sys.stderr)
    print(f"cells_driver_delay_ns = {cells_delay * 1e9:.3f}")
    print(f"cosim_core_delay_ps = {delay_ps}")
    return cells_delay
