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
# a change of the count later than this after a stop counts as a change in the hold
# output edges up to this long after a stop still belong to that window's reading
SETTLE_SPAN = 2e-9


class DecodeError(ValueError):
    pass


def crossings(t, v, level, rising=True):
    above = v > level
    idx = np.where((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def switch_traces(t, en, en_b, vdd, vth_n, vth_p):
    """Checked traces of en and en_b, and the level at which en_b turns the pmos switches."""
    t, en, en_b = (np.asarray(x, dtype=float) for x in (t, en, en_b))
    if t.ndim != 1 or t.shape != en.shape or t.shape != en_b.shape or t.size < 3:
        raise DecodeError("en and en_b traces do not match their time axis")
    if not 0 < vth_n < vdd or not 0 < abs(vth_p) < vdd:
        raise DecodeError(f"switch thresholds {vth_n}, {vth_p} do not fit within {vdd} V")
    return t, en, en_b, vdd - abs(vth_p)


def enable_skew(t, en, en_b, vdd, vth_n, vth_p):
    """Time by which en_b trails en at the switch thresholds, at every start and at every stop.

    en turns the nmos switches on as it rises through vth_n, and en_b the pmos switches as it falls
    through vdd - |vth_p|; at a stop the same levels are crossed the other way. Returns the start
    and stop skews in seconds; every en edge must have exactly one en_b partner.
    """
    t, en, en_b, level_p = switch_traces(t, en, en_b, vdd, vth_n, vth_p)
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


def window_edges(t, en, vdd):
    """Mid-rail rise and fall of en for every window, in order; each rise must have its fall before the next rise."""
    t, en = (np.asarray(x, dtype=float) for x in (t, en))
    if t.ndim != 1 or t.shape != en.shape or t.size < 3 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(en)):
        raise DecodeError("en does not match its time axis")
    rises = crossings(t, en, vdd / 2)
    falls = crossings(t, en, vdd / 2, rising=False)
    if rises.size == 0 or rises.size != falls.size or np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise DecodeError(f"{rises.size} rises and {falls.size} falls of en do not pair into windows")
    return rises, falls


def on_time_difference(t, en, en_b, vdd, vth_n, vth_p):
    """On-time of the nmos switches less that of the pmos switches, for every window, in seconds.

    The nmos switches conduct while en is above vth_n and the pmos switches while en_b is below
    vdd - |vth_p|. The difference equals the start skew less the stop skew of enable_skew. A shift
    common to both on-times moves every reading alike and is a code offset. The difference is not:
    for its length only one kind of edge moves in the ring, so the phase that a window adds depends
    on which edge was in flight at the stop, and the error enters each reading once, unshaped.
    """
    t, en, en_b, level_p = switch_traces(t, en, en_b, vdd, vth_n, vth_p)
    n_on = crossings(t, en, vth_n)
    n_off = crossings(t, en, vth_n, rising=False)
    p_on = crossings(t, en_b, level_p, rising=False)
    p_off = crossings(t, en_b, level_p)
    if n_on.size == 0 or not n_on.size == n_off.size == p_on.size == p_off.size:
        raise DecodeError(f"{n_on.size} and {n_off.size} en edges against {p_on.size} and {p_off.size} en_b edges")
    if np.any(n_off <= n_on) or np.any(p_off <= p_on):
        raise DecodeError("a switch turns off before it turns on")
    if np.any(np.abs(p_on - n_on) > PAIRING) or np.any(np.abs(p_off - n_off) > PAIRING):
        raise DecodeError("an en edge has no en_b edge beside it")
    return (n_off - n_on) - (p_off - p_on)


def read_timing(t, en, ref_clk, read_clk, outputs, vdd, span=SETTLE_SPAN):
    """Latest end of a window after its reference edge, least time from a settled reading to its read, longest settling.

    A window ends where en falls through mid-rail, and its reference edge is the last mid-rail rise of
    ref_clk before that. Its reading has settled at the last mid-rail crossing of any output from the
    window's start to span after its end, or at its end if no output moves later, and it is read at
    the first rise of read_clk after the reference edge. Returns the latest end, the least margin and
    the longest time from a window's end to its settled reading, in seconds; a margin is negative when
    the reading still moves after its read.
    """
    rises, falls = window_edges(t, en, vdd)
    t = np.asarray(t, dtype=float)
    refs = crossings(t, np.asarray(ref_clk, dtype=float), vdd / 2)
    reads = crossings(t, np.asarray(read_clk, dtype=float), vdd / 2)
    if not outputs or any(np.shape(v) != t.shape for v in outputs):
        raise DecodeError("the outputs do not match the time axis")
    edges = np.sort(np.concatenate([crossings(t, np.asarray(v, dtype=float), vdd / 2, r) for v in outputs for r in (True, False)]))
    ends, margins, settling = [], [], []
    for k, (rise, fall) in enumerate(zip(rises, falls)):
        before = refs[refs < fall]
        if before.size == 0:
            raise DecodeError(f"window {k} ends before the first reference edge")
        after = reads[reads > before[-1]]
        if after.size == 0:
            raise DecodeError(f"window {k} has no read edge")
        limit = fall + span if k + 1 == rises.size else min(fall + span, rises[k + 1])
        moving = edges[(edges >= rise) & (edges <= limit)]
        settled = max(fall, moving[-1]) if moving.size else fall
        ends.append(fall - before[-1])
        margins.append(after[0] - settled)
        settling.append(settled - fall)
    return max(ends), min(margins), max(settling)


def hold_changes(t, en, read_clk, outputs, vdd):
    """Mid-rail crossings of the outputs from the read after each window to the start of the next.

    The count ripples on for up to 1.6 ns after a stop at ss, and the read margin covers that, so the
    hold starts at the read, where the logic has taken the state that the next window must start from.
    """
    rises, falls = window_edges(t, en, vdd)
    t = np.asarray(t, dtype=float)
    if not outputs or any(np.shape(v) != t.shape for v in outputs) or np.shape(read_clk) != t.shape:
        raise DecodeError("the outputs do not match the time axis")
    reads = crossings(t, np.asarray(read_clk, dtype=float), vdd / 2)
    starts = np.append(rises[1:], t[-1])
    holds = []
    for fall, start in zip(falls, starts):
        taken = reads[(reads > fall) & (reads < start)]
        if taken.size == 0:
            raise DecodeError(f"no read between the stop at {fall * 1e9:.2f} ns and the next start")
        holds.append((taken[0], start))
    count = 0
    for v in outputs:
        for rising in (True, False):
            edges = crossings(t, np.asarray(v, dtype=float), vdd / 2, rising)
            count += sum(int(((edges > read) & (edges < start)).sum()) for read, start in holds)
    return count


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
