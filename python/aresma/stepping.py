"""Transient runs with a step cap while the comparator compares"""

import argparse
import ctypes
import os
import re
import sys
from ctypes import CFUNCTYPE, POINTER, Structure, c_bool, c_char_p, c_double, c_int, c_void_p
from pathlib import Path

from .benchkit import ERROR

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "libngspice.so.0")
PROGRESS_STEP = 0.2e-6

# ngspice takes one maximum step for a whole transient. A regenerating latch
# needs a step of at most half its time constant, but only while the
# comparator compares, which is a tenth of a conversion. The shared library
# lets a caller shorten each step before ngspice takes it, so the cap follows
# the compare clock and the rest of the run keeps the steps that ngspice's own
# error control chooses.


class _Value(Structure):
    _fields_ = [("name", c_char_p), ("creal", c_double), ("cimag", c_double), ("is_scale", c_bool),
                ("is_complex", c_bool)]


class _Values(Structure):
    _fields_ = [("veccount", c_int), ("vecindex", c_int), ("vecsa", POINTER(POINTER(_Value)))]


_SendChar = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
_SendStat = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
_ControlledExit = CFUNCTYPE(c_int, c_int, c_bool, c_bool, c_int, c_void_p)
_SendData = CFUNCTYPE(c_int, POINTER(_Values), c_int, c_int, c_void_p)
_SendInitData = CFUNCTYPE(c_int, c_void_p, c_int, c_void_p)
_BackgroundRunning = CFUNCTYPE(c_int, c_bool, c_int, c_void_p)
_GetSyncData = CFUNCTYPE(c_int, c_double, POINTER(c_double), c_double, c_int, c_int, c_int, c_void_p)


class CappedRun:
    """One deck in ngspice's shared library, its step capped while node sits above threshold."""

    def __init__(self, node, cap, threshold):
        if cap <= 0:
            raise ValueError("the compare step cap must be positive")
        self.node = node.lower()
        self.cap = cap
        self.threshold = threshold
        self.lines = []
        self.exit_status = None
        self.index = None
        self.level = 0.0
        self.previous_time = None
        self.previous_level = 0.0
        self.compare_steps = 0
        self.largest_compare_step = 0.0
        self.next_report = PROGRESS_STEP

        # Keep the callbacks referenced for as long as the library may call them
        self._callbacks = (_SendChar(self._print), _SendStat(lambda *_: 0), _ControlledExit(self._exit),
                           _SendData(self._data), _SendInitData(self._init), _BackgroundRunning(lambda *_: 0))
        self._sync = _GetSyncData(self._step)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _exit(self, status, unload, leave, ident, user):
        self.exit_status = status
        return 0

    def _init(self, data, ident, user):
        self.index = None
        self.previous_time = None
        return 0

    def _data(self, values, count, ident, user):
        vectors = values.contents
        if self.index is None:
            for number in range(vectors.veccount):
                if vectors.vecsa[number].contents.name.decode().lower() == self.node:
                    self.index = number
            if self.index is None:
                return 0
        time = None
        for number in range(vectors.veccount):
            if vectors.vecsa[number].contents.is_scale:
                time = vectors.vecsa[number].contents.creal
        self.level = vectors.vecsa[self.index].contents.creal

        # Record each step taken from a point in compare
        if time is not None and self.previous_time is not None and self.previous_level > self.threshold:
            self.compare_steps += 1
            self.largest_compare_step = max(self.largest_compare_step, time - self.previous_time)
        self.previous_time = time
        self.previous_level = self.level

        # Report progress, because a whole-circuit run takes many minutes
        if time is not None and time >= self.next_report:
            sys.stderr.write(f"progress: {time * 1e6:.2f} us simulated\n")
            sys.stderr.flush()
            self.next_report = time + PROGRESS_STEP
        return 0

    def _step(self, now, delta, old_delta, redo, ident, location, user):
        if self.level > self.threshold and delta[0] > self.cap:
            delta[0] = self.cap
        return 0

    def run(self, deck, init_folder=None):
        """Source the deck and return ngspice's output; the caller judges its errors."""
        library = ctypes.CDLL(LIBRARY)
        ident = c_int(0)
        library.ngSpice_Init(*self._callbacks, None)
        library.ngSpice_Init_Sync(None, None, self._sync, ctypes.byref(ident), None)

        # Read the start-up file, which the shared library does not
        folder = init_folder or os.environ.get("SPICE_USERINIT_DIR")
        if not folder or not (Path(folder) / ".spiceinit").is_file():
            raise FileNotFoundError("no .spiceinit in SPICE_USERINIT_DIR")
        for line in (Path(folder) / ".spiceinit").read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                library.ngSpice_Command(line.strip().encode())

        library.ngSpice_Command(f"source {Path(deck).name}".encode())

        # Start a deck without a control block, as ngspice -b would
        if not re.search(r"(?mi)^\.control\b", Path(deck).read_text()):
            library.ngSpice_Command(b"run")
        return "\n".join(self.lines) + "\n"

    def report(self):
        if self.index is None:
            raise LookupError(f"the deck saves no vector {self.node}, so the compare steps can't be capped")
        return (f"compare_step_cap_ps = {self.cap * 1e12:.3f}\n"
                f"compare_step_max_ps = {self.largest_compare_step * 1e12:.3f}\n"
                f"compare_steps = {self.compare_steps}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--node", default="xadc.clkc", help="compare clock, a saved vector")
    parser.add_argument("--cap", type=float, required=True, help="largest step in compare, seconds")
    parser.add_argument("--threshold", type=float, required=True, help="compare clock level of a compare, volts")
    arguments = parser.parse_args()

    # Run from the deck's folder, as ngspice -b would
    os.chdir(Path(arguments.deck).resolve().parent)
    capped = CappedRun(arguments.node, arguments.cap, arguments.threshold)
    try:
        log = capped.run(arguments.deck)
    except FileNotFoundError as missing:
        sys.exit(str(missing))
    sys.stdout.write(log)
    if ERROR.search(log):
        sys.exit("ngspice reported an error")
    if capped.exit_status not in (None, 0):
        sys.exit(f"ngspice ended with status {capped.exit_status}")
    try:
        report = capped.report()
    except LookupError as missing:
        sys.exit(str(missing))
    sys.stdout.write(report)

    # A step over the cap means the cap did not hold, so the decisions are not resolved
    if capped.largest_compare_step > arguments.cap * (1 + 1e-6):
        sys.exit(f"a step of {capped.largest_compare_step * 1e12:.2f} ps was taken in compare, over the "
                 f"{arguments.cap * 1e12:.2f} ps cap")
    if capped.compare_steps == 0:
        sys.exit(f"{arguments.node} never rose above {arguments.threshold} V, so no compare was seen")


if __name__ == "__main__":
    main()
