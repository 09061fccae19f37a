import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure.waveform import crossings, load_wrdata  # noqa: E402

# one prescaler period, over which its load on the ring averages out
CYCLES = 16
DIVIDE = 16
BANDS = 16
BAND_NODES = re.compile(r"band\d_source|b\d")


class MeasureError(Exception):
    pass


def ring_frequency(t, v, level, start, cycles=CYCLES):
    """Mean frequency over the last whole cycles of the record, all of them after start."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if len(edges) < cycles + 1:
        raise MeasureError(f"{len(edges)} rising edges after settling, {cycles + 1} needed")
    return cycles / (edges[-1] - edges[-cycles - 1])


def prescaler_miscounts(t, ring, prescaled, level, start, periods=1):
    """Ring periods off 16 in every whole prescaler period after start, rise to rise and fall to fall.

    The prescaler's delay can sit within picoseconds of a whole ring period, and then a count of ring
    edges between its edges slips by one as the ring settles. Each period is measured in the mean ring
    period inside it instead, and rounded.
    """
    ring_edges = crossings(t, ring, level, "rise")
    counts = []
    for edge in ("rise", "fall"):
        prescaler_edges = crossings(t, prescaled, level, edge)
        prescaler_edges = prescaler_edges[prescaler_edges >= start]
        for first, second in zip(prescaler_edges[:-1], prescaler_edges[1:]):
            inside = ring_edges[(ring_edges > first) & (ring_edges <= second)]
            if len(inside) < 2:
                raise MeasureError(f"{len(inside)} ring edges in the prescaler period at {first:.4e} s")
            ring_period = (inside[-1] - inside[0]) / (len(inside) - 1)
            counts.append(round((second - first) / ring_period))
    if len(counts) < periods:
        raise MeasureError(f"{len(counts)} whole prescaler periods after settling, {periods} needed")
    return int(np.sum(np.abs(np.asarray(counts) - DIVIDE)))


def coverage(bands):
    """Covered range and least overlap of adjacent bands from {band: (f_code0, f_code1023)}."""
    if sorted(bands) != list(range(len(bands))) or len(bands) < 2:
        raise MeasureError("bands must be numbered from 0 without gaps")
    intervals = [(min(bands[b]), max(bands[b])) for b in sorted(bands)]
    overlaps = []
    for (low_a, high_a), (low_b, high_b) in zip(intervals, intervals[1:]):
        span = max(high_a - low_a, high_b - low_b)
        if span <= 0:
            raise MeasureError("a band has no span")
        overlaps.append(100 * (min(high_a, high_b) - max(low_a, low_b)) / span)

    # merge the bands and keep the widest piece, so a gap never counts as covered
    pieces = []
    for low, high in sorted(intervals):
        if pieces and low <= pieces[-1][1]:
            pieces[-1][1] = max(pieces[-1][1], high)
        else:
            pieces.append([low, high])
    low, high = max(pieces, key=lambda piece: piece[1] - piece[0])
    return low, high, min(overlaps)


def code_slope(codes, frequencies):
    """Least-squares frequency change per DAC step."""
    codes = np.asarray(codes, float)
    if len(codes) < 2 or len(set(codes)) < 2 or len(frequencies) != len(codes):
        raise MeasureError("a slope needs two different codes, each with a frequency")
    return float(np.polyfit(codes, np.asarray(frequencies, float), 1)[0])


def measure_slope(folder, vdd, settle):
    folder = Path(folder)
    currents = {}
    for line in (folder / "slope_current.txt").read_text().splitlines():
        match = re.fullmatch(r"code(\d+) supply_current (\S+)", line.strip())
        if not match:
            raise MeasureError(f"unreadable line {line!r}")
        currents[int(match.group(1))] = -float(match.group(2))
    frequencies = {}
    for code in sorted(currents):
        t, traces = load_wrdata(folder / f"slope_code{code}.txt", ["ring"])
        frequencies[code] = ring_frequency(t, traces["ring"], vdd / 2, settle)
    return frequencies, currents


def measure(folder, vdd, settle, top_settle=None):
    """Band frequencies at codes 0 and 1023 and the prescaler's miscounts at 1023.

    Code 1023 settles more slowly, so its frequency may be taken after its own settling time.
    """
    level = vdd / 2
    top_settle = settle if top_settle is None else top_settle
    bands = {}
    miscounts = 0
    for band in range(BANDS):
        pair = []
        for code in (0, 1023):
            path = Path(folder) / f"osc_band{band}_code{code}.txt"
            if not path.exists():
                raise MeasureError(f"{path} is missing")
            if code == 0:
                t, traces = load_wrdata(path, ["ring"])
                pair.append(ring_frequency(t, traces["ring"], level, settle))
            else:
                t, traces = load_wrdata(path, ["ring", "prescaled"])
                pair.append(ring_frequency(t, traces["ring"], level, top_settle))
                miscounts += prescaler_miscounts(t, traces["ring"], traces["prescaled"], level, settle)
        bands[band] = tuple(pair)
    return bands, miscounts


def initial_solutions(text):
    """Node voltages of each initial transient solution that an ngspice log prints, in order."""
    solutions = []
    table = None
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("Initial Transient Solution"):
            table = {}
            solutions.append(table)
            continue
        if table is None or fields == ["Node", "Voltage"] or (fields and set("".join(fields)) == {"-"}):
            continue
        if not fields:
            # blank lines stand before the header too, so only one after the first node ends the table
            if table:
                table = None
        elif len(fields) != 2:
            raise MeasureError(f"unreadable solution line {line!r}")
        elif not fields[0].endswith("#branch"):
            value = float(fields[1])
            if not np.isfinite(value):
                raise MeasureError(f"{fields[0]} is {fields[1]}")
            table[fields[0]] = value
    return solutions


def write_nodesets(log, folder, codes=(0, 1023)):
    """One .nodeset file for each code from the solutions of the operating-point log, in code order.

    The band lines are left unseeded. Every run sets them afresh, and band 0's levels as seeds made the
    search fail at every other band at ff.
    """
    solutions = initial_solutions(Path(log).read_text(errors="replace"))
    if len(solutions) != len(codes) or not all(solutions):
        raise MeasureError(f"{len(solutions)} initial solutions in {log}, expected {len(codes)}")
    for code, solution in zip(codes, solutions):
        lines = [f".nodeset v({node})={value:.6g}" for node, value in solution.items() if not BAND_NODES.fullmatch(node)]
        (Path(folder) / f"osc_held_code{code}.spice").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--settle", type=float)
    parser.add_argument("--top-settle", type=float, help="settling time before the frequency at code 1023")
    parser.add_argument("--slope", action="store_true")
    parser.add_argument("--nodesets", metavar="LOG", help="write the held operating points of LOG into folder")
    parser.add_argument("--codes", type=int, nargs="+", default=[0, 1023], help="codes of the solutions in LOG")
    args = parser.parse_args(argv)
    if args.nodesets:
        try:
            write_nodesets(args.nodesets, args.folder, args.codes)
        except (MeasureError, OSError, ValueError) as error:
            print(f"osc: {error}", file=sys.stderr)
            return 1
        return 0
    if args.vdd is None or args.settle is None:
        parser.error("--vdd and --settle are needed for figures")
    if args.slope:
        try:
            frequencies, currents = measure_slope(args.folder, args.vdd, args.settle)
            slope = code_slope(list(frequencies), list(frequencies.values()))
        except (MeasureError, OSError, ValueError) as error:
            print(f"osc: {error}", file=sys.stderr)
            return 1
        for code, frequency in frequencies.items():
            print(f"code{code}_ghz = {frequency / 1e9:.5f}")
            print(f"code{code}_dco_power_mw = {currents[code] * args.vdd * 1e3:.2f}")
        print(f"slope_khz_per_lsb = {slope / 1e3:.1f}")
        return 0
    try:
        bands, miscounts = measure(args.folder, args.vdd, args.settle, args.top_settle)
        low, high, overlap = coverage(bands)
    except (MeasureError, OSError, ValueError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1
    for band, (f0, f1023) in bands.items():
        print(f"band{band}_f0_ghz = {f0 / 1e9:.4f}")
        print(f"band{band}_f1023_ghz = {f1023 / 1e9:.4f}")
    print(f"f_low_ghz = {low / 1e9:.4f}")
    print(f"f_high_ghz = {high / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.1f}")
    print(f"prescaler_miscounts = {miscounts}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
