"""Helpers shared by the command benches"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import records

ROOT = Path(__file__).resolve().parents[2]
BITS = 9
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|no such command|"
                   r"is not a valid .* line, ignored|undefined parameter|interrupted due to error|measure .* failed", re.I | re.M)

LOGIC_DECK = """* sar_logic loop delays, {view} view
{includes}
.include "{logic}"
.include "{root}/benches/logic_smoke_stimulus.spice"
.option method=trap reltol=1e-3 klu
.control
save v(ready) {switches}
* Keep the default 50 ps maximum step. With 0.5 ns the kit-cell run stopped
* with timestep too small at ss_cold in one mismatch sample.
tran 50p {stop}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(ready) {switches}
.endc
.end
"""


@dataclass
class Bench:
    """One run of a command bench, as signoff starts it."""

    folder: Path
    header: Path
    netlist: Path
    vdd: float
    vref: float
    temp: float

    @classmethod
    def from_environment(cls):
        try:
            return cls(folder=Path(os.environ["SIGNOFF_DIR"]), header=Path(os.environ["SIGNOFF_HEADER"]),
                       netlist=Path(os.environ["SIGNOFF_NETLIST"]), vdd=float(os.environ["SIGNOFF_VDD"]),
                       vref=float(os.environ.get("SIGNOFF_VREF", "0.9")), temp=float(os.environ["SIGNOFF_TEMP"]))
        except KeyError as missing:
            sys.exit(f"the bench needs {missing} from signoff")

    @property
    def includes(self):
        kit_cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        return (f'.include "{self.header}"\n.include "{self.netlist}"\n.include "{kit_cells}"\n'
                f'.include "{ROOT}/benches/sources.spice"\n')

    def simulate(self, name, text):
        """Run one deck in the bench folder; any ngspice error ends the bench."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        print(f"run {name}", file=sys.stderr, flush=True)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        if done.returncode != 0 or ERROR.search(log):
            sys.exit(f"ngspice failed in run {name}; see {self.folder / (name + '.log')}")
        return log

    def cosim_netlist(self):
        """The d_cosim view of sar_logic, with the project's root filled in."""
        text = (ROOT / "rtl/sar_logic_cosim.spice").read_text().replace("$ROOT", str(ROOT))
        (self.folder / "sar_logic_cosim.spice").write_text(text)
        return text

    def driver_delay(self, view, logic, stop=70e-9):
        """Falling ready to the rising driver input that it starts, worst bit."""
        switches = " ".join(f"v(sw{side}{bit})" for side in "pn" for bit in range(BITS))
        name = f"logic_{view}"
        self.simulate(name, LOGIC_DECK.format(view=view, includes=self.includes, logic=logic, root=ROOT,
                                              switches=switches, name=name, stop=stop))
        columns = records.read_wrdata(self.folder / f"{name}.txt")
        time = columns["time"]
        falls = records.crossings(time, columns["v(ready)"], self.vdd / 2, "fall")
        delays = []
        for side in "pn":
            for bit in range(BITS):
                for rise in records.crossings(time, columns[f"v(sw{side}{bit})"], self.vdd / 2, "rise"):
                    before = falls[falls < rise]
                    if before.size and rise - before[-1] < 5e-9:
                        delays.append(rise - before[-1])
        if len(delays) < 4:
            sys.exit(f"only {len(delays)} driver edges in the {view} logic run")
        return max(delays)


def measure(log, name):
    """A value that ngspice printed as 'name = value'; a missing one ends the bench."""
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not match:
        sys.exit(f"the measure {name} is missing")
    return float(match[1])
