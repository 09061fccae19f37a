#!/usr/bin/env python3
"""Closed-loop response from reference phase to output phase, measured on the model."""

import argparse
import os
import subprocess
import sys

import numpy as np

REFERENCE_PERIOD_PS = 20000.0
COLUMNS = ("cycle", "ref_offset_ps", "lock", "oscillator_edges", "oscillator_edge_ps")


def read_trace(path):
    """Columns of a model trace as float arrays, keyed by name."""
    with open(path) as handle:
        header = handle.readline().split()
        missing = [name for name in COLUMNS if name not in header]
        if missing:
            raise ValueError(f"{path}: trace lacks columns {missing}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(fields[header.index(name)]) for name in COLUMNS])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
    if not rows:
        raise ValueError(f"{path}: trace holds no cycles")
    table = np.array(rows)
    return {name: table[:, i] for i, name in enumerate(COLUMNS)}


def output_phase_ps(trace, frequency_hz):
    """Time deviation of the oscillator edge just before each reference edge."""
    period_ps = 1.0e12 / frequency_hz
    return trace["oscillator_edge_ps"] - trace["oscillator_edges"] * period_ps


def tone_response(reference_ps, output_ps, tone_hz):
    """Complex ratio of output to reference phase at one tone, by correlation over whole tone periods."""
    reference_ps = np.asarray(reference_ps, dtype=float)
    output_ps = np.asarray(output_ps, dtype=float)
    if reference_ps.shape != output_ps.shape or reference_ps.ndim != 1:
        raise ValueError("reference and output must be one-dimensional and of equal length")
    cycles_per_tone = 1.0 / (tone_hz * REFERENCE_PERIOD_PS * 1.0e-12)
    whole = int(np.floor(len(reference_ps) / cycles_per_tone) * cycles_per_tone)
    if whole < cycles_per_tone or whole < 16:
        raise ValueError(f"fewer than one period of {tone_hz:g} Hz in {len(reference_ps)} cycles")
    k = np.arange(whole)
    basis = np.exp(-2j * np.pi * tone_hz * k * REFERENCE_PERIOD_PS * 1.0e-12)
    design = np.column_stack([np.ones(whole), k])

    # a residual frequency offset would leak into the tone as a ramp
    def detrended(values):
        values = values[:whole]
        fit, *_ = np.linalg.lstsq(design, values, rcond=None)
        return values - design @ fit

    reference_tone = np.sum(detrended(reference_ps) * basis)
    if abs(reference_tone) == 0.0:
        raise ValueError("the reference carries no tone")
    return np.sum(detrended(output_ps) * basis) / reference_tone


def bandwidth(tones_hz, gains):
    """-3 dB point by log interpolation between the tones around it, and the peaking in dB."""
    tones_hz = np.asarray(tones_hz, dtype=float)
    gains_db = 20.0 * np.log10(np.abs(np.asarray(gains)))
    if len(tones_hz) < 2 or np.any(np.diff(tones_hz) <= 0):
        raise ValueError("tones must rise and be at least two")
    below = np.nonzero(gains_db < -3.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the -3 dB point is not bracketed by the tones")
    i = below[0]
    share = (gains_db[i - 1] + 3.0) / (gains_db[i - 1] - gains_db[i])
    corner = np.exp(np.log(tones_hz[i - 1]) + share * np.log(tones_hz[i] / tones_hz[i - 1]))
    return corner, max(0.0, float(np.max(gains_db)))


def run_tone(simulation, folder, divide_ratio, tone_hz, amplitude_ps, start_us, run_us, loop_gain=1.0):
    trace = os.path.join(folder, f"n{divide_ratio:g}_gain{loop_gain:g}_tone_{tone_hz / 1e6:.3f}MHz.trace")
    command = ["vvp", "-n", simulation, "+case=response", f"+response_n={divide_ratio}", f"+run_us={run_us}",
               f"+ref_modulation_ps={amplitude_ps}", f"+ref_modulation_hz={tone_hz}",
               f"+ref_modulation_at_ns={start_us * 1000.0}", f"+loop_gain={loop_gain}", f"+trace={trace}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "case response:" not in result.stdout:
        raise RuntimeError(f"tone {tone_hz:g} Hz did not run:\n{result.stdout}{result.stderr}")
    return trace


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("simulation", help="compiled logic bench (vvp)")
    parser.add_argument("folder", help="run folder for the traces")
    parser.add_argument("--divide-ratio", type=int, default=24, help="integer N, spread off")
    parser.add_argument("--deviation-hz", type=float, default=3.0e6,
                        help="peak output frequency deviation that sets each tone's amplitude")
    parser.add_argument("--lock-us", type=float, default=10.0, help="time allowed for lock before the tone")
    parser.add_argument("--settle-us", type=float, default=5.0, help="time allowed after the tone starts")
    parser.add_argument("--tones-mhz", default="0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9,1.0,1.1,1.2,1.4,1.6,2.0,3.0")
    parser.add_argument("--gain-error", type=float, default=0.0,
                        help="loop-gain error as a fraction, made by storing the oscillator gain too low")
    arguments = parser.parse_args()
    if not -0.5 < arguments.gain_error < 1.0:
        raise ValueError(f"gain error {arguments.gain_error} is outside -0.5 to 1")

    frequency_hz = arguments.divide_ratio * 50.0e6
    tones = [float(value) * 1e6 for value in arguments.tones_mhz.split(",")]
    gains = []
    os.makedirs(arguments.folder, exist_ok=True)
    for tone in tones:
        # The DAC step is a sizeable share of a small tone's frequency swing, so
        # every tone is given the same frequency deviation to keep the loop linear.
        amplitude_ps = arguments.deviation_hz / (2.0 * np.pi * tone * frequency_hz) * 1.0e12
        measured_us = max(20.0, 8.0e6 / tone)
        path = run_tone(arguments.simulation, arguments.folder, arguments.divide_ratio, tone, amplitude_ps,
                        arguments.lock_us,
                        arguments.lock_us + arguments.settle_us + measured_us, 1.0 + arguments.gain_error)
        trace = read_trace(path)
        tone_start = int(arguments.lock_us * 1e6 / REFERENCE_PERIOD_PS)
        if trace["lock"][tone_start - 1] != 1:
            raise RuntimeError(f"tone {tone:g} Hz: no lock before the tone")
        start = int((arguments.lock_us + arguments.settle_us) * 1e6 / REFERENCE_PERIOD_PS)
        gain = tone_response(trace["ref_offset_ps"][start:], output_phase_ps(trace, frequency_hz)[start:], tone)
        gains.append(gain)
        print(f"tone {tone / 1e6:.3f} MHz: {20 * np.log10(abs(gain)):+.2f} dB, {np.degrees(np.angle(gain)):+.1f} deg")
    corner, peaking = bandwidth(tones, gains)
    print(f"loop_gain_error_pct = {100 * arguments.gain_error:+.0f}")
    print(f"bw_mhz = {corner / 1e6:.3f}")
    print(f"peaking_db = {peaking:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"logic_response: {error}", file=sys.stderr)
        sys.exit(1)
