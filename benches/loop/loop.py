#!/usr/bin/env python3
"""Closed-loop bench of devspread at one corner.

Run by signoff as a command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and
SIGNOFF_VDD come from the environment. Every figure line names the run that made it.
"""

import csv
import json
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]

from fits import (BYPASS_OFF, FIRST_SETTLE, MAX_STEP, N_MEAN, T_REF, WINDOW_TARGET, BenchError,  # noqa: E402
                  Corner, counter_start, logic_buffer, prelude, reference_lines, reference_pwl, run_spice, segments,
                  start_lines, stepped_source, tdc_codes, tdc_deck, tdc_line)
from measure import lock, waveform  # noqa: E402

F_TARGET = 1.2e9
PHASE_STEP = 400e-12
COSIM = ROOT / "build" / "cosim" / "devspread_cosim.so"
STAND_IN = ROOT / "benches" / "loop" / "dco_divider_stand_in.v"

# the logic's start sequence (stored calibration, two serial divisions) takes this many falling edges
START_EDGES = 41
PRECLOCK_START = 1e-9
PRECLOCK_PERIOD = 0.5e-9

# oscillator fit: the band choice needs less precision than the curve, whose runs wait out the
# ring's start-up tail (1.2% from 15 to 35 ns and 0.25% more from 50 to 110 ns at ss)
CURVE_SETTLE = 110e-9
BAND_SETTLE = 5e-9
BAND_MEASURE = 10e-9
CURVE_MEASURE = 20e-9
FIRST_EDGE = 45e-9

# settling run, in reference cycles after the first analog edge: the step once the loop has its first
# reading, the run stopped a 32-cycle lock window and four rows of log latency after the lock flag
# rises, or at SETTLE_CYCLES
SETTLE_CYCLES = 110
AFTER_LOCK_CYCLES = 36
LOCK_WINDOW = 32
STEP_CYCLE = 3
LOCK_CYCLES = 16

# the triangle's first half: 0.5% of N down over 800 reference cycles
SPREAD_DEPTH = 0.005
SPREAD_HALF = 800

# transistor run: the divider edge it aligns to comes after the digital start edges and the
# oscillator's start-up tail, and the first reference edge, the start sequence's last, follows that
# divider edge by CLOSE_AFTER. Its twelve logged cycles, nine after the step, put the model with its loop
# opened, or its gain doubled or halved, at 30% or more on the recorded tt run, where five cycles after
# the step left the opened loop at 16%.
TRANSISTOR_CYCLES = 14
ALIGN_AFTER = 104e-9
CLOSE_AFTER = 0.5e-9

# the step's correction is judged over the cycles after the first one that it can move
LENGTHEN_CYCLES = 4
STEP_MODEL = ROOT / "benches" / "loop" / "step_model.sv"
MODEL_SOURCES = [ROOT / "model" / name for name in ("oscillator_model.sv", "divider_model.sv", "tdc_model.sv")]


# oscillator fit
def segment_bounds(count, measure=CURVE_MEASURE, first=FIRST_SETTLE):
    return segments(count, first, BAND_SETTLE, measure)


def oscillator_deck(corner, settings, measure, separate=False):
    """Oscillator with its loads, started from ring initial conditions. It steps through the
    (band, code) settings, one segment each, or with separate, runs each setting from its own
    operating point."""
    bounds = segment_bounds(1 if separate else len(settings), measure, CURVE_SETTLE if separate else FIRST_SETTLE)
    vdd = corner.vdd
    lines = prelude(corner, "oscillator at " + ", ".join(f"band {b} code {c}" for b, c in settings),
                    ["dco", "divider"])
    for bit in range(10):
        levels = [vdd if (code >> bit) & 1 else 0.0 for _, code in settings]
        source = f"vc{bit} c{bit}_src 0 {levels[0]:g}" if separate else \
            stepped_source(f"vc{bit}", f"c{bit}_src", vdd, levels, bounds)
        lines += [source, logic_buffer(f"c{bit}_src", f"c{bit}")]
    for bit in range(4):
        levels = [vdd if (band >> bit) & 1 else 0.0 for band, _ in settings]
        lines += [stepped_source(f"vb{bit}", f"b{bit}_src", vdd, levels, bounds),
                  logic_buffer(f"b{bit}_src", f"b{bit}")]
    for bit in range(5):
        level = vdd if (int(N_MEAN) >> bit) & 1 else 0.0
        lines += [f"vp{bit} p{bit}_src 0 {level}", logic_buffer(f"p{bit}_src", f"p_in{bit}")]
    lines += [
        # the bypass as the logic drives it in a stored-calibration start: on through the operating
        # point, off at its first start edges; the filter then holds vbp far longer than any run
        f"vbyp byp_src 0 pwl(0 {vdd:g} {BYPASS_OFF:.3e} {vdd:g} {BYPASS_OFF + 50e-12:.3e} 0)",
        logic_buffer("byp_src", "byp"),
        "xdco " + " ".join(f"c{b}" for b in range(10)) + " " + " ".join(f"b{b}" for b in range(4))
        + " byp osc vdd vss dco",
        "xdiv osc " + " ".join(f"p_in{b}" for b in range(5)) + " div vdd vss divider",
        "xbuf osc clk_out vdd vss clk_buffer",
        "ctree clk_out 0 0.5p",
        "xpre osc mon_clk vdd vss mon_prescaler",
    ]
    analysis = [f"tran {MAX_STEP:.3e} {bounds[-1][2]:.4e} 0 {MAX_STEP:.3e}", "wrdata osc0.txt v(osc) v(div)"]
    if separate:
        # alter and a new tran keep the parsed netlist, which costs about 40 s a run
        for k, ((_, code), (_, previous)) in enumerate(zip(settings[1:], settings), start=1):
            analysis += [f"alter vc{bit} = {vdd if (code >> bit) & 1 else 0.0:g}"
                         for bit in range(10) if (code ^ previous) >> bit & 1]
            analysis += [f"tran {MAX_STEP:.3e} {bounds[-1][2]:.4e} 0 {MAX_STEP:.3e}",
                         f"wrdata osc{k}.txt v(osc) v(div)"]
    return lines + start_lines("xdco", analysis)


def segment_figures(t, osc, div, vdd, settings, measure=CURVE_MEASURE, first=FIRST_SETTLE):
    """Frequency and divider delay (last oscillator edge to divider edge) in each segment. The delay
    is a property of the retiming flop, so every divider edge after the ring's start counts."""
    half = vdd / 2
    osc_rises = waveform.crossings(t, osc, half, "rise")
    div_rises = waveform.crossings(t, div, half, "rise")
    figures = []
    for (band, code), (start, begin, end) in zip(settings, segment_bounds(len(settings), measure, first)):
        rises = osc_rises[(osc_rises > begin) & (osc_rises <= end)]
        if len(rises) < 4:
            raise BenchError(f"oscillator at band {band} code {code} gave {len(rises)} edges")
        delays = []
        for edge in div_rises[(div_rises > max(start, first)) & (div_rises <= end)]:
            before = osc_rises[osc_rises < edge]
            if len(before):
                delays.append(edge - before[-1])
        figures.append(((len(rises) - 1) / (rises[-1] - rises[0]), float(np.median(delays)) if delays else None))
    return figures


def measure_oscillator(corner, settings, name, measure=CURVE_MEASURE, separate=False):
    folder, _, _ = run_spice(corner, name, oscillator_deck(corner, settings, measure, separate))
    if not separate:
        t, traces = waveform.load_wrdata(folder / "osc0.txt", ["osc", "div"])
        return segment_figures(t, traces["osc"], traces["div"], corner.vdd, settings, measure, FIRST_SETTLE)
    figures = []
    for k, setting in enumerate(settings):
        t, traces = waveform.load_wrdata(folder / f"osc{k}.txt", ["osc", "div"])
        figures += segment_figures(t, traces["osc"], traces["div"], corner.vdd, [setting], measure, CURVE_SETTLE)
    return figures


def choose_band(frequencies_of, target):
    """Band nearest the target at mid-code: the two end bands give a log-linear guess, then the guess
    and its two neighbours are measured. frequencies_of(bands) runs one measurement of those bands."""
    measured = dict(zip((0, 15), frequencies_of([0, 15])))
    slope = math.log(measured[15] / measured[0]) / 15
    if slope == 0:
        raise BenchError("bands 0 and 15 run at the same frequency")
    guess = max(0, min(15, int(round(math.log(target / measured[0]) / slope))))
    near = [band for band in (guess - 1, guess, guess + 1) if 0 <= band <= 15 and band not in measured]
    if near:
        measured.update(zip(near, frequencies_of(near)))
    return min(measured, key=lambda b: abs(measured[b] - target)), measured


def fit_oscillator(corner, measure=None):
    """Band nearest the spread's centre at mid-code, then the band's curve, as the sequencer would.
    The stored code is the one for the top of the triangle, where the spread starts.
    measure(settings, name, window, separate) gives the frequency and divider delay at each (band, code).

    The band choice steps the band inside one run. Each code of the curve starts from its own
    operating point, because a large code step kicks vbp through the DAC's source gates and its
    filter holds the kick far longer than a run (768 codes read 1.2% slow 5 ns after the step)."""
    measure = measure or (lambda settings, name, window, separate:
                          measure_oscillator(corner, settings, name, window, separate))
    runs = []

    def mid_frequencies(bands):
        runs.append(bands)
        found = measure([(band, 512) for band in bands], "osc_bands_" + "_".join(map(str, bands)),
                        BAND_MEASURE, False)
        return [frequency for frequency, _ in found]

    band, mid_codes = choose_band(mid_frequencies, F_TARGET * (1 - 0.0025))

    codes = [128, 512, 896]
    runs.append([band] * len(codes))
    curve = measure([(band, code) for code in codes], f"osc_curve_b{band}", CURVE_MEASURE, True)
    frequencies = np.array([f for f, _ in curve])
    delays = [d for _, d in curve if d is not None]
    if not delays:
        raise BenchError("divider gave no edge in the oscillator fit")
    coefficients = np.polyfit(codes, frequencies, 2)
    kdco = (frequencies[2] - frequencies[0]) / (codes[2] - codes[0])
    if kdco <= 0:
        raise BenchError(f"oscillator gain {kdco:.3g} Hz/LSB is not positive in band {band}")
    roots = np.roots(coefficients - np.array([0, 0, F_TARGET]))
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and -50 <= r.real <= 1073]
    if not real:
        raise BenchError(f"band {band} does not reach {F_TARGET / 1e9:.4f} GHz "
                         f"({frequencies[0] / 1e9:.4f} to {frequencies[2] / 1e9:.4f} GHz at codes 128 to 896)")
    code = int(round(min(real, key=lambda r: abs(r - 512))))
    return {
        "band": band,
        "code": max(0, min(1023, code)),
        "kdco": kdco,
        "poly": coefficients,
        "divider_delay": float(np.median(delays)),
        "mid_codes": mid_codes,
        "curve": dict(zip(codes, frequencies)),
        "runs": len(runs),
        "settings": sum(map(len, runs)),
    }


# tdc fit
def fit_tdc(corner):
    # the ring leaves its power-up state in the first windows, which only set the held state; every
    # window stays above the dead zone and the bend of the code above it (0.5 ns at the TDC), and
    # below the over-range timer, which ends windows at 4.65 ns at ff
    warmup = 4
    windows = [2.0e-9] * warmup + [1.5e-9 + 0.2e-9 * k for k in range(13)]
    sources = 5e-9 + np.arange(len(windows)) * T_REF
    stop = 5e-9 + (len(windows) - 1 + 0.8) * T_REF
    folder, _, _ = run_spice(corner, "tdc_fit", tdc_deck(corner, windows, stop))
    names = ["ref_clk", "div"] + [f"s{k}" for k in range(15)] + [f"q{k}" for k in range(5)] + ["sign", "over"]
    t, traces = waveform.load_wrdata(folder / "tdc.txt", names)
    leads, codes = tdc_codes(t, traces, corner.vdd, windows, sources, warmup)
    return dict(tdc_line(leads, codes), codes=codes, windows=windows)


# logic in the loop
def preclock_lines(vdd, edges):
    """The logic's start sequence depends on nothing analog, so its edges are clocked through at 2 GHz
    from a digital source before the reference arrives. Only the logic sees these edges."""
    points = [(0.0, 0.0)]
    for k in range(edges):
        rise = PRECLOCK_START + k * PRECLOCK_PERIOD
        points += [(rise, 0.0), (rise + 20e-12, vdd), (rise + PRECLOCK_PERIOD / 2, vdd),
                   (rise + PRECLOCK_PERIOD / 2 + 20e-12, 0.0)]
    pwl = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return [f"vpre pre_src 0 pwl({pwl})", "apre [pre_src] [pre_clk] to_logic",
            "aclock [ref_analog pre_clk] ref_logic clock_or",
            ".model clock_or d_or(rise_delay=1p fall_delay=1p)"]


def cosim_lines(vdd, start_edges=START_EDGES):
    """The RTL in d_cosim: one input vector and one output vector, most significant bit first.
    start_edges of the start sequence come from the digital source, the rest from the reference."""
    din = (["over", "sign"] + [f"q{k}" for k in reversed(range(5))]
           + [f"s{k}" for k in reversed(range(15))] + ["rst_n", "ref_logic"])
    dout = (["lol_d", "lock_d", "byp_d"] + [f"mod{k}_d" for k in reversed(range(5))]
            + [f"band{k}_d" for k in reversed(range(4))] + [f"code{k}_d" for k in reversed(range(10))])
    return [
        logic_buffer("ref_clk", "ref_clk_logic"),
        "aref [ref_clk_logic] [ref_analog] to_logic",
        "atdc [" + " ".join(f"s{k}" for k in range(15)) + " " + " ".join(f"q{k}" for k in range(5))
        + " sign over] [" + " ".join(f"s{k}_d" for k in range(15)) + " "
        + " ".join(f"q{k}_d" for k in range(5)) + " sign_d over_d] to_logic",
        "arst [rst_src] [rst_n] to_logic",
        f".model to_logic adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p",
        "acore [" + " ".join(n if n in ("rst_n", "ref_logic") else n + "_d" for n in din) + "] ["
        + " ".join(dout) + "] devspread_logic",
        f".model devspread_logic d_cosim simulation=\"{COSIM}\" delay=1p",
        f".model to_analog dac_bridge out_low=0 out_high={vdd:g} t_rise=50p t_fall=50p",
    ] + preclock_lines(vdd, start_edges)


def write_config(folder, calibration, tdc):
    t_out = 1.0 / F_TARGET
    g = t_out / tdc["step"]
    entries = {
        "n": N_MEAN,
        "spread": 1,
        "band": calibration["band"],
        "code": calibration["code"],
        "g": g,
        "kdco_hz": calibration["kdco"],
        "c0_periods": WINDOW_TARGET / t_out,
        "lock_cycles": LOCK_CYCLES,
        "bias_wait_cycles": 0,
        # the fitted gain is the one a settled lock would have stored
        "g_settled": 1,
    }
    (folder / "cosim_config.txt").write_text("".join(f"{k} {v}\n" for k, v in entries.items()))
    return entries


def settling_deck(corner, stand_in_vvp):
    vdd = corner.vdd
    stop = FIRST_EDGE + (SETTLE_CYCLES + 0.8) * T_REF
    # with klu this deck took three times the Newton iterations and twice the time of the default solver
    lines = prelude(corner, "settling run: transistor receiver and tdc, behavioural oscillator and divider",
                    ["tdc"], klu=False)
    lines += reference_lines(vdd, SETTLE_CYCLES + 1, FIRST_EDGE, STEP_CYCLE, PHASE_STEP)
    outputs = " ".join(f"s{k}" for k in range(15)) + " " + " ".join(f"q{k}" for k in range(5))
    lines += [
        "xrx ref_in ref_clk vdd vss ref_receiver",
        f"xtdc ref_clk div {outputs} sign over vdd vss tdc",
        counter_start("xtdc"),
        f"vrst rst_src 0 pwl(0 0 0.5n 0 0.6n {vdd:g})",
    ]
    lines += cosim_lines(vdd)
    lines += [
        "astand [" + " ".join(f"band{k}_d" for k in reversed(range(4))) + " "
        + " ".join(f"code{k}_d" for k in reversed(range(10))) + " "
        + " ".join(f"mod{k}_d" for k in reversed(range(5))) + "] [div_d] stand_in",
        # a second co-simulation needs its own irreversible index, or ngspice crashes
        f".model stand_in d_cosim simulation=\"ivlng\" sim_args=[\"{stand_in_vvp}\"] delay=1p irreversible=2",
        "adiv [div_d] [div_drive] to_analog",
        logic_buffer("div_drive", "div"),
        "alock [lock_d] [lock_a] to_analog",
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        "save v(ref_clk) v(div) v(lock_a)",
        f"stop when v(lock_a) gt {vdd / 2:g}",
        f"tran 20p {stop:.4e} 0 100p",
        # once the flag rises, run only as long as the lock judgement needs
        "let lock_seen = time[length(time) - 1]",
        "echo \"settling_lock_seen = $&lock_seen\"",
        f"if lock_seen lt {stop - T_REF:.4e}",
        "  delete all",
        f"  let settle_end = lock_seen + {AFTER_LOCK_CYCLES * T_REF:.4e}",
        "  stop when time = $&settle_end",
        "  resume",
        "end",
        "wrdata edges.txt v(ref_clk) v(div)",
        "rusage tranpoints",
        ".endc",
    ]
    return lines


def icarus(vvp, sources, what, top=None):
    command = ["iverilog", "-g2012", "-o", str(vvp)] + (["-s", top] if top else []) + [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on the {what}: {result.stderr.strip()[-2000:]}")
    return vvp


def build_stand_in(folder):
    return icarus(folder / "stand_in.vvp", [STAND_IN], "stand-in")


def read_cosim_log(path):
    if not path.is_file():
        raise BenchError(f"the logic wrote no log at {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    needed = {"cycle", "e_q", "phi", "dac_code", "modulus", "band", "lock", "over"}
    if not rows or not needed <= set(rows[0]):
        raise BenchError(f"{path} lacks columns {sorted(needed - set(rows[0] if rows else {}))}")
    try:
        return [{key: float(row[key]) for key in needed} for row in rows]
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None


def edge_pairs(t, ref_clk, div, vdd):
    """Reference and divider edge times for each analog falling edge of ref_clk."""
    half = vdd / 2
    return pairs_of_edges(waveform.crossings(t, ref_clk, half, "rise"), waveform.crossings(t, ref_clk, half, "fall"),
                          waveform.crossings(t, div, half, "rise"))


def pairs_of_edges(ref_rises, ref_falls, div_rises):
    ref_rises, div_rises = np.asarray(ref_rises, dtype=float), np.asarray(div_rises, dtype=float)
    pairs = []
    for fall in ref_falls:
        earlier = ref_rises[ref_rises < fall]
        if not len(earlier):
            pairs.append((None, None))
            continue
        t_ref = earlier[-1]
        near = div_rises[np.abs(div_rises - t_ref) < T_REF / 2]
        pairs.append((t_ref, near[np.argmin(np.abs(near - t_ref))] if len(near) else None))
    return pairs


def analog_index(row):
    """Analog reference cycle of a log row: the logic's first edges come from the start clock."""
    return int(row["cycle"]) - START_EDGES


def write_loop_log(path, rows, pairs):
    written = 0
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["cycle", "t_ref", "t_div", "e_q", "lock", "dac_code", "phi"])
        for row in rows:
            index = analog_index(row)
            if index < 0 or index >= len(pairs):
                continue
            t_ref, t_div = pairs[index]
            if t_ref is None or t_div is None:
                raise BenchError(f"cycle {index}: no divider edge within half a reference period")
            out.writerow([index, f"{t_ref:.12e}", f"{t_div:.12e}", row["e_q"], int(row["lock"]),
                          int(row["dac_code"]), row["phi"]])
            written += 1
    return written


def run_settling(corner, calibration, tdc):
    folder = corner.folder / "settling"
    folder.mkdir(parents=True, exist_ok=True)
    vvp = build_stand_in(folder)
    config = write_config(folder, calibration, tdc)
    f0, f1, f2 = calibration["poly"][2], calibration["poly"][1], calibration["poly"][0]
    t_out = 1.0 / (f0 + f1 * config["code"] + f2 * config["code"] ** 2)
    # first divider edge at the first reference edge plus the window target; an earlier one would
    # open a window that only the next reference edge closes
    start = FIRST_EDGE + WINDOW_TARGET - calibration["divider_delay"] - int(N_MEAN) * t_out
    if start <= 0:
        raise BenchError(f"the first reference edge at {FIRST_EDGE * 1e9:.0f} ns is too early for the stand-in")
    (folder / "stand_in.txt").write_text(
        f"{calibration['band']} {f0:.9e} {f1:.9e} {f2:.9e} {calibration['divider_delay'] * 1e12:.3f} "
        f"4000 {start * 1e12:.3f} {int(N_MEAN)}\n")
    _, elapsed, points = run_spice(corner, "settling", settling_deck(corner, vvp))
    text = (folder / "ngspice.log").read_text()
    reversals = [float(a) - float(b) for a, b in re.findall(
        r"time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus", text)]
    gaps = [float(gap) * 1e-12 for gap in re.findall(r"stand_in: modulus \d+ arrived ([-+.\d]+) ps after a load", text)]
    if not gaps:
        raise BenchError("the stand-in reported no modulus word")
    # a late code word moves the output phase by under a picosecond; a late modulus word is wrong
    # only where it should have reached the stand-in before a load that it missed
    latest = max(reversals, default=0.0)
    if min(gaps) <= latest:
        raise BenchError(f"a modulus word reached the stand-in {min(gaps) * 1e12:.1f} ps after a load, within "
                         f"the {latest * 1e12:.1f} ps by which an input can arrive late")
    rows = read_cosim_log(folder / "cosim_log.csv")
    t, traces = waveform.load_wrdata(folder / "edges.txt", ["ref_clk", "div"])
    last_cycle = int((t[-1] - FIRST_EDGE) / T_REF)
    if analog_index(rows[-1]) < last_cycle - 3:
        raise BenchError(f"the logic's log ends at cycle {analog_index(rows[-1])} of {last_cycle}")
    wrong_band = [row for row in rows if analog_index(row) >= 0 and row["band"] != calibration["band"]]
    if wrong_band:
        raise BenchError(f"the logic left the fitted band {calibration['band']} at cycle {wrong_band[0]['cycle']:.0f}")
    pairs = edge_pairs(t, traces["ref_clk"], traces["div"], corner.vdd)
    log_path = folder / "loop_log.csv"
    written = write_loop_log(log_path, rows, pairs)
    log = lock.read_loop_log(log_path)
    t_out_mean = 1.0 / (F_TARGET * (1 - 0.0025))
    final_code = int(rows[-1]["dac_code"])
    return {
        "locked": lock.locked(log, t_out_mean),
        "top_code": top_code([row for row in rows if analog_index(row) >= 0][-LOCK_WINDOW:],
                             calibration["kdco"]),
        "log": log_path,
        "folder": folder,
        "rows": written,
        "elapsed": elapsed,
        "points": points,
        "final_code": final_code,
        "config": config,
        "reversals": reversals,
        "closest_modulus": min(gaps),
    }


def top_code(rows, kdco):
    """The settled code moved back to the top of the triangle: the mean DAC code of the settling run's
    last rows, which dither by an LSB, plus the slope feed from the top to their mean cycle. The
    transistor run's logic starts the triangle again from the top, and at tt the last code left
    unmoved was two LSB low and drifted the phase 12.9 ps a cycle before the step."""
    if len(rows) < LOCK_WINDOW:
        raise BenchError(f"the settling run logged {len(rows)} cycles, fewer than {LOCK_WINDOW}")
    cycles = float(np.mean([analog_index(row) for row in rows]))
    if not 0 <= cycles < SPREAD_HALF or analog_index(rows[-1]) >= SPREAD_HALF:
        raise BenchError(f"the settling run ends {analog_index(rows[-1])} cycles into the triangle, "
                         f"outside its first half")
    if kdco <= 0:
        raise BenchError(f"oscillator gain {kdco:.3g} Hz/LSB is not positive")
    code = float(np.mean([row["dac_code"] for row in rows]))
    return int(round(code + cycles * F_TARGET * SPREAD_DEPTH / SPREAD_HALF / kdco))


# model on the transistor run's step
def build_step_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    sources = [STEP_MODEL] + MODEL_SOURCES + sorted((ROOT / "rtl").glob("*.sv"))
    return icarus(folder / "step_model.vvp", sources, "step model", "step_model")


def read_model_edges(path):
    """Reference rises, reference falls and divider rises in seconds, and the oscillator's segments
    (start in seconds, phase in cycles, frequency), from the model's edge file."""
    if not path.is_file():
        raise BenchError(f"the model wrote no edges at {path}")
    edges = {"ref_rise": [], "ref_fall": [], "div_rise": [], "osc_segment": []}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        width = 4 if fields and fields[0] == "osc_segment" else 2
        if len(fields) != width or fields[0] not in edges:
            raise BenchError(f"{path}:{number}: cannot read '{line}'")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise BenchError(f"{path}:{number}: cannot read '{line}'") from None
        if width == 4:
            edges["osc_segment"].append((values[0] * 1e-12, values[1], values[2]))
        else:
            edges[fields[0]].append(values[0] * 1e-12)
    missing = [name for name, found in edges.items() if not found]
    if missing:
        raise BenchError(f"{path}: no {' or '.join(missing)} lines")
    return edges


def segment_rises(segments, begin, end):
    """Rising edges of a phase-domain oscillator between two instants: edge n of a segment that
    starts at t0 with phase p0 and frequency f lies at t0 + (n - p0) / f, until the next segment."""
    rises = []
    for k, (start, phase, frequency) in enumerate(segments):
        stop = segments[k + 1][0] if k + 1 < len(segments) else end
        if frequency <= 0:
            raise BenchError(f"the model's oscillator runs at {frequency:g} Hz")
        if stop <= begin or start >= end:
            continue
        first = math.ceil(phase + (max(start, begin) - start) * frequency - 1e-9)
        last = math.floor(phase + (min(stop, end) - start) * frequency)
        rises += [start + (n - phase) / frequency for n in range(first, last + 1)]
    rises = np.array(rises)
    return rises[(rises >= begin) & (rises < end)]


def step_response(rows, ref_rises, osc_rises):
    """DAC code, phase reading and mean oscillator period of each analog cycle that has a whole
    reference period behind it."""
    periods = lock.cycle_periods(osc_rises, ref_rises)
    by_cycle = {analog_index(row): row for row in rows}
    cycles = [k for k in range(len(periods)) if k in by_cycle]
    if cycles != list(range(len(cycles))) or len(cycles) < STEP_CYCLE + LENGTHEN_CYCLES + 1:
        raise BenchError(f"the log covers cycles {cycles} of {len(periods)}")
    return {"cycle": np.array(cycles), "period": periods[:len(cycles)],
            "code": np.array([by_cycle[k]["dac_code"] for k in cycles]),
            "phi": np.array([by_cycle[k]["phi"] for k in cycles]),
            "over": np.array([by_cycle[k]["over"] for k in cycles])}


def model_table(band, code, frequency, slope, loop_gain=1.0):
    """Oscillator table whose fitted band runs at `frequency` at `code` with `slope` Hz per LSB
    there (times loop_gain); the other bands keep the model's default rows."""
    lines = []
    for b in range(16):
        if b == band:
            gain = loop_gain * slope
            low = 1.0 - gain * code / frequency
            if low <= 0:
                raise BenchError(f"a gain of {gain:.4g} Hz/LSB leaves no frequency at code 0")
            lines.append(f"{b} {frequency:.9e} {low:.12f} {gain * 1024 / frequency:.12f} 1.0")
        else:
            lines.append(f"{b} {1.75e9 / 1.08 ** b:.6e} 0.8 0.4 0.9")
    return "\n".join(lines) + "\n"


def run_step_model(folder, state, loop_gain=1.0, open_loop=False, vvp=None):
    """The model started from the transistor run's state: the stored calibration, the oscillator at
    its measured period with the fitted gain at that code and the drift that the oscillator alone
    shows there in the same cycles, the fitted divider delay and TDC step, the train's first window
    read through the TDC fit, and the same step. loop_gain scales the oscillator's gain, and open_loop
    leaves the divider on an oscillator held at the stored code."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    config = state["config"]
    (folder / "oscillator.txt").write_text(model_table(config["band"], config["code"], state["frequency"],
                                                       state["slope"], loop_gain))
    registers = {"n_target": round(config["n"] * 2 ** 24), "spread": config["spread"], "band": config["band"],
                 "code": config["code"], "gain": round(config["g"] * 2 ** 16), "gain_settled": config["g_settled"],
                 "kdco": round(config["kdco_hz"]), "c0": round(config["c0_periods"] * 4096),
                 "lock_cycles": config["lock_cycles"], "bias_wait_cycles": config["bias_wait_cycles"]}
    (folder / "tail.txt").write_text("".join(f"{shift:.9e}\n" for shift in state["tail"]))
    vvp = vvp or build_step_model(folder)
    command = ["vvp", "-n", str(vvp), "+osc_table=oscillator.txt", f"+tdc_step_ps={state['tdc_step'] * 1e12:.4f}",
               f"+divider_retime_ps={state['divider_delay'] * 1e12:.3f}", f"+lead_ps={state['lead'] * 1e12:.3f}",
               f"+preclock_ps={PRECLOCK_PERIOD * 1e12:.3f}", f"+close_after_ps={CLOSE_AFTER * 1e12:.3f}",
               f"+step_ps={PHASE_STEP * 1e12:.3f}", f"+reference_ps={T_REF * 1e12:.3f}",
               f"+step_cycle={STEP_CYCLE}", f"+cycles={state['cycles'] + 3}", f"+start_edges={START_EDGES - 1}",
               "+edges=edges.txt", "+tail=tail.txt"] + [f"+{k}={int(v)}" for k, v in registers.items()]
    command += ["+open_loop"] if open_loop else []
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "step_model: done" not in result.stdout:
        raise BenchError(f"the step model did not finish (exit {result.returncode}); see {folder / 'model.log'}")
    edges = read_model_edges(folder / "edges.txt")
    # the first reference edge closes the start sequence's window; the train follows it
    train = np.array(edges["ref_rise"][1:])
    rises = segment_rises(edges["osc_segment"], train[0] - T_REF, train[-1] + T_REF)
    rows = [row for row in read_cosim_log(folder / "cosim_log.csv") if analog_index(row) >= 0]
    response = step_response(rows, train, rises)
    return {key: value[:state["cycles"]] for key, value in response.items()}


def model_agreement(transistor, model, frequency, code, step_cycle=STEP_CYCLE):
    """Agreement of the correction from the step on: the DAC code less the stored code, and the
    oscillator period less its period at the stored code, where both runs start at `frequency`.
    The worse of the two is the figure."""
    cycles = min(len(transistor["cycle"]), len(model["cycle"]))
    if cycles < step_cycle + LENGTHEN_CYCLES + 1:
        raise BenchError(f"the runs share {cycles} cycles, too few after the step")
    after = slice(step_cycle, cycles)
    code_pct = lock.correction_agreement(transistor["code"][after] - code, model["code"][after] - code)
    period_pct = lock.correction_agreement(transistor["period"][after] - 1 / frequency,
                                           model["period"][after] - 1 / frequency)
    return {"code_pct": code_pct, "period_pct": period_pct, "agree_pct": max(code_pct, period_pct),
            "cycles_after_step": cycles - step_cycle}


# transistor run
def transistor_deck(corner, lock_lead):
    """Every analog block on transistors, the loop started in lock.

    The divider runs from power-up. Each of its edges opens a TDC window that only a reference edge
    closes, and a window that times out leaves the over-range flag set until the next one opens. The
    run pauses at the first divider edge after the digital start edges. The first reference edge,
    which is the start sequence's last, follows it by CLOSE_AFTER and closes that window while the
    logic still ignores the TDC. The next divider edge is predicted from the modulus on the divider's
    inputs and the oscillator's period, and the reference train is moved to lead it by lock_lead, which
    reads the loop's target. The train's first edge gives the logic its base reading. The first
    reference period is therefore about 17 ns, a phase jump before the loop has a reading."""
    vdd = corner.vdd
    half = vdd / 2
    run = (TRANSISTOR_CYCLES - 1 + 0.8) * T_REF
    latest = ALIGN_AFTER + 2 * T_REF + run
    lines = prelude(corner, "transistor run: every analog block on transistors, logic in d_cosim",
                    ["tdc", "dco", "divider", "devspread_analog"])
    close = reference_pwl(vdd, 1, FIRST_EDGE)
    train = reference_pwl(vdd, TRANSISTOR_CYCLES, FIRST_EDGE, STEP_CYCLE, PHASE_STEP)
    # both sources wait beyond the run until it places them
    lines += [
        f"vrefclose ref_src ref_train pwl({close}) td=1u",
        f"vrefsrc ref_train 0 pwl({train}) td=1u",
        "rref ref_src ref_in 50",
        "cpad ref_in 0 0.5p",
        f"vrst rst_src 0 pwl(0 0 0.5n 0 0.6n {vdd:g})",
    ]
    lines += cosim_lines(vdd, START_EDGES - 1)
    drives = ([(f"code{k}_d", f"c{k}") for k in range(10)] + [(f"band{k}_d", f"b{k}") for k in range(4)]
              + [(f"mod{k}_d", f"p_in{k}") for k in range(5)] + [("byp_d", "byp")])
    # the bridges give 0 at the operating point, where the logic in reset drives code 512 and the
    # bypass on, so both are held at those values until the first start edge; with the bypass off at
    # the operating point the ring ran 0.3 to 0.4% fast for the whole run at ss and ff
    lines += [f"vpor por 0 pwl(0 {vdd:g} {PRECLOCK_START:.3e} {vdd:g} {PRECLOCK_START + 50e-12:.3e} 0)"]
    for digital, pin in drives:
        if pin in ("byp", "c9"):
            lines += [f"ad_{pin} [{digital}] [{pin}_logic] to_analog",
                      f"xpor_{pin} por {pin}_logic vss vss vdd_logic vdd_logic {pin}_drive sky130_fd_sc_hd__or2_1"]
        else:
            lines += [f"ad_{pin} [{digital}] [{pin}_drive] to_analog"]
        lines += [logic_buffer(f"{pin}_drive", pin)]
    lines += [
        "xtop ref_in " + " ".join(f"c{k}" for k in range(10)) + " " + " ".join(f"b{k}" for k in range(4))
        + " byp " + " ".join(f"p_in{k}" for k in range(5)) + " ref_clk "
        + " ".join(f"s{k}" for k in range(15)) + " " + " ".join(f"q{k}" for k in range(5))
        + " sign over div clk_out mon_clk vdd vss devspread_analog",
        "ctree clk_out 0 0.5p",
        counter_start("xtop.xtdc"),
    ]
    word = " + ".join(f"{1 << k} * (v(p_in{k})[last] gt {half:g})" for k in range(5))
    # delete all also drops the saves, which the running analysis keeps
    return lines + start_lines("xtop.xdco", [
        "set xtrtol=7",
        "save v(ref_clk) v(div) v(xtop.osc) i(vdd) " + " ".join(f"v(p_in{k})" for k in range(5)),
        f"stop when time = {ALIGN_AFTER:.4e}",
        f"tran {MAX_STEP:.3e} {latest:.4e} 0 {MAX_STEP:.3e}",
        "delete all",
        "let last = length(time) - 1",
        f"if v(div)[last] gt {half:g}",
        f"  stop when v(div) lt {vdd / 4:g}",
        "  resume",
        "  delete all",
        "end",
        f"stop when v(div) gt {half:g}",
        "resume",
        "delete all",
        "let last = length(time) - 1",
        f"meas tran align_div when v(div)={half:g} rise=last",
        f"let align_word = {word}",
        f"meas tran osc_last when v(xtop.osc)={half:g} rise=last",
        "let osc_from = osc_last - 5.5n",
        f"meas tran osc_first when v(xtop.osc)={half:g} rise=1 from=$&osc_from",
        f"let osc_periods = floor((osc_last - osc_first) * {F_TARGET:.6e} + 0.5)",
        "let next_div = align_div + align_word * (osc_last - osc_first) / osc_periods",
        f"let close_shift = align_div + {CLOSE_AFTER:.4e} - {FIRST_EDGE:.4e}",
        f"let align_shift = next_div - {lock_lead:.6e} - {FIRST_EDGE:.4e}",
        "echo \"align_word = $&align_word\"",
        "echo \"align_next_div = $&next_div\"",
        "echo \"align_shift = $&align_shift\"",
        "alter @vrefclose[td] = close_shift",
        "alter @vrefsrc[td] = align_shift",
        f"let run_end = {FIRST_EDGE + run:.4e} + align_shift",
        "stop when time = $&run_end",
        "resume",
        "wrdata transistor.txt v(ref_clk) v(div) v(xtop.osc) i(vdd)"])


def prepare_transistor_folder(corner, name, calibration, tdc, code):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder, write_config(folder, dict(calibration, code=code), tdc)


def division_count_errors(rows, pairs, osc_rises):
    """Division cycles whose count of oscillator periods differs from the modulus the logic sent.

    A row's modulus leaves at the next falling edge and is counted between the divider edges of
    the two cycles after that."""
    errors, checked = 0, 0
    for row in rows:
        first = analog_index(row) + 2
        if first < 0 or first + 1 >= len(pairs) or pairs[first][1] is None or pairs[first + 1][1] is None:
            continue
        start, end = pairs[first][1], pairs[first + 1][1]
        periods = int(np.sum((osc_rises > start) & (osc_rises <= end)))
        checked += 1
        errors += int(periods != int(row["modulus"]))
    return errors, checked


def start_window(rows, ref_rises, code):
    """From the cycle before the train up to the last reference edge before the logic first moves
    the code."""
    early = [row for row in rows if analog_index(row) < 0]
    if not early or early[-1]["dac_code"] != code:
        raise BenchError(f"the logic did not hold the stored code {code} up to the train")
    moved = next((analog_index(row) for row in rows if analog_index(row) >= 0 and row["dac_code"] != code), None)
    # a row's code is the one at its logging edge, two cycles after its own
    last = len(ref_rises) - 1 if moved is None else moved + 1
    return ref_rises[0] - T_REF, ref_rises[last]


def mean_frequency(osc_rises, begin, end):
    window = osc_rises[(osc_rises >= begin) & (osc_rises < end)]
    if len(window) < 2:
        raise BenchError(f"no oscillator edges from {begin:.4e} to {end:.4e} s")
    return (len(window) - 1) / (window[-1] - window[0])


def tail_shifts(tail_rises, ref_rises, window, cycles):
    """Relative frequency of the oscillator alone at the stored code in each of the transistor run's
    cycles, against its frequency over the start window."""
    if len(tail_rises) == 0 or tail_rises[-1] < ref_rises[cycles]:
        raise BenchError(f"the oscillator tail ends before cycle {cycles - 1} of the transistor run ends")
    base = mean_frequency(tail_rises, *window)
    return [mean_frequency(tail_rises, ref_rises[k], ref_rises[k + 1]) / base - 1 for k in range(cycles)]


def transistor_evidence(response, errors, tdc_step, step_cycle=STEP_CYCLE):
    """Pre-step drift of the cancelled error (s a cycle), the step as the logic read it (output
    periods, against its level before), and the oscillator period after the step less the trend of
    the cycles the step cannot reach (s)."""
    if len(errors) < step_cycle or len(response["cycle"]) < step_cycle + LENGTHEN_CYCLES + 1:
        raise BenchError("too few cycles around the step to judge the correction")
    if any(response["over"][1:step_cycle + 1]):
        raise BenchError("a reading around the step was over range")
    drift = lock.drift_per_cycle(errors[:step_cycle])
    step_read = float(response["phi"][step_cycle] - np.mean(response["phi"][1:step_cycle]))
    before = np.arange(step_cycle + 1)
    trend = np.polyfit(before, response["period"][:step_cycle + 1], 1)
    after = np.arange(step_cycle + 1, step_cycle + 1 + LENGTHEN_CYCLES)
    lengthening = float(np.mean(response["period"][after] - np.polyval(trend, after)))
    expected = -PHASE_STEP * F_TARGET
    return {
        "drift": drift,
        "drift_ok": int(abs(drift) <= tdc_step),
        "step_read": step_read,
        "step_ok": int(abs(step_read - expected) <= tdc_step * F_TARGET),
        "lengthening": lengthening,
        "lengthening_ok": int(lengthening > 0),
    }


def cancelled_errors(rows, pairs, period, cycles):
    """Reference-to-divider time error less e_q output periods, for the first analog cycles."""
    by_cycle = {analog_index(row): row for row in rows}
    errors = []
    for k in range(cycles):
        if k not in by_cycle or k >= len(pairs) or None in pairs[k]:
            raise BenchError(f"cycle {k} has no reading or no edge pair")
        errors.append(float(lock.cancelled_error(pairs[k][0], pairs[k][1], by_cycle[k]["e_q"], period)))
    return np.array(errors)


def mean_power(t, current, vdd, begin, end):
    """Mean power drawn from a supply between two instants (the source current flows out of +)."""
    window = (t >= begin) & (t <= end)
    if np.count_nonzero(window) < 2 or end <= begin:
        raise BenchError(f"no samples between {begin:.3e} and {end:.3e} s for the power")
    return -float(np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0])) * vdd


def measure_tail(corner, band, code):
    """The oscillator alone at the settled code from its operating point to the end of the transistor
    run's logged cycles, which end within TRANSISTOR_CYCLES reference periods of the pause."""
    stop = ALIGN_AFTER + (TRANSISTOR_CYCLES + 1) * T_REF
    folder, elapsed, _ = run_spice(corner, "osc_tail",
                                   oscillator_deck(corner, [(band, code)], stop - CURVE_SETTLE, separate=True))
    t, traces = waveform.load_wrdata(folder / "osc0.txt", ["osc", "div"])
    return waveform.crossings(t, traces["osc"], corner.vdd / 2, "rise"), elapsed


def run_transistor(corner, calibration, tdc, code):
    """Reference cycles on transistors, started in lock at the settled code, with the reference phase
    step of the settling run.

    The divider runs from power-up, so the run places the reference against it (transistor_deck)
    rather than the other way round. Lock at the start is checked on the logic's own phase error,
    the correction on the circuit's edges."""
    folder, config = prepare_transistor_folder(corner, "transistor", calibration, tdc, code)
    started = cpu_seconds()
    folder, elapsed, points = run_spice(corner, "transistor", transistor_deck(corner, tdc["lock_lead"]))
    between = cpu_seconds()
    tail_rises, _ = measure_tail(corner, calibration["band"], code)
    return dict(read_transistor(folder, corner.vdd, calibration, tdc, config, tail_rises),
                elapsed=elapsed, points=points, cpu=between - started, tail_cpu=cpu_seconds() - between)


def read_transistor(folder, vdd, calibration, tdc, config, tail_rises):
    code = config["code"]
    log = (folder / "ngspice.log").read_text()
    found = dict(re.findall(r"^(align_word|align_next_div|align_shift) = (\S+)", log, re.M))
    if len(found) != 3:
        raise BenchError("the transistor run did not reach the divider edge it aligns to")
    shift = float(found["align_shift"])
    every_row = read_cosim_log(folder / "cosim_log.csv")
    rows = [row for row in every_row if analog_index(row) >= 0]
    t, traces = waveform.load_wrdata(folder / "transistor.txt", ["ref_clk", "div", "osc", "ivdd"])
    osc_rises = waveform.crossings(t, traces["osc"], vdd / 2, "rise")
    # the closing edge belongs to the start sequence, so the log's analog cycles begin after it
    pairs = edge_pairs(t, traces["ref_clk"], traces["div"], vdd)[1:]
    if not pairs or None in pairs[0]:
        raise BenchError("no divider edge pairs with the train's first reference edge")
    predicted = float(found["align_next_div"]) - pairs[0][1]
    ref_rises = np.array([t_ref for t_ref, _ in pairs])

    start = start_phase(rows)
    count_errors, checked = division_count_errors(rows, pairs, osc_rises)
    if checked < TRANSISTOR_CYCLES - 4:
        raise BenchError(f"only {checked} division cycles could be counted")
    window = start_window(every_row, ref_rises, code)
    frequency = mean_frequency(osc_rises, *window)
    response = step_response(rows, ref_rises, osc_rises)
    errors = cancelled_errors(rows, pairs, 1 / frequency, STEP_CYCLE)
    evidence = transistor_evidence(response, errors, tdc["step"])

    # the train's first window as the model's ideal tdc would read it
    lead = pairs[0][1] - (FIRST_EDGE + shift) - tdc["lock_lead"] + WINDOW_TARGET
    f1, f2 = calibration["poly"][1], calibration["poly"][0]
    state = {"config": config, "frequency": frequency, "slope": f1 + 2 * f2 * code, "lead": lead,
             "divider_delay": calibration["divider_delay"], "tdc_step": tdc["step"],
             "cycles": len(response["cycle"]),
             "tail": tail_shifts(tail_rises, ref_rises, window, len(response["cycle"]))}
    write_step_record(folder / "step_record.json", state, response)

    power = mean_power(t, traces["ivdd"], vdd, pairs[0][0], t[-1])
    return dict(evidence, **{
        "count_errors": count_errors,
        "checked": checked,
        "power_mw": power * 1e3,
        "simulated": FIRST_EDGE + shift + (TRANSISTOR_CYCLES - 1 + 0.8) * T_REF,
        "start_phi": start,
        "prediction_error": predicted,
        "word": int(float(found["align_word"])),
        "frequency": frequency,
        "fit_frequency": float(np.polyval(calibration["poly"], code)),
        "state": state,
        "response": response,
    })


def write_step_record(path, state, response):
    """The model's start and the transistor run's response, as a test case can replay them."""
    record = {"state": state, "response": {key: [float(v) for v in values] for key, values in response.items()}}
    path.write_text(json.dumps(record, indent=1) + "\n")


def read_step_record(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no step record at {path}")
    try:
        record = json.loads(path.read_text())
        state, response = record["state"], {key: np.array(values, dtype=float)
                                            for key, values in record["response"].items()}
        missing = {"config", "frequency", "slope", "lead", "divider_delay", "tdc_step", "cycles", "tail"} - set(state)
        missing |= {"cycle", "period", "code", "phi", "over"} - set(response)
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise BenchError(f"{path}: cannot read the step record ({error})") from None
    if missing:
        raise BenchError(f"{path}: the step record lacks {sorted(missing)}")
    return state, response


def run_model(corner, transistor):
    model = run_step_model(corner.folder / "step_model", transistor["state"])
    return dict(model_agreement(transistor["response"], model, transistor["frequency"],
                                transistor["state"]["config"]["code"]), response=model)


def start_phase(rows, limit=0.25):
    """Largest phase error, in output periods, of the readings before the step. The first reading
    only seeds the decoder. A reading out of range or beyond the lock window fails the run."""
    before = [row for row in rows if 1 <= analog_index(row) < STEP_CYCLE]
    if not before:
        raise BenchError("no reading before the step")
    for row in before:
        if row["over"] or abs(row["phi"]) > limit:
            raise BenchError(f"the run did not start in lock: cycle {analog_index(row)} read phi {row['phi']:.3f} "
                             f"periods, over-range {int(row['over'])}")
    return max((row["phi"] for row in before), key=abs)


def cpu_seconds():
    """CPU time of this bench and every ngspice and Icarus run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    corner = Corner()
    if not COSIM.is_file():
        raise BenchError(f"{COSIM} is missing; build it with 'make cosim'")

    cpu = {"fits": cpu_seconds()}
    tdc = fit_tdc(corner)
    calibration = fit_oscillator(corner)
    cpu["fits"] = cpu_seconds() - cpu["fits"]
    print(f"run oscillator fit: transistors, {calibration['settings']} settings in {calibration['runs']} runs, "
          f"band {calibration['band']} at codes 128 512 896")
    print(f"fit_band = {calibration['band']}")
    print(f"fit_code = {calibration['code']}")
    print(f"fit_kdco_khz = {calibration['kdco'] / 1e3:.4g}")
    print(f"fit_divider_delay_ps = {calibration['divider_delay'] * 1e12:.4g}")

    print("run tdc fit: transistors, windows 1.5 to 3.9 ns")
    print(f"fit_tdc_step_ps = {tdc['step'] * 1e12:.4g}")
    print(f"fit_lock_lead_ps = {tdc['lock_lead'] * 1e12:.4g}")

    cpu["settling"] = cpu_seconds()
    settling = run_settling(corner, calibration, tdc)
    cpu["settling"] = cpu_seconds() - cpu["settling"]
    print("run settling: transistor receiver and tdc, logic in d_cosim, behavioural oscillator and divider "
          "fitted above, 400 ps reference phase step, spread on, lock judged on the cancelled error")
    print(f"settling_locked = {settling['locked']}")
    print(f"settling_final_code = {settling['final_code']}")
    print(f"settling_top_code = {settling['top_code']}")
    late = settling["reversals"]
    print(f"settling_late_inputs = {len(late)}")
    print(f"settling_latest_input_ps = {max(late) * 1e12 if late else 0.0:.3g}")
    print(f"settling_closest_modulus_ps = {settling['closest_modulus'] * 1e12:.4g}")

    transistor = run_transistor(corner, calibration, tdc, settling["top_code"])
    cpu.update(transistor=transistor["cpu"], tail=transistor["tail_cpu"])
    print(f"run transistor: every analog block on transistors, logic in d_cosim, the settled code moved back to "
          f"the triangle's top, a first "
          f"reference edge that closes the free-running divider's window, then {TRANSISTOR_CYCLES} cycles started "
          f"in lock with the 400 ps reference phase step at cycle {STEP_CYCLE}; figures from its edges")
    print(f"transistor_start_phi = {transistor['start_phi']:.4g}")
    print(f"transistor_prediction_error_ps = {transistor['prediction_error'] * 1e12:.4g}")
    print(f"transistor_count_errors = {transistor['count_errors']}")
    print(f"transistor_cycles_counted = {transistor['checked']}")
    print(f"transistor_start_ghz = {transistor['frequency'] / 1e9:.6g}")
    print(f"transistor_fit_error_pct = {100 * (transistor['frequency'] / transistor['fit_frequency'] - 1):.3g}")
    print(f"transistor_drift_ps_per_cycle = {transistor['drift'] * 1e12:.3g}")
    print(f"transistor_drift_ok = {transistor['drift_ok']}")
    print(f"transistor_step_read_periods = {transistor['step_read']:.4g}")
    print(f"transistor_step_ok = {transistor['step_ok']}")
    print(f"transistor_lengthening_fs = {transistor['lengthening'] * 1e15:.4g}")
    print(f"transistor_lengthening_ok = {transistor['lengthening_ok']}")
    print(f"transistor_align_word = {transistor['word']}")
    print(f"power_mw = {transistor['power_mw']:.4g}")
    if transistor["points"]:
        print(f"transistor_steps_per_s = {transistor['points'] / transistor['elapsed']:.4g}")
        full = transistor["elapsed"] * 3e-6 / transistor["simulated"] / 60
        print(f"full_run_estimate_min = {full:.4g}")

    print("run oscillator tail: the oscillator with its loads alone at the stored code, from its operating point "
          "to the end of the transistor run's cycles")
    print(f"tail_last_cycle_ppm = {transistor['state']['tail'][-1] * 1e6:.4g}")

    cpu["model"] = cpu_seconds()
    model = run_model(corner, transistor)
    cpu["model"] = cpu_seconds() - cpu["model"]
    print("run step model: model oscillator, divider and tdc with the RTL in Icarus, started from the transistor "
          "run's stored calibration, start period and first window, with the oscillator tail's drift, fitted gain "
          "and delays, the same step; correction compared from the step on")
    print(f"model_cycles_after_step = {model['cycles_after_step']}")
    print(f"agree_code_pct = {model['code_pct']:.3g}")
    print(f"agree_period_pct = {model['period_pct']:.3g}")
    print(f"agree_pct = {model['agree_pct']:.3g}")

    evidence = all(transistor[key] == 1 for key in ("drift_ok", "step_ok", "lengthening_ok"))
    both = settling["locked"] == 1 and transistor["count_errors"] == 0 and evidence
    print("locked: settling run locked, and the transistor run counted every modulus, held its phase before the "
          "step, read the step at its size and lengthened its period after it")
    print(f"locked = {int(both)}")
    for part in ("fits", "settling", "transistor", "tail", "model"):
        print(f"cpu_{part}_minutes = {cpu[part] / 60:.3g}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, FileNotFoundError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
