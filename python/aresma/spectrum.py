"""Spectrum, sine-fit and histogram measurements"""

import math

import numpy as np

RESOLUTION_BITS = 10
CODE_COUNT = 1 << RESOLUTION_BITS

# 61/128 of fs in 4096 points, the specification's SNDR record
LOCKED_RECORD = (4096, 1952)


def _record(samples, minimum=8):
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise ValueError(f"a record needs at least {minimum} samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds a value that is not a finite number")
    return values


def _check_coherent(length, cycles, locked_record=False):
    if int(cycles) != cycles or not 0 < cycles < length / 2:
        raise ValueError(f"{cycles} cycles in {length} samples is not a coherent record")
    if locked_record and (length, int(cycles)) == LOCKED_RECORD:
        return
    if math.gcd(int(cycles), length) != 1:
        raise ValueError(f"{cycles} cycles in {length} samples are not coprime, so the record repeats its phases")


def _alias(harmonic_bin, length):
    folded = harmonic_bin % length
    return min(folded, length - folded)


def power_spectrum(samples, cycles, locked_record=False):
    """One-sided power per bin of a coherent record, rectangular window, DC removed.

    locked_record accepts 1952 cycles in 4096 points, whose 32 repeated phases
    would otherwise be refused like any record that is not coprime.
    """
    values = _record(samples)
    _check_coherent(values.size, cycles, locked_record)
    spectrum = np.fft.rfft(values - values.mean())
    power = np.abs(spectrum) ** 2
    power[0] = 0.0
    return power


def _parts(samples, cycles, harmonics, locked_record=False):
    power = power_spectrum(samples, cycles, locked_record)
    length = len(samples)
    signal = power[int(cycles)]
    if signal <= 0:
        raise ValueError("the record holds no signal at its tone")
    rest = power.copy()
    rest[int(cycles)] = 0.0
    harmonic_bins = sorted({_alias(order * int(cycles), length) for order in range(2, harmonics + 2)} - {0, int(cycles)})
    return signal, rest, harmonic_bins


def sndr_db(samples, cycles, locked_record=False):
    signal, rest, _ = _parts(samples, cycles, 5, locked_record)
    noise = rest.sum()
    return math.inf if noise == 0 else 10 * math.log10(signal / noise)


def sfdr_db(samples, cycles, locked_record=False):
    signal, rest, _ = _parts(samples, cycles, 5, locked_record)
    spur = rest.max()
    return math.inf if spur == 0 else 10 * math.log10(signal / spur)


def thd_dbc(samples, cycles, harmonics=5, locked_record=False):
    """Harmonics 2 to harmonics + 1, folded into the first Nyquist zone."""
    signal, rest, harmonic_bins = _parts(samples, cycles, harmonics, locked_record)
    distortion = sum(rest[index] for index in harmonic_bins)
    return -math.inf if distortion == 0 else 10 * math.log10(distortion / signal)


def enob(sndr):
    return (sndr - 1.76) / 6.02


def sine_fit_sinad_db(samples, cycles, locked_record=False):
    """Three-parameter least-squares fit at the known tone frequency."""
    values = _record(samples)
    _check_coherent(values.size, cycles, locked_record)
    phase = 2 * math.pi * cycles * np.arange(values.size) / values.size
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(values.size)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    amplitude = math.hypot(coefficients[0], coefficients[1])
    error = math.sqrt(np.mean(residual ** 2))
    return math.inf if error == 0 else 20 * math.log10(amplitude / math.sqrt(2) / error)


def _histogram_counts(codes, code_count):
    values = np.asarray(codes)
    if values.ndim != 1 or values.size < 16 * code_count:
        raise ValueError(f"a histogram needs at least {16 * code_count} codes, got {values.size}")
    if not np.all(np.equal(np.mod(values, 1), 0)) or values.min() < 0 or values.max() >= code_count:
        raise ValueError(f"codes must be whole numbers from 0 to {code_count - 1}")
    counts = np.bincount(values.astype(int), minlength=code_count).astype(float)
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("the sine does not reach both end codes, so the histogram can't be normalised")
    return counts


def histogram_linearity(codes, code_count=CODE_COUNT):
    """DNL of codes 1 to code_count - 2 and INL of every transition, in LSB, from a sine histogram with end codes excluded."""
    counts = _histogram_counts(codes, code_count)

    # Transition levels of the arcsine distribution, from the cumulative count
    cumulative = np.cumsum(counts)[:-1] / counts.sum()
    transitions = -np.cos(math.pi * cumulative)
    lsb = (transitions[-1] - transitions[0]) / (code_count - 2)
    dnl = np.diff(transitions) / lsb - 1
    inl = (transitions - transitions[0]) / lsb - np.arange(transitions.size)
    return dnl, inl


def histogram_transitions(codes, amplitude, code_count=CODE_COUNT):
    """Transition levels k - 1 to k, k = 1 to code_count - 1, in the input's unit, from the histogram of a centred sine of known peak."""
    if not math.isfinite(amplitude) or amplitude <= 0:
        raise ValueError(f"the sine's peak amplitude must be positive, got {amplitude}")
    counts = _histogram_counts(codes, code_count)
    cumulative = np.cumsum(counts)[:-1] / counts.sum()
    return -amplitude * np.cos(math.pi * cumulative)


def end_point_errors(transitions, lsb):
    """Offset error and span error in LSB, from the first and last transitions.

    The ideal transition k lies at (k - code_count/2) LSB, so the ideal end
    points are symmetric about zero and 2^N - 2 LSB apart. The offset error is
    the mean of the two end points, positive when the transfer needs more
    input. The span error is their distance less the ideal one, negative when
    the converter reaches its end codes before the nominal full scale.
    """
    levels = np.asarray(transitions, dtype=float)
    if levels.ndim != 1 or levels.size < 3 or not np.all(np.isfinite(levels)):
        raise ValueError("the transitions must be a finite list of at least three levels")
    if not math.isfinite(lsb) or lsb <= 0:
        raise ValueError(f"the LSB must be positive, got {lsb}")
    offset = 0.5 * (levels[0] + levels[-1]) / lsb
    span = (levels[-1] - levels[0]) / lsb - (levels.size - 1)
    return float(offset), float(span)


def read_record(path, expected=None):
    """One number a line. A line that isn't a number, or a record of the wrong length, is an error."""
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            words = text.split()
            try:
                values.append(float(words[-1]))
            except ValueError:
                raise ValueError(f"{path}:{number}: '{line.strip()}' is not a number") from None
    if not values:
        raise ValueError(f"{path} holds no samples")
    if expected is not None and len(values) != expected:
        raise ValueError(f"{path} holds {len(values)} samples, not {expected}")
    return np.array(values)
