import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import ring, waveform  # noqa: E402

F_REF = 50e6
T_REF = 1.0 / F_REF
N_MEAN = 24.0
WINDOW_TARGET = 1.9e-9
EDGE_0_100 = 0.625e-9
CELLS = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BYPASS_OFF = 3e-9

# oscillator runs: the first segment of a run also starts the ring
FIRST_SETTLE = 15e-9
# about 50 trapezoidal steps a cycle at 1.2 GHz; the loop bench's transistor run read the same phases at 10 ps
MAX_STEP = 16e-12


class BenchError(RuntimeError):
    pass


def segments(count, first, settle, measure):
    """Start, start of measurement and end of each segment of an oscillator run that steps through
    count settings. The first segment also lets the ring start and the bias settle."""
    bounds, start = [], 0.0
    for k in range(count):
        measure_from = start + (first if k == 0 else settle)
        bounds.append((start, measure_from, measure_from + measure))
        start = measure_from + measure
    return bounds


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


class Corner:
    def __init__(self):
        self.header = Path(setting("SIGNOFF_HEADER"))
        self.netlist = Path(setting("SIGNOFF_NETLIST"))
        self.folder = Path(setting("SIGNOFF_DIR"))
        self.name = setting("SIGNOFF_CORNER")
        self.vdd = float(setting("SIGNOFF_VDD"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")


def prelude(corner, title, parents, klu=True):
    lines = [
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {CELLS}",
    ]
    lines += [f".include {ROOT / 'circuits' / (parent + '.spice')}" for parent in parents]
    lines += [
        "* a 10 GOhm shunt on every node gives the open bank plates and dynamic nodes a dc path",
        ".option method=trap rshunt=1e10",
        "vdd vdd 0 {vdd}",
        "vlogic vdd_logic 0 {vdd}",
        "vss vss 0 0",
    ]
    if klu:
        lines += ["* klu finds the whole deck's operating point where the default solver's stepping fails",
                  ".option klu"]
    return lines


def logic_buffer(source, net):
    """A logic output as the analog block sees it: through a kit buffer on the logic supply."""
    return f"xlb_{net} {source} vss vss vdd_logic vdd_logic {net} sky130_fd_sc_hd__buf_2"


def run_spice(corner, name, deck_lines):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text("\n".join(deck_lines) + "\n.end\n")
    log = folder / "ngspice.log"
    started = time.perf_counter()
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    elapsed = time.perf_counter() - started
    text = log.read_text(errors="replace")
    # Icarus reports an input that reaches it after ngspice stepped back; those are judged by the caller
    lines = [re.sub(r"Error: time reversal \([^)]*\) in Icarus Shim VPI!", "", line) for line in text.splitlines()]
    bad = [line for line in lines
           if re.search(r"\b(error|fatal|aborted|singular|timestep too small)\b", line, re.I)
           and "Warning" not in line]
    if result.returncode != 0 or bad:
        raise BenchError(f"ngspice run {name} failed (exit {result.returncode}): "
                         + "; ".join(bad[:3]) + f"; see {log}")
    points = re.search(r"[Tt]ransient timepoints\s*=?\s*(\d+)", text)
    return folder, elapsed, int(points.group(1)) if points else None


# reference source
def reference_pwl(vdd, cycles, first_edge, step_cycle=None, step=0.0):
    points = [(0.0, 0.0)]
    for k in range(cycles):
        rise = first_edge + k * T_REF + (step if step_cycle is not None and k >= step_cycle else 0.0)
        fall = rise + T_REF / 2
        points += [(rise, 0.0), (rise + EDGE_0_100, vdd), (fall, vdd), (fall + EDGE_0_100, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def reference_lines(vdd, cycles, first_edge, step_cycle=None, step=0.0):
    return [
        f"vrefsrc ref_src 0 pwl({reference_pwl(vdd, cycles, first_edge, step_cycle, step)})",
        "rref ref_src ref_in 50",
        "cpad ref_in 0 0.5p",
    ]


# oscillator runs
def stepped_source(name, node, vdd, levels, bounds):
    points = [(0.0, levels[0])]
    for (start, _, _), before, after in zip(bounds[1:], levels, levels[1:]):
        points += [(start, before), (start + 50e-12, after)]
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.4e} {v:g}" for t, v in points) + ")"


def start_lines(dco, analysis):
    """Initial conditions that start the ring, then the analysis.

    With the middle node at vdd and the outer two at ground the operating point converged at every
    band and code tried; with it at 0.7 vdd the search failed at some codes. The level restorer's
    sense node is set high so that the ring's output, which clocks the divider, is low: with it
    at its self-bias point or high, the divider's operating point failed every stepping method at
    ss."""
    return [f".ic v({dco}.n1)=0 v({dco}.n2)={{vdd}} v({dco}.n3)=0 v({dco}.xring.sense)={{vdd}}",
            ".control", "set num_threads=1"] + analysis + ["rusage tranpoints", ".endc"]


# tdc fit
def counter_start(tdc):
    """The TDC counter's bits start at zero. Its keepers make every bit bistable, and at ss the
    whole deck's operating point failed every stepping method until they were set."""
    return ".ic " + " ".join(f"v({tdc}.xcounter.t{bit})=0" for bit in range(5))


def tdc_deck(corner, windows, stop):
    lines = prelude(corner, "tdc step", ["tdc"])
    lines += reference_lines(corner.vdd, len(windows) + 1, 5e-9)
    lines += ["xrx ref_in ref_clk vdd vss ref_receiver"]
    points = [(0.0, 0.0)]
    for k, window in enumerate(windows):
        rise = 5e-9 + k * T_REF + window
        points += [(rise, 0.0), (rise + 100e-12, corner.vdd), (rise + 4e-9, corner.vdd),
                   (rise + 4e-9 + 100e-12, 0.0)]
    pwl = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    outputs = " ".join(f"s{k}" for k in range(15)) + " " + " ".join(f"q{k}" for k in range(5))
    lines += [
        f"vdivsrc div_src 0 pwl({pwl})",
        "rdiv div_src div_drive 1k",
        logic_buffer("div_drive", "div"),
        f"xtdc ref_clk div {outputs} sign over vdd vss tdc",
        counter_start("xtdc"),
        ".control",
        "set num_threads=1",
        f"tran 20p {stop:.3e} 0 50p",
        "wrdata tdc.txt v(ref_clk) v(div) " + " ".join(f"v(s{k})" for k in range(15)) + " "
        + " ".join(f"v(q{k})" for k in range(5)) + " v(sign) v(over)",
        ".endc",
    ]
    return lines


def read_tdc(t, traces, vdd, sample_times):
    """Decoded phase, sign and over-range at each sampling instant."""
    readings = []
    for when in sample_times:
        index = np.searchsorted(t, when)
        bit = {name: int(trace[index] > vdd / 2) for name, trace in traces.items()}
        stages = [bit[f"s{k}"] for k in range(15)]
        count = sum(bit[f"q{k}"] << k for k in range(5))
        readings.append((ring.total_phase(stages, count), bit["sign"], bit["over"]))
    return readings


def tdc_line(leads, codes):
    """Step, and the time from the reference source's edge to a divider edge that reads the loop's
    target code (lock_lead), from codes read against that time."""
    slope, offset = np.polyfit(np.asarray(leads, dtype=float), np.asarray(codes, dtype=float), 1)
    if slope <= 0:
        raise BenchError(f"tdc code falls with the window ({slope:.3g} per second)")
    step = 1.0 / slope
    return {"step": step, "offset_steps": offset, "lock_lead": WINDOW_TARGET - offset * step}


def tdc_codes(t, traces, vdd, windows, sources, warmup):
    """Codes read at each window after the warm-up, against the time from the reference source's edge
    to the divider edge. traces holds ref_clk, div, s0..s14, q0..q4, sign and over."""
    traces = dict(traces)
    falls = waveform.crossings(t, traces.pop("ref_clk"), vdd / 2, "fall")
    div_rises = waveform.crossings(t, traces.pop("div"), vdd / 2, "rise")
    if len(falls) < len(windows):
        raise BenchError(f"tdc fit saw {len(falls)} reference falls, expected {len(windows)}")
    readings = [None] * (warmup - 1) + read_tdc(t, traces, vdd, falls[warmup - 1: len(windows)] + 1e-9)
    codes, leads = [], []
    for k in range(warmup, len(readings)):
        phase, sign, over = readings[k]
        if over or sign != 1:
            raise BenchError(f"tdc window {windows[k] * 1e9:.2f} ns read sign {sign} over {over}")
        codes.append(ring.phase_difference(phase, readings[k - 1][0]))
        edge = div_rises[(div_rises > sources[k]) & (div_rises < sources[k] + T_REF / 2)]
        if not len(edge):
            raise BenchError(f"no divider edge within half a period of reference source edge {k}")
        leads.append(edge[0] - sources[k])
    return leads, codes
