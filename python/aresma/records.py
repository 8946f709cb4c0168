"""Output codes from whole-circuit transients"""

import numpy as np

BITS = 10


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        if not names or names[0] != "time":
            raise ValueError(f"{path}: the first line names no columns")
        rows = []
        for number, line in enumerate(handle, 2):
            words = line.split()
            if len(words) != len(names):
                raise ValueError(f"{path}:{number}: {len(words)} columns where the header names {len(names)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise ValueError(f"{path}:{number}: '{line.strip()}' is not numbers") from None
    if not rows:
        raise ValueError(f"{path} holds no rows")
    table = np.array(rows)
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def rising_edges(time, signal, threshold):
    above = signal > threshold
    crossings = np.flatnonzero(~above[:-1] & above[1:]) + 1
    return time[crossings]


def codes_at_eoc(columns, threshold, delay=2e-9, prefix="v(dout"):
    """The code on dout9..dout0 a little after each rising eoc."""
    time = columns["time"]
    edges = rising_edges(time, columns["v(eoc)"], threshold)
    codes = []
    for edge in edges:
        index = np.searchsorted(time, edge + delay)
        if index >= time.size:
            break
        code = 0
        for bit in range(BITS - 1, -1, -1):
            level = columns[f"{prefix}{bit})"][index]
            code = 2 * code + int(level > threshold)
        codes.append(code)
    return np.array(codes, dtype=int)


def crossings(time, signal, threshold, direction):
    """Interpolated times at which signal crosses threshold, direction 'rise' or 'fall'."""
    above = signal > threshold
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"direction is rise or fall, not {direction}")
    before, after = signal[index], signal[index + 1]
    share = (threshold - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def first_after(times, moment, before=np.inf):
    later = times[(times > moment) & (times < before)]
    return later[0] if later.size else None


def value_at(time, signal, moment):
    return float(np.interp(moment, time, signal))
