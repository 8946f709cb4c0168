"""Device-voltage excesses from the kit's SWSOA check"""

import re
from dataclasses import dataclass
from pathlib import Path

MARKERS = ("OSDI(debug)", "has exceeded")
TRANSIENT_START = "Initial Transient Solution"
LINE = re.compile(
    r"^OSDI\(debug\) n\.(?P<path>[a-z0-9_.#]+): (?P<model>\w+): "
    r"(?P<pair>V(?:gs|gd|ds|gb|sb|db))=(?P<value>\S+) has exceeded (?P=pair)_max=(?P<limit>\S+)$"
)


@dataclass(frozen=True)
class Safe:
    block: str
    devices: tuple
    pair: str
    low: float
    high: float
    reason: str


# The model prints each pair with the sign of an NMOS (a PMOS has its signs
# turned), so a positive Vgb is the gate above the bulk of an NMOS and a
# positive Vdb or Vsb is a reverse-biased diode. The 2.5 V ceiling is the
# 1.6 V limit above the 0.9 V top of the input, beyond which no node of the
# switch goes.
SAFE = (
    Safe("bootstrap_switch", ("xmsample", "xminput", "xmkeeper"), "Vgb", 1.6, 2.5,
         "the gate is above 1.6 V only in track, with the source near vin and the channel inverted, "
         "so the oxide holds Vgs and Vgd, which are counted on their own"),
    Safe("bootstrap_switch", ("xmrelease",), "Vgb", 1.6, 2.5,
         "control is above 1.6 V only at turn-off, while the source (boost_bottom) is still at vin, "
         "so the channel is inverted and the oxide holds Vgs and Vgd, which are counted on their own"),
    Safe("bootstrap_switch", ("xmholdcas", "xmrelease", "xmguard", "xmkeeper", "xmhold"), "Vdb", 1.6, 2.5,
         "drain diode on the boosted gate or control node or on holdmid, reverse biased far below its 12 V "
         "junction breakdown; the 2.0 V drain breakdown is guarded by Vds and Vgd, which are counted on their own"),
    Safe("bootstrap_switch", ("xmholdcas",), "Vsb", 1.6, 2.5,
         "source diode on holdmid, which the clksb edge lifts to 1.61 V at turn-off with fast devices at 125 C, "
         "reverse biased far below its 12 V junction breakdown"),
)


@dataclass
class Excess:
    path: str
    block: str
    device: str
    pair: str
    lines: int
    lowest: float
    highest: float
    limit: float
    safe: str

    @property
    def largest(self):
        return self.lowest if abs(self.lowest) > abs(self.highest) else self.highest


def parse_line(line):
    """(path, pair, value, limit) of one SWSOA line, None for other lines, ValueError if garbled."""
    text = line.rstrip("\n")
    if not any(marker in text for marker in MARKERS):
        return None
    match = LINE.match(text)
    if not match:
        raise ValueError(f"unparsed device-voltage line: '{text}'")
    try:
        value, limit = float(match["value"]), float(match["limit"])
    except ValueError:
        raise ValueError(f"unparsed number in device-voltage line: '{text}'") from None
    if abs(value) < limit:
        raise ValueError(f"device-voltage line within its own limit: '{text}'")
    return match["path"], match["pair"], value, limit


def read_log(path):
    """Line count, lowest and highest value of each (instance path, pair) in an ngspice log."""
    found = {}
    started = False
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):

            # Drop the operating point's Newton iterations, which print values
            # (up to megavolts) that the solved circuit never reaches. Its
            # solution is the first point of the transient, which is kept.
            if line.startswith(TRANSIENT_START) and not started:
                found = {}
                started = True
                continue

            try:
                parsed = parse_line(line)
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
            if parsed is None:
                continue
            device, pair, value, limit = parsed
            lines, lowest, highest, _ = found.get((device, pair), (0, value, value, limit))
            found[(device, pair)] = (lines + 1, min(lowest, value), max(highest, value), limit)
    return found


def _logical_lines(path):
    """Netlist lines with continuations joined, comments and control blocks dropped."""
    joined = []
    control = False
    for raw in Path(path).read_text(errors="replace").splitlines():
        line = raw.split(" $ ")[0].split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        if control:
            control = not line.startswith(".endc")
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def _subcircuit_of(words):
    """Subcircuit name of an X line's words, the word ahead of its parameters."""
    end = len(words)
    for index, word in enumerate(words[1:], 1):
        if word == "params:" or "=" in word:
            end = index - 1 if word.startswith("=") else index
            break
    if end < 3:
        raise ValueError(f"instance line without a subcircuit: '{' '.join(words)}'")
    return words[end - 1]


class Hierarchy:
    """Instance names of each subcircuit of a deck and the files it includes."""

    def __init__(self, deck):
        self.instances = {None: {}}
        self._read(Path(deck), [None], set())

    def _read(self, path, scopes, seen):
        if path in seen:
            return
        seen.add(path)
        for line in _logical_lines(path):
            words = line.split()
            if words[0] == ".include":
                name = words[1].strip("'\"")
                self._read(path.parent / name, scopes, seen)
            elif words[0] == ".subckt":
                scopes.append(words[1])
                self.instances.setdefault(words[1], {})
            elif words[0] == ".ends":
                if len(scopes) == 1:
                    raise ValueError(f"{path}: .ends without .subckt")
                scopes.pop()
            elif words[0].startswith("x"):
                self.instances[scopes[-1]][words[0]] = _subcircuit_of(words)

    def locate(self, path):
        """(block, device) of a model's instance path such as xadc.xswitchp.xmsample.nsg13_lv_nmos."""
        names = path.split(".")
        if len(names) < 2:
            raise ValueError(f"instance path '{path}' holds no subcircuit")
        scope = None
        for name in names[:-2]:
            if name not in self.instances.get(scope, {}):
                raise ValueError(f"instance path '{path}': no {name} in {scope or 'the deck'}")
            scope = self.instances[scope][name]
        if names[-2] not in self.instances.get(scope, {}):
            raise ValueError(f"instance path '{path}': no {names[-2]} in {scope or 'the deck'}")
        return scope or "deck", names[-2]


def safe_reason(block, device, pair, lowest, highest, safe=SAFE):
    for entry in safe:
        if (entry.block, entry.pair) == (block, pair) and device in entry.devices and entry.low <= lowest <= highest <= entry.high:
            return entry.reason
    return ""


def excesses(log, deck, safe=SAFE):
    """Every (instance path, pair) over the kit's limit, located in the deck and judged against the safe list."""
    hierarchy = Hierarchy(deck)
    found = []
    for (path, pair), (lines, lowest, highest, limit) in sorted(read_log(log).items()):
        block, device = hierarchy.locate(path)
        found.append(Excess(path, block, device, pair, lines, lowest, highest, limit,
                            safe_reason(block, device, pair, lowest, highest, safe)))
    return found


def figures(found, sentinel):
    """Printed figures of a list of excesses. The sentinel device of the deck must be among them."""
    checked = [excess for excess in found if excess.device != sentinel]
    if len(checked) == len(found):
        raise ValueError(f"no device-voltage line from the sentinel {sentinel}, so SWSOA did not run")
    result = {
        "soa_lines": sum(excess.lines for excess in checked),
        "soa_safe": sum(1 for excess in checked if excess.safe),
        "soa_unsafe": sum(1 for excess in checked if not excess.safe),
    }
    for excess in checked:
        name = f"soa_{excess.block}_{excess.device}_{excess.pair.lower()}_v"
        result[name] = max(result.get(name, 0.0), abs(excess.largest))
    return result


def report(found, sentinel, stream):
    """Write a table of the excesses and the reasons of the safe ones, and return the figures."""
    result = figures(found, sentinel)
    reasons = []
    for excess in found:
        if excess.device == sentinel:
            continue
        print(f"{excess.block:18s} {excess.path:40s} {excess.pair} {excess.largest:+8.4f} V "
              f"{excess.lines:8d} lines  {'safe' if excess.safe else 'UNSAFE'}", file=stream)
        if excess.safe and excess.safe not in reasons:
            reasons.append(excess.safe)
    for reason in reasons:
        print(f"safe: {reason}", file=stream)
    return result
