"""Device-voltage excesses from the kit's SWSOA check"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from aresma import records

MARKERS = ("OSDI(debug)", "has exceeded")
TRANSIENT_START = "Initial Transient Solution"
GROUND = ("0", "gnd")
TERMINALS = "dgsb"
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
         "release is above 1.6 V only at turn-off, kicked up beside control while the source (boost_bottom) is still at vin, "
         "so the channel is inverted and the oxide holds Vgs and Vgd, which are counted on their own"),
    Safe("bootstrap_switch", ("xmholdcas", "xmrelease", "xmguard", "xmkeeper", "xmhold", "xmreleasecas"), "Vdb", 1.6, 2.5,
         "drain diode on the boosted gate, control or release node or on holdmid, reverse biased far below its 12 V "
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
    waveform: tuple = field(default=None)
    nets: tuple = field(default=None)

    @property
    def largest(self):
        return self.lowest if abs(self.lowest) > abs(self.highest) else self.highest

    @property
    def confirmed(self):
        """True if the accepted waveform is over the limit, None if the terminals were not saved."""
        if self.waveform is None:
            return None
        return self.waveform[0] is not None

    @property
    def waveform_largest(self):
        lowest, highest, _ = self.waveform
        return lowest if abs(lowest) > abs(highest) else highest

    @property
    def unconfirmed(self):
        """True if a waveform was given but does not hold every terminal of the device."""
        return self.nets is not None and self.waveform is None

    @property
    def unsafe(self):
        return self.unconfirmed or (self.confirmed is not False and not self.safe)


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
    return _instance_of(words)[0]


def _instance_of(words):
    """(subcircuit, nodes) of an X line's words."""
    end = len(words)
    for index, word in enumerate(words[1:], 1):
        if word == "params:" or "=" in word:
            end = index - 1 if word.startswith("=") else index
            break
    if end < 3:
        raise ValueError(f"instance line without a subcircuit: '{' '.join(words)}'")
    return words[end - 1], tuple(words[1:end - 1])


def _ports_of(words):
    """Port names of a .subckt line's words."""
    ports = []
    for word in words[2:]:
        if word == "params:" or "=" in word:
            break
        ports.append(word)
    return tuple(ports)


class Hierarchy:
    """Instance names of each subcircuit of a deck and the files it includes."""

    def __init__(self, deck):
        self.instances = {None: {}}
        self.nodes = {None: {}}
        self.ports = {}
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
                self.nodes.setdefault(words[1], {})
                self.ports[words[1]] = _ports_of(words)
            elif words[0] == ".ends":
                if len(scopes) == 1:
                    raise ValueError(f"{path}: .ends without .subckt")
                scopes.pop()
            elif words[0].startswith("x"):
                subcircuit, nodes = _instance_of(words)
                self.instances[scopes[-1]][words[0]] = subcircuit
                self.nodes[scopes[-1]][words[0]] = nodes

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

    def nets(self, path):
        """Deck-level net of each of the d, g, s and b terminals of a model's instance path.

        A port is followed up to the net it is wired to, and an internal node
        is named as ngspice names it (xswitchn.gate). Ground is "0".
        """
        self.locate(path)
        names = path.split(".")[:-1]
        scopes = [None]
        for name in names[:-1]:
            scopes.append(self.instances[scopes[-1]][name])
        terminals = self.nodes[scopes[-1]][names[-1]]
        if len(terminals) != len(TERMINALS):
            raise ValueError(f"instance path '{path}': {len(terminals)} terminals, not d g s b")
        result = []
        for node in terminals:
            depth = len(names) - 1
            while depth > 0 and node not in GROUND and node in self.ports[scopes[depth]]:
                index = self.ports[scopes[depth]].index(node)
                node = self.nodes[scopes[depth - 1]][names[depth - 1]][index]
                depth -= 1
            if node in GROUND:
                result.append("0")
            else:
                result.append(".".join(names[:depth] + [node]))
        return tuple(result)


def safe_reason(block, device, pair, lowest, highest, safe=SAFE):
    for entry in safe:
        if (entry.block, entry.pair) == (block, pair) and device in entry.devices and entry.low <= lowest <= highest <= entry.high:
            return entry.reason
    return ""


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", word.lower())
    if not match:
        raise ValueError(f"'{word}' is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def stop_time(deck):
    """Stop time of the one tran command in a deck's control block."""
    stops = []
    control = False
    for raw in Path(deck).read_text(errors="replace").splitlines():
        words = raw.split(";")[0].split()
        if not words:
            continue
        command = words[0].lower()
        if command == ".control":
            control = True
        elif command == ".endc":
            control = False
        elif control and command == "tran":
            if len(words) < 3:
                raise ValueError(f"{deck}: tran without a stop time: '{raw.strip()}'")
            stops.append(spice_number(words[2]))
    if len(stops) != 1:
        raise ValueError(f"{deck}: {len(stops)} tran commands in the control block, not one")
    return stops[0]


def read_waveform(path, stop):
    """Node voltages of a wrdata file, keyed by net, which must reach the stop time of the run."""
    if stop is None:
        raise ValueError(f"{path}: no stop time to check the waveform against")
    columns = records.read_wrdata(path)
    time = columns.pop("time")
    if time[-1] < stop * (1 - 1e-6):
        raise ValueError(f"{path} ends at {time[-1]:.4g} s, before the stop time {stop:.4g} s")
    nodes = {}
    for name, values in columns.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        nodes[match[1] if match else name] = values
    return nodes


def pair_waveform(nodes, nets, pair, model):
    """A pair's voltage over the accepted time points, signed as the model prints it."""
    def voltage(net):
        return 0.0 if net == "0" else nodes[net]
    first, second = (nets[TERMINALS.index(letter)] for letter in pair[1:].lower())
    value = voltage(first) - voltage(second)
    if not re.search(r"[np]mos", model):
        raise ValueError(f"model '{model}' is neither an NMOS nor a PMOS")
    return -value if "pmos" in model else value


def confirm(excess, nodes, model):
    """Lowest and highest accepted value beyond the limit (None, None if none) and the largest magnitude."""
    values = np.atleast_1d(pair_waveform(nodes, excess.nets, excess.pair, model))
    largest = float(np.max(np.abs(values)))
    over = values[np.abs(values) > excess.limit]
    if not over.size:
        return None, None, largest
    return float(over.min()), float(over.max()), largest


def excesses(log, deck, safe=SAFE, waveform=None, stop=None):
    """Every (instance path, pair) over the kit's limit, located in the deck and judged against the safe list.

    With a waveform file, each excess is checked on the accepted time points,
    and the safe list is judged on the accepted values beyond the limit.
    """
    hierarchy = Hierarchy(deck)
    nodes = read_waveform(waveform, stop) if waveform is not None else None
    found = []
    for (path, pair), (lines, lowest, highest, limit) in sorted(read_log(log).items()):
        block, device = hierarchy.locate(path)
        excess = Excess(path, block, device, pair, lines, lowest, highest, limit,
                        safe_reason(block, device, pair, lowest, highest, safe))
        if nodes is not None:
            excess.nets = hierarchy.nets(path)
            if all(net == "0" or net in nodes for net in excess.nets):
                excess.waveform = confirm(excess, nodes, path.split(".")[-1])
                over_low, over_high, _ = excess.waveform
                excess.safe = safe_reason(block, device, pair, over_low, over_high, safe) if over_low is not None else ""
        found.append(excess)
    return found


def figures(found, sentinel):
    """Printed figures of a list of excesses. The sentinel device of the deck must be among them."""
    checked = [excess for excess in found if excess.device != sentinel]
    if len(checked) == len(found):
        raise ValueError(f"no device-voltage line from the sentinel {sentinel}, so SWSOA did not run")
    result = {
        "soa_lines": sum(excess.lines for excess in checked),
        "soa_safe": sum(1 for excess in checked if not excess.unsafe and excess.confirmed is not False),
        "soa_unsafe": sum(1 for excess in checked if excess.unsafe),
    }
    if any(excess.nets is not None for excess in checked):
        result["soa_iteration_only"] = sum(1 for excess in checked if excess.confirmed is False)
        result["soa_unconfirmed"] = sum(1 for excess in checked if excess.unconfirmed)

    # Name the largest value of each pair, from the waveform where it was confirmed
    for excess in checked:
        if excess.confirmed is False:
            continue
        value = excess.waveform_largest if excess.confirmed else excess.largest
        name = f"soa_{excess.block}_{excess.device}_{excess.pair.lower()}_v"
        result[name] = max(result.get(name, 0.0), abs(value))
    return result


def report(found, sentinel, stream):
    """Write a table of the excesses and the reasons of the safe ones, and return the figures."""
    result = figures(found, sentinel)
    reasons = []
    for excess in found:
        if excess.device == sentinel:
            continue
        if excess.unconfirmed:
            waveform, verdict = "not saved", "UNSAFE, unconfirmed"
        elif excess.confirmed is None:
            waveform, verdict = "not given", "UNSAFE" if excess.unsafe else "safe"
        elif excess.confirmed:
            waveform, verdict = f"{excess.waveform_largest:+8.4f} V", "UNSAFE" if excess.unsafe else "safe"
        else:
            waveform, verdict = f"{excess.waveform[2]:8.4f} V", "iterations only"
        print(f"{excess.block:18s} {excess.path:40s} {excess.pair} {excess.largest:+8.4f} V "
              f"{excess.lines:8d} lines  waveform {waveform:10s}  {verdict}", file=stream)
        if not excess.unsafe and excess.confirmed is not False and excess.safe not in reasons:
            reasons.append(excess.safe)
    for reason in reasons:
        print(f"safe: {reason}", file=stream)
    return result
