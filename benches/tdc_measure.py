"""Codes, step and shaping of the gated-ring TDC from its sampled outputs."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import ring, spectrum  # noqa: E402

REFERENCE_HZ = 50e6
SHAPING_BAND = (REFERENCE_HZ / 32, REFERENCE_HZ / 4)


class DecodeError(ValueError):
    pass


def phase(state, count):
    """Ring phase P = 30*q + ph in raw steps, modulo 960; state[k] is s_k."""
    try:
        return ring.total_phase([int(v) for v in state], int(count))
    except ValueError as error:
        raise DecodeError(str(error)) from None


def codes(phases, signs):
    """Signed code of each window: the rise of P, negative when div rose first."""
    p = np.asarray(phases, dtype=int)
    if p.size < 2:
        raise DecodeError("need at least two readings")
    rise = np.array([ring.phase_difference(b, a) for a, b in zip(p[:-1], p[1:])])
    sign = np.asarray(signs, dtype=int)[1:]
    if sign.shape != rise.shape or np.any((sign != 0) & (sign != 1)):
        raise DecodeError("sign readings do not match the phases")
    return np.where(sign == 1, rise, -rise)


def step_fit(intervals, code):
    """Raw step in seconds: the inverse slope of a line through code against interval."""
    t = np.asarray(intervals, dtype=float)
    c = np.asarray(code, dtype=float)
    if t.shape != c.shape or t.size < 3 or np.ptp(t) <= 0:
        raise DecodeError("intervals and codes do not fit a line")
    slope, offset = np.polyfit(t, c, 1)
    if slope <= 0:
        raise DecodeError(f"code falls as the interval grows (slope {slope:.4g})")
    residual = c - (slope * t + offset)
    return 1.0 / slope, offset, residual


def shaping_slope(error):
    """Shaping figure of the code error, one reading per reference cycle.

    It is the slope in dB per decade of |1 - z^-1| of the first-order shaper plus white error fitted
    to the error spectrum, over fs/32 to fs/4: 20 for a ring whose only error is its held
    quantization, 0 for white error, and 17 with about 0.05 steps rms of unshaped error per reading.
    """
    try:
        return spectrum.shaping_slope(np.asarray(error, dtype=float), REFERENCE_HZ, band=SHAPING_BAND)
    except ValueError as error:
        raise DecodeError(str(error)) from None
