"""Codes, step and shaping of the gated-ring TDC from its sampled outputs."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from measure import ring, spectrum  # noqa: E402

REFERENCE_HZ = 50e6
SHAPING_BAND = (REFERENCE_HZ / 32, REFERENCE_HZ / 4)


# an en edge and its en_b partner lie closer than this
PAIRING = 0.3e-9


class DecodeError(ValueError):
    pass


def crossings(t, v, level, rising=True):
    above = v > level
    idx = np.where((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def enable_skew(t, en, en_b, vdd, vth_n, vth_p):
    """Time by which en_b trails en at the switch thresholds, at every start and at every stop.

    en turns the nmos switches on as it rises through vth_n, and en_b the pmos switches as it falls
    through vdd - |vth_p|; at a stop the same levels are crossed the other way. Returns the start
    and stop skews in seconds; every en edge must have exactly one en_b partner.
    """
    t, en, en_b = (np.asarray(x, dtype=float) for x in (t, en, en_b))
    if t.ndim != 1 or t.shape != en.shape or t.shape != en_b.shape or t.size < 3:
        raise DecodeError("en and en_b traces do not match their time axis")
    if not 0 < vth_n < vdd or not 0 < abs(vth_p) < vdd:
        raise DecodeError(f"switch thresholds {vth_n}, {vth_p} do not fit within {vdd} V")
    level_p = vdd - abs(vth_p)
    skews = []
    for rising in (True, False):
        edges = crossings(t, en, vth_n, rising)
        partners = crossings(t, en_b, level_p, not rising)
        if edges.size == 0 or edges.size != partners.size:
            raise DecodeError(f"{edges.size} en edges against {partners.size} en_b edges")
        skew = partners - edges
        if np.any(np.abs(skew) > PAIRING):
            raise DecodeError("an en edge has no en_b edge beside it")
        skews.append(skew)
    return skews[0], skews[1]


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
