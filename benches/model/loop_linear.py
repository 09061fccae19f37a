#!/usr/bin/env python3
"""Linear z-domain response of the phase loop as built, from the filter's coefficients and the K2
normalisation in the RTL, with or without the path that the cancellation gain's update closes."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
F_REF = 50e6
ZERO = 48
# the code from the reading of edge k leaves at the falling edge 1.5 periods later
LATENCY = 1.5
# the divider edge follows the reference edge by the TDC target, so the phase is sampled that much later
TARGET_S = 1.9e-9
GAIN_ERRORS = (-0.2, 0.0, 0.25)
BANDWIDTH_LIMITS_HZ = (0.75e6, 1.25e6)
PEAKING_LIMIT_DB = 2.0

# gain update g += 2^-6 sign(e_q(k) - e_q(k-1)) G (phi(k) - phi(k-1)) with G = g rounded down to a
# power of two, or on e_q and phi themselves as before
MU = 2.0 ** -6
LAWS = ("difference", "sign")
# cycles from a reading to the 1/g that the next phases are formed with: the update two cycles
# later, then a Newton step every four cycles
GAIN_DELAY = 6
# at integer N the excitation sequence gives e_q = o + 1, o, o - 1, o, with the modulator's
# offset o between -1 and 0, so sign(e_q) averages -1/2 and |e_q| at least 1/2
INTEGER_SIGN = -0.5
INTEGER_MAGNITUDE = 0.5
# and the differences run -1, -1, +1, +1
INTEGER_DIFFERENCE_SIGN = 0.0
INTEGER_DIFFERENCE_MAGNITUDE = 1.0
NOMINAL_STEP_S = 30e-12


class LoopError(Exception):
    pass


def rtl_coefficients(root=ROOT):
    """Pole a and K2 numerator in Hz from the RTL."""
    filter_text = _read(Path(root) / "rtl" / "loop_filter.sv")
    control_text = _read(Path(root) / "rtl" / "devspread_ctrl.sv")
    pole = re.search(r"localparam\s+int\s+POLE\s*=\s*(\d+)\s*;", filter_text)
    numerator = re.search(r"K2_NUMERATOR\s*=\s*\d+'d(\d+)\s*<<\s*20\s*;", control_text)
    if not pole or not numerator:
        raise LoopError("the RTL gives no POLE or K2_NUMERATOR")
    return int(pole.group(1)) / 64, float(numerator.group(1))


def _read(path):
    if not path.is_file():
        raise LoopError(f"no file {path}")
    return path.read_text()


def gain_update(n, step_s, sign=INTEGER_SIGN, magnitude=INTEGER_MAGNITUDE, target_s=TARGET_S, delay=GAIN_DELAY,
                law="sign"):
    """Parameters of the gain update's path at division ratio n and TDC step step_s: the relative
    step per update, the mean sign and mean magnitude of e_q (or of its first difference) over the
    updates, the TDC target in output periods, the delay and the law."""
    if n <= 0 or step_s <= 0:
        raise LoopError(f"division ratio {n} or TDC step {step_s} is not positive")
    if law not in LAWS:
        raise LoopError(f"no gain update law {law!r}")
    gain = 1 / (n * F_REF * step_s)
    octave = 2.0 ** np.floor(np.log2(gain))
    return {"step": MU * octave / gain, "sign": sign, "magnitude": magnitude,
            "target": target_s * n * F_REF, "delay": int(delay), "law": law}


def detector_polynomials(update):
    """phi / phi_true in powers of z^-1 with the gain update's path.

    phi = phi_true - c0 x with x = dg/g. On e_q and phi, x integrates b sign(e_q) phi, which
    averages to b (s phi - (s c0 + m) x). On first differences it integrates b (s (1 - z^-1)
    (phi_true - c0 x) - m x), so s meets phi only through its difference."""
    late = update["delay"] + 1
    step, sign, magnitude, target = update["step"], update["sign"], update["magnitude"], update["target"]
    top = _polynomial((0, 1), (1, -1), (late, step * magnitude))
    if update.get("law", "sign") == "sign":
        bottom = _polynomial((0, 1), (1, -1), (late, step * (sign * target + magnitude)))
    elif update["law"] == "difference":
        bottom = _polynomial((0, 1), (1, -1), (late, step * (sign * target + magnitude)),
                             (late + 1, -step * sign * target))
    else:
        raise LoopError(f"no gain update law {update['law']!r}")
    return top, bottom


def _polynomial(*terms):
    """Coefficients in z^-1 from (power, value) pairs."""
    size = max(power for power, _ in terms) + 1
    values = np.zeros(size)
    for power, value in terms:
        values[power] += value
    return values


def loop_polynomials(numerator_hz, pole, zero, latency=LATENCY, sample_s=TARGET_S, gain=1.0, update=None,
                     f_ref=F_REF):
    """Numerator and denominator of the open loop in powers of z^-1.

    numerator_hz is K2 Kdco, the filter's gain in DAC codes per output period times the oscillator's
    Hz per code. The code is held for a period from latency reference periods after the sample, and
    the oscillator integrates it into output cycles. With update, phi is read through the gain g:
    phi = phi_true - (c0 + e_q) dg/g, and g moves with sign(e_q) phi or with the product of their
    first differences."""
    if numerator_hz <= 0 or gain <= 0 or not 0 <= pole < 1 or zero < 0:
        raise LoopError(f"K2 Kdco {numerator_hz}, gain {gain}, pole {pole} or zero {zero} out of range")
    delay = latency - sample_s * f_ref
    if delay < 0:
        raise LoopError(f"latency {latency} is shorter than the sampling lag")
    whole = int(np.floor(delay))
    share = delay - whole

    # filter K2 (1 - a) (Kf (1 - z^-1) + 1) / ((1 - a z^-1)(1 - z^-1)), oscillator T held / (1 - z^-1)
    top = gain * numerator_hz * (1 - pole) / f_ref * np.convolve(
        _polynomial((0, zero + 1), (1, -zero)), _polynomial((whole + 1, 1 - share), (whole + 2, share)))
    bottom = np.convolve(np.convolve(_polynomial((0, 1), (1, -pole)), _polynomial((0, 1), (1, -1))),
                        _polynomial((0, 1), (1, -1)))
    top = np.concatenate([top, np.zeros(max(0, len(bottom) - len(top)))])
    if update is not None:
        detector_top, detector_bottom = detector_polynomials(update)
        top = np.convolve(top, detector_top)
        bottom = np.convolve(bottom, detector_bottom)
    return top, bottom


def _evaluate(coefficients, inverse):
    return sum(value * inverse ** power for power, value in enumerate(coefficients))


def closed_loop(freqs_hz, f_ref=F_REF, **loop):
    """Reference-to-output phase response, after checking that the closed loop is stable."""
    top, bottom = loop_polynomials(f_ref=f_ref, **loop)
    size = max(len(top), len(bottom))
    characteristic = np.pad(bottom, (0, size - len(bottom))) + np.pad(top, (0, size - len(top)))
    radius = np.max(np.abs(np.roots(np.trim_zeros(characteristic, "b"))))
    if radius >= 1:
        raise LoopError(f"the closed loop is unstable, a pole at radius {radius:.4f}")
    inverse = np.exp(-2j * np.pi * np.asarray(freqs_hz, dtype=float) / f_ref)
    open_gain = _evaluate(top, inverse) / _evaluate(bottom, inverse)
    return open_gain / (1 + open_gain)


def figures(top_hz=5e6, points=20000, **loop):
    """-3 dB point in Hz and peaking in dB of the reference-to-output response."""
    freqs = np.geomspace(top_hz / 2000, top_hz, points)
    response = 20 * np.log10(np.abs(closed_loop(freqs, **loop)))
    below = np.nonzero(response < -3.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise LoopError("the -3 dB point lies outside the frequency grid")

    # refine the crossing between the grid points around it
    low, high = freqs[below[0] - 1], freqs[below[0]]
    for _ in range(60):
        middle = np.sqrt(low * high)
        if 20 * np.log10(abs(closed_loop([middle], **loop)[0])) < -3.0:
            high = middle
        else:
            low = middle
    return float(np.sqrt(low * high)), max(0.0, float(response.max()))


def sweep(numerator_hz, pole, zero, errors=GAIN_ERRORS, **options):
    """(gain error, -3 dB point, peaking) at each loop-gain error."""
    return [(error, *figures(numerator_hz=numerator_hz, pole=pole, zero=zero, gain=1 + error, **options))
            for error in errors]


def worst(rows):
    """Largest peaking and the -3 dB points lowest and highest over the rows."""
    if not rows:
        raise LoopError("no rows to take the worst of")
    return max(row[2] for row in rows), min(row[1] for row in rows), max(row[1] for row in rows)


def report(label, rows):
    for error, corner, peaking in rows:
        print(f"{label} gain {error:+.0%}: bw_mhz = {corner / 1e6:.4f}, peaking_db = {peaking:.3f}")
    peaking, lowest, highest = worst(rows)
    held = BANDWIDTH_LIMITS_HZ[0] <= lowest and highest <= BANDWIDTH_LIMITS_HZ[1] and peaking < PEAKING_LIMIT_DB
    print(f"{label} worst: bw_mhz {lowest / 1e6:.4f} to {highest / 1e6:.4f}, peaking_db {peaking:.3f}, "
          f"{'within' if held else 'outside'} 0.75 to 1.25 MHz and 2 dB")
    return held


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pole", type=float, help="pole a, default from the RTL")
    parser.add_argument("--zero", type=float, default=ZERO, help="proportional gain Kf")
    parser.add_argument("--numerator", type=float, help="K2 Kdco in Hz, default from the RTL")
    parser.add_argument("--latency", type=float, default=LATENCY, help="reference periods from the edge to the code")
    parser.add_argument("--target-ns", type=float, default=TARGET_S * 1e9, help="divider edge after the reference")
    parser.add_argument("--gain", type=float, action="append", help="loop-gain error, repeatable")
    parser.add_argument("--n", type=float, default=24.0, help="division ratio for the gain update's path")
    parser.add_argument("--tdc-ps", type=float, default=NOMINAL_STEP_S * 1e12, help="TDC step")
    parser.add_argument("--sign", type=float, default=INTEGER_SIGN, help="mean sign(e_q) over the updates")
    parser.add_argument("--difference-sign", type=float, default=INTEGER_DIFFERENCE_SIGN,
                        help="mean sign of e_q's first difference over the updates")
    args = parser.parse_args(argv)

    try:
        pole, numerator = rtl_coefficients()
        pole = pole if args.pole is None else args.pole
        numerator = numerator if args.numerator is None else args.numerator
        errors = tuple(args.gain) if args.gain else GAIN_ERRORS
        options = {"latency": args.latency, "sample_s": args.target_ns * 1e-9}
        update = gain_update(args.n, args.tdc_ps * 1e-12, sign=args.sign, target_s=args.target_ns * 1e-9)
        difference = gain_update(args.n, args.tdc_ps * 1e-12, sign=args.difference_sign,
                                 magnitude=INTEGER_DIFFERENCE_MAGNITUDE, target_s=args.target_ns * 1e-9,
                                 law="difference")
        plain = sweep(numerator, pole, args.zero, errors, **options)
        updated = sweep(numerator, pole, args.zero, errors, update=update, **options)
        differenced = sweep(numerator, pole, args.zero, errors, update=difference, **options)
    except LoopError as error:
        print(f"loop_linear: {error}", file=sys.stderr)
        return 1

    print(f"linear loop: a {pole:g}, Kf {args.zero:g}, K2 Kdco {numerator:g} Hz, code {args.latency:g} periods "
          f"after the edge, divider {args.target_ns:g} ns after the reference")
    held = report("filter", plain)
    print(f"gain update at N {args.n:g}, {args.tdc_ps:g} ps step: relative step {update['step']:.5f}, "
          f"mean sign {update['sign']:g}, target {update['target']:.3f} periods, {update['delay']} cycles late")
    report("with gain update", updated)
    print(f"gain update on first differences: mean sign {difference['sign']:g}, "
          f"mean magnitude {difference['magnitude']:g}")
    report("with differences", differenced)
    return 0 if held else 2


if __name__ == "__main__":
    sys.exit(main())
