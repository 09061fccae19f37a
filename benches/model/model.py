#!/usr/bin/env python3
"""Model bench of devspread at one corner.

Run by signoff as a command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and
SIGNOFF_VDD come from the environment. The blocks are measured on transistors at the corner, the
real-number model is fitted to them, and the model runs around the RTL in Verilator. Every figure line
names the run that made it.
"""

import math
import re
import resource
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]

import fits  # noqa: E402
from fits import BenchError  # noqa: E402
from measure import waveform  # noqa: E402

sys.path.insert(0, str(ROOT / "benches" / "tdc"))
import tdc_bench  # noqa: E402

T_REF_PS = 1e12 / fits.F_REF
BUILT_MODEL = ROOT / "build" / "model" / "verilator" / "model_bench"
BANDS = 16
MID_CODE = 512
# the sequencer's gain count uses codes 128 and 896, but at ss the operating point at code 128
# fails every stepping method, so the curve is measured one code further out on each side
CURVE_CODES = (127, MID_CODE, 897)
SPREAD = 0.005

# oscillator runs: the first segment of a run starts the ring from its operating point and lets
# the bias settle after the bypass opens; a band step settles within 0.1% in 2.5 ns
FIRST_SETTLE = fits.FIRST_SETTLE
BAND_SETTLE = 2.5e-9
# at least two periods of a 0.5 GHz band
MEASURE = 4.0e-9
SUPPLY_DROP = 0.05

# tdc fit: two warm-up windows set the ring's held state, and the longest window stays below the
# over-range timer at ff
TDC_WARMUP = 2
TDC_WINDOWS = tuple(1.5e-9 + 0.6e-9 * k for k in range(5))

# tdc timer: two over-range windows after the tdc bench's warm-up. The bench's pacer is left out: it moved
# the timer's window by 12 ps at tt and took 2.5 times the CPU time
TIMER_WINDOWS = (9e-9, 15e-9)
TIMER_AGREEMENT = 50e-12
TIMER_RANGE = (2e-9, 12e-9)

# model runs: the cancellation gain starts from the design's 30 ps step. A tone's reference phase
# amplitude is TONE_ERROR output periods over a bound of the error transfer |1 - H| at its
# frequency, (f / ERROR_CORNER)^2 up to ERROR_PEAK, so the tone adds about TONE_ERROR to the phase
# error and the total with the spread's own error stays under TONE_ERROR_LIMIT. A larger error
# grazes the lock detector's drop threshold, and a smaller tone is read through the DAC's steps.
NOMINAL_STEP = 30e-12
TONE_ERROR = 0.12
ERROR_CORNER = 300e3
ERROR_PEAK = 1.2
TONE_ERROR_LIMIT = 0.3
TONES_HZ = tuple(1e3 * f for f in (125, 187.5, 250, 375, 500, 625, 750, 875, 1000, 1250, 1500))
SETTLE_CYCLES = 200
MEASURE_CYCLES = 400
LOCK_LIMIT_US = 60.0
NOMINAL_BANDWIDTH_HZ = 1e6
TRACE_COLUMNS = ("cycle", "ref_offset_ps", "error_ps", "e_q", "gain", "lock")

# supply drift: the fitted shift over a ramp far slower than the loop, with a whole triangle before
# and after it for the code's mean
TRIANGLE_CYCLES = 1600
DRIFT_US = 100.0
DRIFT_HOLD_US = TRIANGLE_CYCLES * T_REF_PS * 1e-6
DRIFT_COLUMNS = ("cycle", "dac", "lock", "lol")

# starts from reset: the oscillator's start phase in half periods and the reference's delay in ps
Start = namedtuple("Start", "osc_phase reference_ps")


def reference_delays(count):
    """count delays of the reference spread evenly over its period, the first at zero."""
    if count < 1:
        raise BenchError(f"{count} reference delays")
    return tuple(k * T_REF_PS / count for k in range(count))


def sweep_starts(osc_phases, count):
    """Every oscillator start phase at each of count reference delays."""
    if not osc_phases or any(not 0 <= phase < 2 for phase in osc_phases):
        raise BenchError(f"oscillator start phases {osc_phases} are not within 0 to 2 half periods")
    return [Start(phase, delay) for delay in reference_delays(count) for phase in osc_phases]


def start_plusargs(start):
    return [f"+osc_start_phase={start.osc_phase:g}", f"+ref_delay_ps={start.reference_ps:.1f}"]


def describe_starts(starts):
    phases = sorted({start.osc_phase / 2 for start in starts})
    delays = sorted({start.reference_ps / 1e3 for start in starts})
    return (f"{len(starts)}: oscillator at {', '.join(f'{phase:g}' for phase in phases)} of a period, "
            f"reference {', '.join(f'{delay:.4g}' for delay in delays)} ns later")


# tone runs start from reset through the sequencer's own band search and gain count
TONE_STARTS = tuple(Start(0.5 * k, k * T_REF_PS / 4) for k in range(4))

# lock time: reset to the lock flag with the band search and the gain count, at every pair of the
# oscillator's start phases and the reference's delays over its whole period
LOCK_OSC_PHASES = (0.0, 0.5, 1.0, 1.5)
LOCK_DELAYS = 16
LOCK_STARTS = sweep_starts(LOCK_OSC_PHASES, LOCK_DELAYS)
LOCK_COLUMNS = ("cycle", "time_ns", "lock", "band")
# the extracted ring's step at ss may reach 45 ps, which the gain preset's 30 ps does not cover
SLOW_STEP = 45e-12
SLOW_STEP_CORNER = "ss"
LOCK_BUDGET_US = 30.0

# depth: the monitor's window of 256 triangles (8.192 ms), with one triangle and the lock to spare
DEPTH_TRIANGLES = 256
DEPTH_LIMIT_US = (DEPTH_TRIANGLES + 2) * TRIANGLE_CYCLES * T_REF_PS * 1e-6 + LOCK_LIMIT_US
DEPTH_COLUMNS = ("cycle", "quarter", "spread_active", "edges", "quarter_valid")

# spur: spread off at a fractional word near an integer and near a half, the oscillator's phase at
# each reference edge over a record that holds a whole number of periods of the fraction
SPUR_FRACTION = 1 / 128
SPUR_SETTLE_CYCLES = 2000
SPUR_CYCLES = 16384
SPUR_HARMONICS = 16
PHASE_COLUMNS = ("cycle", "reference_ps", "phase")

Case = namedtuple("Case", "name n spread")
CASES = (
    Case("spread_800", 16.0, True),
    Case("spread_1200", 24.0, True),
    Case("integer_1200", 24.0, False),
)
SPUR_CASES = (
    Case("spur_near_integer", 23 + SPUR_FRACTION, False),
    Case("spur_near_half", 23.5 + SPUR_FRACTION, False),
)

TableRow = namedtuple("TableRow", "mid low span exponent")
Calibration = namedtuple("Calibration", "band code kdco gain c0")


class NoFigure(BenchError):
    """A case that ran but gave nothing to measure, such as a loop that never locked."""


class CpuClock:
    """CPU seconds of the bench and its waited children, split by step."""

    def __init__(self):
        self.steps = {}
        self.last = self.total()

    @staticmethod
    def total():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def mark(self, step):
        now = self.total()
        self.steps[step] = self.steps.get(step, 0.0) + now - self.last
        self.last = now


# oscillator
def segment_bounds(count):
    return fits.segments(count, FIRST_SETTLE, BAND_SETTLE, MEASURE)


def oscillator_deck(corner, bands, runs):
    """Oscillator with its loads. Every run starts from its own operating point at its (code, supply)
    and steps through the same bands; alter and a new tran keep the parsed netlist."""
    bounds = segment_bounds(len(bands))
    stop = bounds[-1][2]
    code, supply = runs[0]
    lines = fits.prelude(corner, "oscillator at bands " + " ".join(map(str, bands)) + ", codes "
                         + " ".join(str(c) for c, _ in runs), ["dco", "divider"])
    lines[lines.index("vdd vdd 0 {vdd}")] = f"vdd vdd 0 {supply:g}"
    lines[lines.index("vlogic vdd_logic 0 {vdd}")] = f"vlogic vdd_logic 0 {supply:g}"
    for bit in range(10):
        lines += [f"vc{bit} c{bit}_src 0 {corner.vdd if (code >> bit) & 1 else 0.0:g}",
                  fits.logic_buffer(f"c{bit}_src", f"c{bit}")]
    for bit in range(4):
        levels = [corner.vdd if (band >> bit) & 1 else 0.0 for band in bands]
        lines += [fits.stepped_source(f"vb{bit}", f"b{bit}_src", corner.vdd, levels, bounds),
                  fits.logic_buffer(f"b{bit}_src", f"b{bit}")]
    for bit in range(5):
        level = corner.vdd if (int(fits.N_MEAN) >> bit) & 1 else 0.0
        lines += [f"vp{bit} p{bit}_src 0 {level}", fits.logic_buffer(f"p{bit}_src", f"p_in{bit}")]
    vdd = corner.vdd
    lines += [
        f"vbyp byp_src 0 pwl(0 {vdd:g} {fits.BYPASS_OFF:.3e} {vdd:g} {fits.BYPASS_OFF + 50e-12:.3e} 0)",
        fits.logic_buffer("byp_src", "byp"),
        "xdco " + " ".join(f"c{b}" for b in range(10)) + " " + " ".join(f"b{b}" for b in range(4))
        + " byp osc vdd vss dco",
        "xdiv osc " + " ".join(f"p_in{b}" for b in range(5)) + " div vdd vss divider",
        "xbuf osc clk_out vdd vss clk_buffer",
        "ctree clk_out 0 0.5p",
        "xpre osc mon_clk vdd vss mon_prescaler",
    ]
    step = fits.MAX_STEP
    analysis = []
    for k, ((code, supply), (previous, previous_supply)) in enumerate(zip(runs, [runs[0]] + runs[:-1])):
        analysis += [f"alter vc{bit} = {vdd if (code >> bit) & 1 else 0.0:g}"
                     for bit in range(10) if (code ^ previous) >> bit & 1]
        if supply != previous_supply:
            analysis += [f"alter vdd = {supply:g}", f"alter vlogic = {supply:g}"]
        analysis += [f"tran {step:.3e} {stop:.4e} 0 {step:.3e}", f"wrdata osc{k}.txt v(osc) v(div)"]
    return lines + [load_start("xdiv", "xpre", int(fits.N_MEAN))] + fits.start_lines("xdco", analysis)


def load_start(divider, prescaler, word):
    """Initial conditions for the stored states of the ring's loads.

    With the ring's output held low, each keeper latch of the 2/3 cells, the holding register's
    slaves and the floating third stage of every TSPC flop can sit at either level or between, and
    at ss the search failed every stepping method on some codes until they were set. Every flop
    output starts low and the holding register starts at the modulus on its inputs."""
    nodes = [f"{divider}.xcell{cell}.{node}" for cell in range(1, 5) for node in ("out_b", "state_b", "modout_b")]
    levels = ["{vdd}"] * len(nodes)
    nodes.append(f"{divider}.xretime.q_b")
    levels.append("{vdd}")
    for bit in range(5):
        nodes.append(f"{divider}.xretime.slave{bit}")
        levels.append("0" if (word >> bit) & 1 else "{vdd}")
    for stage in range(1, 5):
        nodes.append(f"{prescaler}.toggle{stage}_b")
        levels.append("{vdd}")
    return ".ic " + " ".join(f"v({node})={level}" for node, level in zip(nodes, levels))


def band_frequencies(t, osc, div, half, count):
    """Frequency in each band segment from the rising edges inside its window, and the delays from
    the last oscillator edge to each divider edge once the ring has settled."""
    rises = waveform.crossings(t, osc, half, "rise")
    frequencies = []
    for k, (_, begin, end) in enumerate(segment_bounds(count)):
        inside = rises[(rises > begin) & (rises <= end)]
        if len(inside) < 2:
            raise BenchError(f"band segment {k} gave {len(inside)} oscillator edges")
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
    delays = []
    for edge in waveform.crossings(t, div, half, "rise"):
        before = rises[rises < edge]
        if edge > FIRST_SETTLE and len(before):
            delays.append(edge - before[-1])
    return frequencies, delays


def measure_oscillator(corner, name, bands, runs):
    """Frequencies (one list a run, one entry a band) and divider delays of one deck."""
    folder, _, _ = fits.run_spice(corner, name, oscillator_deck(corner, bands, runs))
    frequencies, delays = [], []
    for k, (_, supply) in enumerate(runs):
        t, traces = waveform.load_wrdata(folder / f"osc{k}.txt", ["osc", "div"])
        found, run_delays = band_frequencies(t, traces["osc"], traces["div"], supply / 2, len(bands))
        frequencies.append(found)
        delays += run_delays
    return frequencies, delays


def fit_curve(low, middle, high):
    """Table row f(c) = mid (low + span c/1024)^exponent through the frequencies at the three curve
    codes, which lie symmetric about 512. With low + span/2 = 1, mid is the frequency at code 512.
    Writing x = 1 + b (c - 512)/offset, the ratio of the two log steps fixes b and then the exponent."""
    offset = CURVE_CODES[2] - MID_CODE
    for value in (low, middle, high):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"oscillator frequency {value!r} is not positive")
    if not low < middle < high:
        raise BenchError(f"oscillator frequency does not rise with code ({low:.6g}, {middle:.6g}, {high:.6g} Hz)")
    up, down = math.log(high / middle), math.log(low / middle)
    ratio = up / down

    def shape(b):
        return math.log1p(b) / math.log1p(-b) - ratio

    # shape rises from -inf to 0 as b runs from -1 to 1 and is -1 at b = 0, where the curve is an
    # exponential; the limit is kept off by a small b
    if abs(ratio + 1) < 1e-9:
        b = 1e-6
    else:
        below, above = (-0.999999, -1e-12) if ratio < -1 else (1e-12, 0.999999)
        for _ in range(200):
            half = 0.5 * (below + above)
            if shape(half) < 0:
                below = half
            else:
                above = half
        b = 0.5 * (below + above)
    # both ends of the DAC must stay on the curve
    if abs(b) * MID_CODE / offset >= 1:
        raise BenchError(f"oscillator curve too bent to extend to the DAC's ends ({low:.6g}, {middle:.6g}, "
                         f"{high:.6g} Hz)")
    span = b * 1024 / offset
    return TableRow(middle, 1 - span / 2, span, up / math.log1p(b))


def table_frequency(row, code):
    return row.mid * (row.low + row.span * code / 1024) ** row.exponent


def build_table(mids, curves):
    """A row per band. mids holds the 16 mid-code frequencies; curves maps a band to its frequencies at
    the two outer curve codes. A band without a curve takes the shape of the nearest band that has one."""
    if len(mids) != BANDS:
        raise BenchError(f"{len(mids)} band frequencies, expected {BANDS}")
    if not curves:
        raise BenchError("no band has a measured curve")
    for band in range(1, BANDS):
        if not mids[band] < mids[band - 1]:
            raise BenchError(f"band {band} runs at {mids[band] / 1e9:.4f} GHz, not below band {band - 1} "
                             f"at {mids[band - 1] / 1e9:.4f} GHz")
    shapes = {band: fit_curve(low, mids[band], high) for band, (low, high) in curves.items()}
    table = []
    for band in range(BANDS):
        nearest = min(shapes, key=lambda b: (abs(b - band), b))
        table.append(shapes[nearest]._replace(mid=mids[band]))
    return table


def write_table(path, table):
    with open(path, "w") as handle:
        for band, row in enumerate(table):
            handle.write(f"{band} {row.mid:.6f} {row.low:.9f} {row.span:.9f} {row.exponent:.9f}\n")


def read_table(path):
    """The table as oscillator_model reads it."""
    rows = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != 5:
                raise BenchError(f"{path}:{number}: {len(fields)} fields, expected 5")
            try:
                band = int(fields[0])
                values = [float(field) for field in fields[1:]]
            except ValueError as error:
                raise BenchError(f"{path}:{number}: {error}") from None
            if not 0 <= band < BANDS or band in rows:
                raise BenchError(f"{path}:{number}: band {band} out of range or repeated")
            rows[band] = TableRow(*values)
    if len(rows) != BANDS:
        raise BenchError(f"{path} lacks bands {sorted(set(range(BANDS)) - set(rows))}")
    return [rows[band] for band in range(BANDS)]


def centre_frequency(case):
    top = case.n * fits.F_REF
    return top * (1 - SPREAD / 2) if case.spread else top


def nearest_band(mids, frequency):
    return min(range(len(mids)), key=lambda band: abs(mids[band] - frequency))


def code_for(row, frequency):
    """Code whose frequency is nearest, clamped to the DAC."""
    codes = np.arange(1024)
    return int(codes[np.argmin(np.abs(table_frequency(row, codes) - frequency))])


def stored_calibration(table, case, step=NOMINAL_STEP):
    """What the sequencer would store: the band nearest the spread's centre at mid-code, the code for
    the top of the triangle, the chord gain between codes 128 and 896, the cancellation gain preset
    from a nominal TDC step, and the window target."""
    band = nearest_band([row.mid for row in table], centre_frequency(case))
    row = table[band]
    target = case.n * fits.F_REF
    kdco = (table_frequency(row, 896) - table_frequency(row, 128)) / 768
    period = 1 / target
    return Calibration(band, code_for(row, target), kdco, period / step, fits.WINDOW_TARGET / period)


# model response
def read_trace(path, columns=TRACE_COLUMNS):
    """Columns of a model trace by name, as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no model trace at {path}")
    with open(path) as handle:
        header = handle.readline().split()
        missing = [name for name in columns if name not in header]
        if missing:
            raise BenchError(f"{path}: trace lacks columns {missing}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(fields[header.index(name)]) for name in columns])
            except ValueError as error:
                raise BenchError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise BenchError(f"{path}: trace holds too few cycles")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: non-finite value")
    if np.any(np.diff(table[:, 0]) != 1):
        raise BenchError(f"{path}: cycles are not consecutive")
    return {name: table[:, k] for k, name in enumerate(columns)}


def output_phase(trace, n, c0):
    """Output phase in ps at each divider edge: the reference offset plus the cancelled error. The
    logic reports a window's e_q one cycle after it closed, so the last cycle has no phase."""
    period = T_REF_PS / n
    return trace["ref_offset_ps"][:-1] + trace["error_ps"][:-1] - (trace["e_q"][1:] + c0) * period


def tone_gain(reference, output, tone_hz):
    """Complex ratio of output to reference at one tone. Each is fitted with an offset, a line and
    the tone together, so a residual frequency offset neither leaks into the tone nor takes part of
    it over a short window."""
    reference = np.asarray(reference, dtype=float)
    output = np.asarray(output, dtype=float)
    if reference.ndim != 1 or reference.shape != output.shape:
        raise BenchError("reference and output must be one-dimensional and of equal length")
    if len(reference) * tone_hz / fits.F_REF < 1 or len(reference) < 16:
        raise BenchError(f"fewer than one period of {tone_hz:g} Hz in {len(reference)} cycles")
    k = np.arange(len(reference))
    angle = 2 * np.pi * tone_hz / fits.F_REF * k
    design = np.column_stack([np.ones(len(k)), k, np.cos(angle), np.sin(angle)])

    def phasor(values):
        fit, *_ = np.linalg.lstsq(design, values, rcond=None)
        return complex(fit[3], fit[2])

    reference_tone = phasor(reference)
    if abs(reference_tone) < 1e-9 * max(1.0, float(np.max(np.abs(reference)))):
        raise BenchError(f"the reference carries no tone at {tone_hz:g} Hz")
    return phasor(output) / reference_tone


def bandwidth(tones_hz, gains):
    """The first -3 dB crossing, by interpolation of dB against log frequency between the tones around
    it, and the peaking in dB (zero when the response never rises above 0 dB)."""
    tones_hz = np.asarray(tones_hz, dtype=float)
    magnitudes = np.abs(np.asarray(gains))
    if len(tones_hz) < 2 or len(tones_hz) != len(magnitudes) or np.any(np.diff(tones_hz) <= 0):
        raise BenchError("tones must rise, be at least two and have a gain each")
    if not np.all(np.isfinite(magnitudes)) or np.any(magnitudes <= 0):
        raise BenchError("a gain is zero or not finite")
    gains_db = 20 * np.log10(magnitudes)
    below = np.nonzero(gains_db < -3.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise NoFigure("the -3 dB point is not bracketed by the tones")
    i = below[0]
    share = (gains_db[i - 1] + 3.0) / (gains_db[i - 1] - gains_db[i])
    corner = math.exp(math.log(tones_hz[i - 1]) + share * math.log(tones_hz[i] / tones_hz[i - 1]))

    # a peak between tones is read from the parabola through the highest tone and its neighbours
    top = int(np.argmax(gains_db))
    peak = float(gains_db[top])
    if 0 < top < len(tones_hz) - 1:
        curve = np.polyfit(np.log(tones_hz[top - 1:top + 2]), gains_db[top - 1:top + 2], 2)
        if curve[0] < 0:
            peak = max(peak, float(curve[2] - curve[1] ** 2 / (4 * curve[0])))
    return corner, max(0.0, peak)


def worst_case(results):
    """Case whose bandwidth lies farthest from the 1 MHz nominal, and the largest peaking."""
    if not results:
        raise BenchError("no case to take the worst of")
    bandwidth_case = max(results, key=lambda name: abs(results[name][0] - NOMINAL_BANDWIDTH_HZ))
    peaking_case = max(results, key=lambda name: results[name][1])
    return bandwidth_case, peaking_case


def tone_windows(text):
    """(tone, first cycle, last cycle) of each tone that the testbench reports."""
    found = re.findall(r"^tone \d+: (\S+) Hz \S+ ps cycles (\d+) to (\d+)", text, re.M)
    return [(float(hz), int(first), int(last)) for hz, first, last in found]


def case_response(trace, windows, n, c0):
    """Gain at each tone from the trace cycles of its window."""
    phase = output_phase(trace, n, c0)
    first_cycle = int(trace["cycle"][0])
    gains = []
    for tone, first, last in windows:
        start, stop = first - first_cycle, last - first_cycle
        if start < 0 or stop > len(phase) or stop - start < 16:
            raise BenchError(f"tone {tone:g} Hz: cycles {first} to {last} are not in the trace")
        gains.append(tone_gain(trace["ref_offset_ps"][start:stop], phase[start:stop], tone))
    return gains


def window_gain_error(trace, windows, true_gain):
    """Mean cancellation gain over the tone windows, relative to the true steps per output period."""
    first_cycle = int(trace["cycle"][0])
    values = []
    for _, first, last in windows:
        start, stop = first - first_cycle, last - first_cycle
        if start < 0 or stop > len(trace["gain"]) or stop <= start:
            raise BenchError(f"cycles {first} to {last} are not in the trace")
        values.append(trace["gain"][start:stop])
    if not values or true_gain <= 0:
        raise BenchError("no tone window or no true gain to compare with")
    return float(np.mean(np.concatenate(values))) / true_gain - 1


def model_sources():
    return sorted((ROOT / "model").glob("*.sv")) + sorted((ROOT / "rtl").glob("*.sv")) \
        + [ROOT / "benches" / "model" / "model_bench.sv"]


def build_model(folder):
    """The testbench with the committed model and logic, compiled by Verilator. Verilator is
    two-state, so the model's checks for unknown outputs act only in the logic bench, which runs the
    same model in Icarus."""
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "verilator"
    command = ["verilator", "--binary", "--timing", "-j", "1", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "--top-module", "model_bench", "-Mdir", str(work), "-o", "model_bench"] \
        + [str(source) for source in model_sources()]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "verilator.log").write_text(result.stdout + result.stderr)
    binary = work / "model_bench"
    if result.returncode != 0 or not binary.is_file():
        raise BenchError(f"verilator failed on the model: {result.stderr.strip()[-2000:]}")
    return binary


def model_binary(folder, built=BUILT_MODEL):
    """The model built with the project (make deps) while it is newer than every source, otherwise a
    build of its own in the bench's folder."""
    if built.is_file() and all(built.stat().st_mtime > source.stat().st_mtime for source in model_sources()):
        return built, "built with the project"
    return build_model(folder), "built in the bench's folder"


def run_model(binary, folder, case, calibration, plusargs, trace=True, strict=True):
    """One model run of a case; its log as text. The run's count of failed model assertions is
    printed, and when strict any failed assertion leaves the case without a figure."""
    folder.mkdir(parents=True, exist_ok=True)
    command = [str(binary), f"+n={case.n}", f"+spread={int(case.spread)}",
               f"+band={calibration.band}", f"+code={calibration.code}", f"+kdco_hz={calibration.kdco:.3f}",
               f"+gain={calibration.gain:.6f}", f"+tdc_target_ps={fits.WINDOW_TARGET * 1e12:.1f}",
               f"+lock_limit_us={LOCK_LIMIT_US}"] + ([f"+trace={folder / 'model.trace'}"] if trace else []) + plusargs
    (folder / "command.txt").write_text(" ".join(command) + "\n")
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "model_bench: done" not in result.stdout:
        reason = re.search(r"^model_bench: (no lock.*|no quarter reading.*)$", result.stdout, re.M)
        if reason:
            raise NoFigure(f"case {case.name}: {reason.group(1)}")
        raise BenchError(f"case {case.name}: the model did not finish (exit {result.returncode}); "
                         f"see {folder / 'model.log'}")
    count, first = assertion_report(result.stdout)
    print(f"model {folder.name}: assertions {count}" + (f", first: {first}" if count else ""))
    if count and strict:
        raise NoFigure(f"run {folder.name}: {count} model assertions failed, first: {first}")
    return result.stdout


def assertion_report(text):
    """Count and first reason of the model's failed assertions, from the line the testbench prints
    at its end. The line must appear exactly once."""
    found = re.findall(r"^model_bench: assertions(.*)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"the model's log gives its assertion count {len(found)} times, not once")
    line = re.fullmatch(r" (\d+) ?(.*)", found[0])
    if not line:
        raise BenchError(f"unreadable assertion count '{found[0].strip()}' in the model's log")
    count, first = int(line.group(1)), line.group(2).strip()
    if count and not first:
        raise BenchError(f"{count} model assertions failed but the log names none")
    return count, first


def tone_amplitude_ps(n, tone_hz):
    """Reference phase amplitude of a tone at division ratio n."""
    if n <= 0 or tone_hz <= 0:
        raise BenchError(f"division ratio {n} or tone {tone_hz} Hz is not positive")
    return TONE_ERROR * T_REF_PS / n / min(ERROR_PEAK, (tone_hz / ERROR_CORNER) ** 2)


def tone_peak_errors(trace, windows, n, c0):
    """Largest cancelled phase error in output periods over each tone window: the divider's time
    error less the modulator's share and the TDC target, as the lock detector sees it."""
    period = T_REF_PS / n
    error = (output_phase(trace, n, c0) - trace["ref_offset_ps"][:-1]) / period
    first_cycle = int(trace["cycle"][0])
    peaks = []
    for tone, first, last in windows:
        start, stop = first - first_cycle, last - first_cycle
        if start < 0 or stop > len(error) or stop <= start:
            raise BenchError(f"tone {tone:g} Hz: cycles {first} to {last} are not in the trace")
        peaks.append(float(np.max(np.abs(error[start:stop]))))
    return peaks


def run_case(vvp, folder, case, calibration, plusargs, step, start):
    """Tone run of a case from reset, through the sequencer's own calibration, from one start."""
    folder.mkdir(parents=True, exist_ok=True)
    target = case.n * fits.F_REF
    tones = folder / "tones.txt"
    tones.write_text("".join(f"{tone:.6f} {tone_amplitude_ps(case.n, tone):.4f}\n"
                             for tone in sorted(TONES_HZ, reverse=True)))
    trace = folder / "model.trace"
    text = run_model(vvp, folder, case, calibration, plusargs + start_plusargs(start) + [
        "+cal_stored=0", f"+settle_cycles={SETTLE_CYCLES}", f"+measure_cycles={MEASURE_CYCLES}", f"+tones={tones}"])
    release_time_ps(text)
    windows = sorted(tone_windows(text))
    if [round(tone) for tone, _, _ in windows] != [round(tone) for tone in TONES_HZ]:
        raise BenchError(f"case {case.name}: the testbench reported tones {[tone for tone, _, _ in windows]}")
    samples = read_trace(trace)
    peaks = tone_peak_errors(samples, windows, case.n, calibration.c0)
    found = re.search(r"^model_bench: (calibration band \d+ code \d+ kdco \d+ gain \d+)$", text, re.M)
    if not found:
        raise BenchError(f"case {case.name}: the log does not give the sequencer's calibration")
    return {
        "calibration": found.group(1),
        "gains": case_response(samples, windows, case.n, calibration.c0),
        "gain_error": window_gain_error(samples, windows, 1 / target / step),
        "peaks": peaks,
        "lock_low": len(re.findall(r"^tone .* lock 0$", text, re.M)),
    }


# supply drift
def drift_cycles(text):
    """Cycles at which the drift starts, reaches its end and stops holding, and the model's
    assertion count, from the testbench log."""
    start = re.search(r"^drift: \S+% over \S+ us from cycle (\d+)$", text, re.M)
    reached = re.search(r"^drift: reached at cycle (\d+)$", text, re.M)
    held = re.search(r"^drift: held to cycle (\d+)$", text, re.M)
    assertions = re.search(r"^model_bench: assertions (\d+)", text, re.M)
    if not (start and reached and held and assertions):
        raise BenchError("the drift run's log lacks its start, end, hold or assertion lines")
    cycles = tuple(int(found.group(1)) for found in (start, reached, held))
    if not cycles[0] < cycles[1] <= cycles[2]:
        raise BenchError(f"drift cycles out of order: {cycles}")
    return cycles + (int(assertions.group(1)),)


def drift_figures(trace, start, end, span=TRIANGLE_CYCLES):
    """Lock, loss of lock and the DAC code from the drift's start to the end of its hold. The code
    travel is the difference of its means over the span before the start and the span that ends
    the hold, whole triangles, so the spread's swing cancels. The margin is the code's least
    distance from a rail."""
    cycles = trace["cycle"]
    first = int(cycles[0])
    if start - span < first or end > cycles[-1] or end - start < span:
        raise BenchError(f"the trace (cycles {first} to {int(cycles[-1])}) does not hold a whole span "
                         f"before the drift and cycles {start} to {end}")
    begin, stop = start - first, end - first + 1
    code = trace["dac"][begin:stop]
    if np.any((code < 0) | (code > 1023) | (code != np.round(code))):
        raise BenchError("the trace holds a DAC code that is not a 10-bit integer")
    lock_low = int(np.count_nonzero(trace["lock"][begin:stop] == 0))
    lol_high = int(np.count_nonzero(trace["lol"][begin:stop] != 0))
    margin = int(min(code.min(), 1023 - code.max()))
    travel = float(np.mean(trace["dac"][stop - span:stop]) - np.mean(trace["dac"][begin - span:begin]))
    return {
        "travel": travel,
        "margin": margin,
        "low": int(code.min()),
        "high": int(code.max()),
        "lock_low": lock_low,
        "lol_high": lol_high,
        "held": int(lock_low == 0 and lol_high == 0 and margin > 0),
    }


# spread depth
def quarter_depth_pct(quarters):
    """Depth below the triangle's top from the four quarter sums, quarters 0 and 3 next to the top:
    4 D / (S + 2 D) with D = Q0 + Q3 - Q1 - Q2 and S the sum, exact for a straight triangle."""
    quarters = np.asarray(quarters, dtype=float)
    if quarters.shape != (4,) or not np.all(np.isfinite(quarters)) or np.any(quarters <= 0):
        raise BenchError(f"quarter sums {list(quarters)} are not four positive counts")
    difference = quarters[0] + quarters[3] - quarters[1] - quarters[2]
    return 100 * 4 * difference / (quarters.sum() + 2 * difference)


def monitor_quarters(text):
    """The four quarter counts read through the registers, each with its valid bit set."""
    found = re.search(r"^depth: quarters (\d+) (\d+) (\d+) (\d+) valid ([01]{4}) at cycle (\d+)$", text, re.M)
    if not found:
        raise BenchError("the depth run's log does not give the quarter counts")
    if found.group(5) != "1111":
        raise BenchError(f"a quarter count was read without its valid bit ({found.group(5)})")
    return [int(found.group(k)) for k in range(1, 5)]


def trace_quarters(log, triangles=DEPTH_TRIANGLES):
    """Oscillator edges in each quarter over the last whole triangles that end before the monitor's
    reading turned valid, with each cycle's edges (from its reference edge to the next) given to
    that cycle's quarter. Returns the sums and the first and last cycle of the window."""
    cycles, quarter, edges = log["cycle"], log["quarter"], log["edges"]
    if np.any(np.diff(cycles) != 1):
        raise BenchError("the depth log's cycles are not consecutive")
    if not np.all(np.isin(quarter, (0, 1, 2, 3))):
        raise BenchError("the depth log holds a quarter outside 0 to 3")
    valid = np.nonzero(log["quarter_valid"] != 0)[0]
    if len(valid) == 0:
        raise BenchError("the monitor's reading never turned valid in the depth log")
    # a window opens at the triangle's top or where spread turns on, as the monitor's does
    active = log["spread_active"]
    opened = (quarter[:valid[0]] == 3) | ((active[:valid[0]] == 0) & (active[1:valid[0] + 1] != 0))
    tops = np.nonzero((quarter[1:valid[0] + 1] == 0) & opened)[0] + 1
    if len(tops) < triangles + 1:
        raise BenchError(f"the depth log holds {max(0, len(tops) - 1)} whole triangles before the reading, "
                         f"not {triangles}")
    begin, end = tops[-1 - triangles], tops[-1]
    if np.any(log["spread_active"][begin:end] == 0):
        raise BenchError("spread was off inside the depth window")
    per_cycle = edges[begin + 1:end + 1] - edges[begin:end]
    sums = [float(np.sum(per_cycle[quarter[begin:end] == k])) for k in range(4)]
    return sums, int(cycles[begin]), int(cycles[end - 1])


def worst_depth(results):
    """Case whose monitor reading lies farthest from the nominal depth, and the case with the
    largest disagreement with the model."""
    if not results:
        raise BenchError("no depth run to take the worst of")
    farthest = max(results, key=lambda name: abs(results[name]["monitor"] - 100 * SPREAD))
    worst = max(results, key=lambda name: results[name]["error"])
    return farthest, worst


def run_depth(vvp, folder, case, calibration, plusargs):
    log_path = folder / "depth.log"
    text = run_model(vvp, folder, case, calibration, plusargs + [
        "+settle_cycles=0", "+measure_cycles=0", "+depth=1", f"+depth_limit_us={DEPTH_LIMIT_US:g}",
        f"+depth_log={log_path}"], trace=False)
    monitor = quarter_depth_pct(monitor_quarters(text))
    sums, first, last = trace_quarters(read_trace(log_path, DEPTH_COLUMNS))
    model_depth = quarter_depth_pct(sums)
    return {"monitor": monitor, "model": model_depth, "error": abs(monitor - model_depth),
            "first": first, "last": last}


# fractional spur
def phase_error(log, n):
    """Output phase error in radians at each reference edge: the oscillator's phase less n cycles a
    reference period, with its mean and slope removed."""
    cycles, phase = log["cycle"], log["phase"]
    if n <= 0:
        raise BenchError(f"division ratio {n} is not positive")
    error = phase - phase[0] - n * (cycles - cycles[0])
    error -= np.polyval(np.polyfit(cycles - cycles[0], error, 1), cycles - cycles[0])
    return 2 * np.pi * error


def fractional_spurs(error, fraction, harmonics=SPUR_HARMONICS):
    """Level in dBc of the spurs at offsets of h times the fraction of the reference, h = 1 to
    harmonics, folded into the band up to half the reference, from a Hann-windowed spectrum of the
    phase error in radians. The record must hold a whole number of periods of the fraction. A
    phase tone of peak b radians has sidebands at 20 log10(b/2) dBc. Returns (offset_hz, dbc) pairs,
    one a harmonic that does not fold onto the carrier."""
    error = np.asarray(error, dtype=float)
    length = len(error)
    if error.ndim != 1 or length < 1024 or not np.all(np.isfinite(error)):
        raise BenchError(f"the phase record of {length} samples is too short or not finite")
    periods = fraction * length
    if not 0 < fraction < 1 or abs(periods - round(periods)) > 1e-6:
        raise BenchError(f"the record of {length} cycles does not hold whole periods of the fraction {fraction:g}")
    window = np.hanning(length)
    amplitude = 2 * np.abs(np.fft.rfft(error * window)) / window.sum()
    spurs = []
    for harmonic in range(1, harmonics + 1):
        bin_ = round(harmonic * periods) % length
        bin_ = min(bin_, length - bin_)
        if bin_ == 0:
            continue
        peak = amplitude[max(bin_ - 1, 1):bin_ + 2].max()
        spurs.append((bin_ * fits.F_REF / length, 20 * math.log10(max(peak, 1e-300) / 2)))
    if not spurs:
        raise BenchError(f"every harmonic of the fraction {fraction:g} folds onto the carrier")
    return spurs


def worst_spur(results):
    """Case and offset of the highest fractional spur over the cases."""
    if not results:
        raise BenchError("no spur run to take the worst of")
    name = max(results, key=lambda case: max(level for _, level in results[case]))
    offset, level = max(results[name], key=lambda spur: spur[1])
    return name, offset, level


def run_spur(binary, folder, case, calibration, plusargs):
    log_path = folder / "phase.log"
    text = run_model(binary, folder, case, calibration, plusargs + [
        "+settle_cycles=0", "+measure_cycles=0", "+spur=1", f"+spur_settle_cycles={SPUR_SETTLE_CYCLES}",
        f"+spur_cycles={SPUR_CYCLES}", f"+phase_log={log_path}"], trace=False)
    log = read_trace(log_path, PHASE_COLUMNS)
    if len(log["cycle"]) != SPUR_CYCLES:
        raise BenchError(f"case {case.name}: the phase record holds {len(log['cycle'])} cycles, not {SPUR_CYCLES}")
    return fractional_spurs(phase_error(log, case.n), case.n % 1)


# lock time
def release_time_ps(text):
    found = re.search(r"^model_bench: reset released at (\S+) ps, stored calibration (\d)$", text, re.M)
    if not found:
        raise BenchError("the lock run's log does not give the reset release")
    if found.group(2) != "0":
        raise BenchError("the lock run started from stored calibration, not from the band search")
    return float(found.group(1))


def lock_time_us(trace, release_ps):
    """Time from the reset release to the first trace row with the lock flag set, and the band
    there. A flag already set at the release, or never set, gives no figure."""
    time_ps = trace["time_ns"] * 1e3
    after = time_ps > release_ps
    if not np.any(after):
        raise BenchError("the trace ends before the reset release")
    if trace["lock"][np.argmax(after)] != 0:
        raise BenchError("the lock flag is set at the reset release")
    flagged = np.nonzero(after & (trace["lock"] == 1))[0]
    if len(flagged) == 0:
        raise NoFigure("the lock flag never rose")
    first = flagged[0]
    return (time_ps[first] - release_ps) * 1e-6, int(trace["band"][first])


def slowest_lock(results):
    if not results:
        raise BenchError("no lock run to take the slowest of")
    return max(results, key=results.get)


def loop_start_ps(text):
    """The divider edge's time from the reference edge in the first cycle that the loop acts on."""
    found = re.findall(r"^model_bench: loop start at cycle \d+, divider edge (\S+) ps from the reference$", text, re.M)
    if not found:
        raise BenchError("the lock run's log does not give the phase at loop start")
    value = float(found[0])
    if not (math.isfinite(value) and abs(value) <= T_REF_PS):
        raise BenchError(f"phase at loop start {value} ps lies beyond a reference period")
    return value


def with_step(plusargs, step):
    """The model's arguments with the TDC step replaced."""
    kept = [arg for arg in plusargs if not arg.startswith("+tdc_step_ps=")]
    if len(kept) != len(plusargs) - 1:
        raise BenchError("the model's arguments do not hold exactly one TDC step")
    return kept + [f"+tdc_step_ps={step * 1e12:.4f}"]


def run_lock(vvp, folder, case, calibration, plusargs, start):
    """Lock time, the band found and the phase at loop start of one start from reset."""
    text = run_model(vvp, folder, case, calibration, plusargs + start_plusargs(start) + [
        "+cal_stored=0", "+lock_only=1", "+settle_cycles=0", "+measure_cycles=0"])
    lock_us, band = lock_time_us(read_trace(folder / "model.trace", LOCK_COLUMNS), release_time_ps(text))
    return lock_us, band, loop_start_ps(text)


def lock_sweep(vvp, folder, cases, calibrations, plusargs, label=""):
    """Lock time of every spread case at every start; prints each run's figure and returns the
    figures by run name with the count of runs."""
    results, expected = {}, 0
    for case in cases:
        for k, start in enumerate(LOCK_STARTS):
            name = f"{case.name}{label}_start{k}"
            expected += 1
            try:
                lock_us, band, start_ps = run_lock(vvp, folder / f"lock_{name}", case, calibrations[case.name],
                                                   plusargs, start)
            except NoFigure as error:
                print(f"model lock_{name}: no figure, {error}")
                continue
            results[name] = lock_us
            print(f"model lock_{name}: oscillator at {start.osc_phase / 2:g} period, reference "
                  f"{start.reference_ps / 1e3:.4g} ns later, divider edge {start_ps / 1e3:+.3f} ns from the "
                  f"reference at loop start, band {band}")
            print(f"lock_us_{name} = {lock_us:.4g}")
    return results, expected


def run_drift(vvp, folder, case, calibration, plusargs, shift_pct):
    text = run_model(vvp, folder, case, calibration, plusargs + [
        f"+settle_cycles={TRIANGLE_CYCLES}", "+measure_cycles=0", f"+drift_pct={shift_pct:.4f}",
        f"+drift_us={DRIFT_US:g}", f"+drift_hold_us={DRIFT_HOLD_US:g}"], strict=False)
    start, _, end, assertions = drift_cycles(text)
    figures = drift_figures(read_trace(folder / "model.trace", DRIFT_COLUMNS), start, end)
    return dict(figures, assertions=assertions)


# tdc timer
def timer_intervals():
    return [2e-9] * tdc_bench.WARMUP + [TIMER_WINDOWS[0], 2e-9, TIMER_WINDOWS[1], 2e-9]


def timer_window(over_windows, expected=len(TIMER_WINDOWS)):
    """The ring's run time in an over-range window, from the (en high time, timer to en fall) pairs
    of the tdc bench's latency. Every over-range window must give one, within TIMER_RANGE, and the
    windows must agree within TIMER_AGREEMENT; the mean is the model's over-range time."""
    windows = [float(total) for total, _ in over_windows]
    if len(windows) != expected:
        raise BenchError(f"the timer run gave {len(windows)} over-range windows, expected {expected}")
    if not all(math.isfinite(w) and TIMER_RANGE[0] < w < TIMER_RANGE[1] for w in windows):
        raise BenchError(f"over-range windows {windows} lie outside {TIMER_RANGE[0] * 1e9:g} to "
                         f"{TIMER_RANGE[1] * 1e9:g} ns")
    if max(windows) - min(windows) > TIMER_AGREEMENT:
        raise BenchError(f"over-range windows {windows} differ by more than {TIMER_AGREEMENT * 1e12:g} ps")
    return float(np.mean(windows)), windows


def measure_timer(corner):
    """The TDC window's timer on transistors at the corner: the tdc bench's deck with two
    over-range windows."""
    run = corner.folder / "tdc_timer"
    intervals = timer_intervals()
    try:
        refs, _, _ = tdc_bench.run_bench(str(run), str(corner.header), str(corner.netlist), intervals,
                                         vdd=corner.vdd, pace=0)
        _, over = tdc_bench.latency(str(run), refs, intervals, corner.vdd)
    except tdc_bench.tm.DecodeError as error:
        raise BenchError(f"tdc timer run: {error}") from None
    return timer_window(over)


# tdc
def fit_tdc(corner):
    windows = [2.0e-9] * TDC_WARMUP + list(TDC_WINDOWS)
    sources = 5e-9 + np.arange(len(windows)) * fits.T_REF
    stop = 5e-9 + (len(windows) - 1 + 0.8) * fits.T_REF
    folder, _, _ = fits.run_spice(corner, "tdc_fit", fits.tdc_deck(corner, windows, stop))
    names = ["ref_clk", "div"] + [f"s{k}" for k in range(15)] + [f"q{k}" for k in range(5)] + ["sign", "over"]
    t, traces = waveform.load_wrdata(folder / "tdc.txt", names)
    leads, codes = fits.tdc_codes(t, traces, corner.vdd, windows, sources, TDC_WARMUP)
    return dict(fits.tdc_line(leads, codes), codes=codes)


def main():
    clock = CpuClock()
    corner = fits.Corner()
    model_folder = corner.folder / "model"
    model_folder.mkdir(parents=True, exist_ok=True)

    tdc = fit_tdc(corner)
    clock.mark("tdc")
    print("run tdc fit: transistors, windows 1.5 to 3.9 ns")
    print(f"fit_tdc_step_ps = {tdc['step'] * 1e12:.4g}")

    over, windows = measure_timer(corner)
    clock.mark("tdc timer")
    print(f"run tdc timer: transistors, the tdc bench's deck without its pacer, over-range windows of "
          f"{' and '.join(f'{w * 1e9:g}' for w in TIMER_WINDOWS)} ns after {tdc_bench.WARMUP} warm-up windows")
    for window, found in zip(TIMER_WINDOWS, windows):
        print(f"tdc_timer_window_{window * 1e9:g}_ns = {found * 1e9:.3f}")
    print(f"tdc_over_ns = {over * 1e9:.3f} (the model's over-range time, mean of the windows above)")

    # mid-code frequency of every band in one run
    (mids,), delays = measure_oscillator(corner, "osc_bands", list(range(BANDS)), [(MID_CODE, corner.vdd)])
    clock.mark("oscillator bands")
    print(f"run oscillator bands: transistors, every band at code {MID_CODE} stepped in one run")
    for band, frequency in enumerate(mids):
        print(f"fit_band{band}_ghz = {frequency / 1e9:.5g}")

    # outer curve codes of the bands the cases use, each code from its own operating point
    used = sorted({nearest_band(mids, centre_frequency(case)) for case in CASES})
    (lows, highs), curve_delays = measure_oscillator(
        corner, "osc_curves", used, [(CURVE_CODES[0], corner.vdd), (CURVE_CODES[2], corner.vdd)])
    delays += curve_delays
    clock.mark("oscillator curves")
    if not delays:
        raise BenchError("the divider gave no edge in the oscillator runs")
    curves = {band: (low, high) for band, low, high in zip(used, lows, highs)}
    table = build_table(mids, curves)
    divider_delay = float(np.median(delays))
    print(f"run oscillator curves: transistors, bands {' '.join(map(str, used))} at codes "
          f"{CURVE_CODES[0]} and {CURVE_CODES[2]}, each code from its own operating point")
    for band in used:
        low, high = curves[band]
        print(f"fit_band{band}_code{CURVE_CODES[0]}_ghz = {low / 1e9:.5g}")
        print(f"fit_band{band}_code{CURVE_CODES[2]}_ghz = {high / 1e9:.5g}")
        chord = (table_frequency(table[band], 896) - table_frequency(table[band], 128)) / 768
        print(f"fit_band{band}_kdco_khz = {chord / 1e3:.4g}")
    print(f"fit_divider_delay_ps = {divider_delay * 1e12:.4g}")

    calibrations = {case.name: stored_calibration(table, case) for case in CASES}

    # supply sensitivity at the 1.2 GHz band and code, both supplies in the same deck with the
    # same timing, because the ring's start-up tail (2.4% at ss from 15 to 35 ns) would otherwise
    # enter the shift
    supply_case = calibrations["spread_1200"]
    low_supply = corner.vdd * (1 - SUPPLY_DROP)
    (at_nominal,), (at_low,) = measure_oscillator(
        corner, "osc_supply", [supply_case.band], [(supply_case.code, corner.vdd), (supply_case.code, low_supply)])[0]
    clock.mark("oscillator supply")
    nominal = table_frequency(table[supply_case.band], supply_case.code)
    shift_pct = 100 * (at_low / at_nominal - 1)
    print(f"run oscillator supply: transistors, band {supply_case.band} code {supply_case.code} at {corner.vdd:.4g} V "
          f"and at {low_supply:.4g} V, each from its own operating point, measured over the same window")
    print(f"osc_supply_table_ghz = {nominal / 1e9:.5g}")
    print(f"osc_supply_nominal_ghz = {at_nominal / 1e9:.5g}")
    print(f"osc_supply_low_ghz = {at_low / 1e9:.5g}")
    print(f"osc_supply_shift_pct = {shift_pct:.4g}")

    # the model's parameter files
    table_path = model_folder / "oscillator_table.txt"
    write_table(table_path, table)
    plusargs = [f"+osc_table={table_path}", f"+tdc_step_ps={tdc['step'] * 1e12:.4f}",
                f"+tdc_over_ns={over * 1e9:.4f}", f"+divider_retime_ps={divider_delay * 1e12:.3f}"]
    (model_folder / "plusargs.txt").write_text("".join(arg + "\n" for arg in plusargs))

    vvp, origin = model_binary(model_folder)
    print(f"model: Verilator build of the model and RTL, {origin}")
    clock.mark("model build")
    # bandwidth and peaking from reset through the sequencer's own calibration, at each start
    results, failed = {}, 0
    for case in CASES:
        calibration = calibrations[case.name]
        amplitudes = [tone_amplitude_ps(case.n, tone) for tone in TONES_HZ]
        print(f"run model {case.name}: model fitted above on transistor block runs, RTL in Verilator, N {case.n:g}, "
              f"spread {'on' if case.spread else 'off'}, from reset with the band search, gain count and "
              f"cancellation gain preset for a {NOMINAL_STEP * 1e12:.0f} ps step, tones of {min(amplitudes):.1f} to "
              f"{max(amplitudes):.1f} ps ({TONE_ERROR:g} output period over (f / {ERROR_CORNER / 1e3:g} kHz)^2 "
              f"up to {ERROR_PEAK:g}), starts {describe_starts(TONE_STARTS)}")
        case_results = {}
        for k, start in enumerate(TONE_STARTS):
            name = f"{case.name}_start{k}"
            try:
                run = run_case(vvp, model_folder / name, case, calibration, plusargs, tdc["step"], start)
                peak = max(run["peaks"])
                if peak >= TONE_ERROR_LIMIT:
                    raise NoFigure(f"a tone's phase error reached {peak:.3f} period, not under {TONE_ERROR_LIMIT:g}")
                corner_hz, peaking = bandwidth(TONES_HZ, run["gains"])
            except NoFigure as error:
                print(f"model {name}: no figure, {error}")
                continue
            finally:
                clock.mark(f"model {case.name}")
            case_results[name] = (corner_hz, peaking)
            print(f"model {name}: {run['calibration']}")
            for tone, gain, error in zip(TONES_HZ, run["gains"], run["peaks"]):
                print(f"model {name} tone {tone / 1e6:.3f} MHz: {20 * math.log10(abs(gain)):+.2f} dB "
                      f"{math.degrees(np.angle(gain)):+.1f} deg, peak error {error:.3f} period")
            print(f"bw_mhz_{name} = {corner_hz / 1e6:.4g}")
            print(f"peaking_db_{name} = {peaking:.3g}")
            print(f"tone_error_period_{name} = {max(run['peaks']):.3g}")
            print(f"gain_error_pct_{name} = {100 * run['gain_error']:.3g}")
            print(f"model {name}: lock flag low at the end of {run['lock_low']} of {len(TONES_HZ)} tone windows")
        if len(case_results) < len(TONE_STARTS):
            failed += 1
            print(f"bw_mhz_{case.name} and peaking_db_{case.name}: not printed, "
                  f"{len(TONE_STARTS) - len(case_results)} of {len(TONE_STARTS)} starts gave no figure")
            continue
        bandwidth_start, peaking_start = worst_case(case_results)
        print(f"bw_mhz_{case.name}: start farthest from 1 MHz, {bandwidth_start}")
        print(f"bw_mhz_{case.name} = {case_results[bandwidth_start][0] / 1e6:.4g}")
        print(f"peaking_db_{case.name}: largest, {peaking_start}")
        print(f"peaking_db_{case.name} = {case_results[peaking_start][1]:.3g}")
        results.update(case_results)

    if failed == 0:
        bandwidth_case, peaking_case = worst_case(results)
        print(f"bw_mhz: run farthest from 1 MHz, {bandwidth_case}")
        print(f"bw_mhz = {results[bandwidth_case][0] / 1e6:.4g}")
        print(f"peaking_db: largest, {peaking_case}")
        print(f"peaking_db = {results[peaking_case][1]:.3g}")
    else:
        print(f"bw_mhz and peaking_db: not printed, {failed} of {len(CASES)} cases gave no figure")

    # reset to lock over the oscillator's start phase and the reference's delay
    spread_cases = [case for case in CASES if case.spread]
    for case in spread_cases:
        print(f"run model lock_{case.name}: model fitted above on transistor block runs, RTL in Verilator, N {case.n:g}, "
              "spread on, from reset with the band search, gain count and cancellation gain preset, starts "
              f"{describe_starts(LOCK_STARTS)}")
    lock_results, expected = lock_sweep(vvp, model_folder, spread_cases, calibrations, plusargs)
    clock.mark("model lock")
    print(f"model lock: {len(LOCK_STARTS) * len(spread_cases)} runs")
    if len(lock_results) == expected:
        slowest = slowest_lock(lock_results)
        print(f"lock_us: slowest of {expected} runs, {slowest}")
        print(f"lock_us = {lock_results[slowest]:.4g}")
    else:
        print(f"lock_us: not printed, {expected - len(lock_results)} of {expected} lock runs gave no figure")

    # the same sweep with the TDC step that the extracted ring may reach at ss
    if corner.name == SLOW_STEP_CORNER:
        print(f"run model lock step {SLOW_STEP * 1e12:.0f} ps: as the lock runs above with a TDC step of "
              f"{SLOW_STEP * 1e12:.0f} ps in place of the fitted {tdc['step'] * 1e12:.4g} ps, the gain preset "
              f"still for {NOMINAL_STEP * 1e12:.0f} ps")
        slow_results, slow_expected = lock_sweep(vvp, model_folder, spread_cases, calibrations,
                                                 with_step(plusargs, SLOW_STEP), f"_step{SLOW_STEP * 1e12:.0f}ps")
        clock.mark("model lock step")
        if len(slow_results) == slow_expected:
            slowest = slowest_lock(slow_results)
            print(f"lock_us_step_{SLOW_STEP * 1e12:.0f}ps: slowest of {slow_expected} runs, {slowest}")
            print(f"lock_us_step_{SLOW_STEP * 1e12:.0f}ps = {slow_results[slowest]:.4g}")
            print(f"lock_budget_us_step_{SLOW_STEP * 1e12:.0f}ps = {LOCK_BUDGET_US - slow_results[slowest]:.4g}")
        else:
            print(f"lock_us_step_{SLOW_STEP * 1e12:.0f}ps: not printed, {slow_expected - len(slow_results)} of "
                  f"{slow_expected} lock runs gave no figure")

    # spread depth as the monitor reads it, against the model's own edges over the same quarters
    depth_results = {}
    for case in CASES:
        if not case.spread:
            continue
        calibration = calibrations[case.name]
        print(f"run model depth_{case.name}: model fitted above on transistor block runs, RTL in Verilator, N {case.n:g}, "
              f"spread on, band {calibration.band} code {calibration.code}, the monitor's first window of "
              f"{DEPTH_TRIANGLES} triangles read through the registers, against the oscillator edges that the "
              "model counted in the same quarters")
        try:
            found = run_depth(vvp, model_folder / f"depth_{case.name}", case, calibration, plusargs)
        except NoFigure as error:
            print(f"model depth_{case.name}: no figure, {error}")
            continue
        finally:
            clock.mark(f"model depth {case.name}")
        depth_results[case.name] = found
        suffix = case.name.split("_")[-1]
        print(f"model depth_{case.name}: window from cycle {found['first']} to {found['last']}")
        print(f"depth_pct_{suffix} = {found['monitor']:.4f}")
        print(f"depth_model_pct_{suffix} = {found['model']:.4f}")
        print(f"depth_error_pct_{suffix} = {found['error']:.4f}")
    if len(depth_results) == 2:
        farthest, worst = worst_depth(depth_results)
        print(f"depth_pct: farthest from {100 * SPREAD:g}%, {farthest}")
        print(f"depth_pct = {depth_results[farthest]['monitor']:.4f}")
        print(f"depth_error_pct: largest, {worst}")
        print(f"depth_error_pct = {depth_results[worst]['error']:.4f}")
    else:
        print("depth_pct and depth_error_pct: not printed, a depth run gave no figure")

    # fractional spurs with spread off, from stored calibration
    spur_results = {}
    for case in SPUR_CASES:
        calibration = stored_calibration(table, case)
        print(f"run model {case.name}: model fitted above on transistor block runs, RTL in Verilator, N {case.n:.7g}, "
              f"spread off, band {calibration.band} code {calibration.code}, the oscillator's phase at each reference "
              f"edge over {SPUR_CYCLES} cycles from {SPUR_SETTLE_CYCLES} cycles after the lock flag, spurs at the "
              f"first {SPUR_HARMONICS} multiples of the fraction folded below {fits.F_REF / 2e6:g} MHz, "
              f"{fits.F_REF / SPUR_CYCLES / 1e3:.3g} kHz bins; noiseless, so quantization alone sets the spectrum")
        try:
            spur_results[case.name] = run_spur(vvp, model_folder / case.name, case, calibration, plusargs)
        except NoFigure as error:
            print(f"model {case.name}: no figure, {error}")
            continue
        finally:
            clock.mark(f"model {case.name}")
        offset, level = max(spur_results[case.name], key=lambda spur: spur[1])
        print(f"spur_dbc_{case.name} = {level:.4g}")
        print(f"spur_offset_khz_{case.name} = {offset / 1e3:.6g}")
    if len(spur_results) == len(SPUR_CASES):
        name, offset, level = worst_spur(spur_results)
        print(f"spur_dbc: highest, {name} at {offset / 1e3:.6g} kHz")
        print(f"spur_dbc = {level:.4g}")
    else:
        print(f"spur_dbc: not printed, {len(SPUR_CASES) - len(spur_results)} of {len(SPUR_CASES)} spur runs gave no figure")

    # supply drift after the band choice, at the case whose band and code the shift was measured at
    case = next(case for case in CASES if case.name == "spread_1200")
    print(f"run model drift_1200: model fitted above on transistor block runs, RTL in Verilator, N {case.n:g}, spread on, "
          f"band {supply_case.band} code {supply_case.code}, every band's frequency moved by the fitted supply "
          f"shift of {shift_pct:.4g}% in a ramp of {DRIFT_US:g} us after {TRIANGLE_CYCLES} cycles in lock, then "
          f"held {DRIFT_HOLD_US:g} us; lock, loss of lock, model assertions and the DAC code judged from the "
          "ramp's start to the hold's end")
    try:
        drift = run_drift(vvp, model_folder / "drift_1200", case, supply_case, plusargs, shift_pct)
    except NoFigure as error:
        print(f"model drift_1200: no figure, {error}")
    else:
        row = table[supply_case.band]
        expected = code_for(row, nominal / (1 + shift_pct / 100)) - code_for(row, nominal)
        print(f"drift_code_travel_lsb = {drift['travel']:.4g}")
        print(f"drift_table_travel_lsb = {expected}")
        print(f"drift_code_low = {drift['low']}")
        print(f"drift_code_high = {drift['high']}")
        print(f"drift_code_margin_lsb = {drift['margin']}")
        print(f"drift_lock_low_cycles = {drift['lock_low']}")
        print(f"drift_lol_cycles = {drift['lol_high']}")
        print(f"drift_assertions = {drift['assertions']}")
        print("drift_hold: 1 when lock stays high, loss of lock low, no model assertion fails and the code "
              "stays off its rails")
        print(f"drift_hold = {int(drift['held'] and drift['assertions'] == 0)}")
    clock.mark("model drift_1200")

    clock.mark("figures")
    for step, seconds in clock.steps.items():
        print(f"cpu {step}: {seconds:.1f} s")
    print(f"cpu_minutes = {CpuClock.total() / 60:.3g}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--build"]:
            build_model(BUILT_MODEL.parents[1])
        else:
            main()
    except (BenchError, ValueError, FileNotFoundError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
