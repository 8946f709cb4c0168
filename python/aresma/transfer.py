"""Static transfer of the monotonic SAR from its array weights"""

import numpy as np

BITS = 9
STEPS_PER_LSB = 64


def codes(difference, weights_p, weights_n):
    """Codes for differential inputs in LSB, both arrays' weights in LSB from bit 0 up, no offset or noise."""
    top = np.array(difference, dtype=float)
    code = np.zeros(top.shape, dtype=int)
    for bit in range(BITS - 1, -1, -1):
        higher = top > 0
        code += higher.astype(int) << (bit + 1)
        top = np.where(higher, top - weights_p[bit], top + weights_n[bit])
    return code + (top > 0).astype(int)


def inl_rms(weights_p, weights_n):
    """RMS INL of the code transitions after a least-squares line, in LSB."""
    if len(weights_p) != BITS or len(weights_n) != BITS:
        raise ValueError(f"each side needs {BITS} weights")
    if not (np.all(np.isfinite(weights_p)) and np.all(np.isfinite(weights_n))):
        raise ValueError("a weight is not a finite number")
    ramp = np.arange(-520 * STEPS_PER_LSB, 520 * STEPS_PER_LSB) / STEPS_PER_LSB
    found = codes(ramp, weights_p, weights_n)
    if found[0] != 0 or found[-1] != 2 ** (BITS + 1) - 1:
        raise ValueError("the ramp does not reach both end codes")
    transitions = np.array([ramp[np.argmax(found >= code)] for code in range(1, 2 ** (BITS + 1))])
    index = np.arange(transitions.size)
    line = np.polyval(np.polyfit(index, transitions, 1), index)
    return float(np.sqrt(np.mean((transitions - line) ** 2)))
