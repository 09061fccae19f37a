import argparse
import os
import subprocess
import sys
import warnings

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tdc_bench as bench
import tdc_measure as tm

BITS = 5
PARK = 60e-9
FIRST = 2e-9
EDGE = 40e-12
# time allowed for the ripple after a clock edge before a park is judged
SETTLE = 2e-9
# bursts end at counts 10, 16, 21, 31 and 0, each parked with the clock high and then low,
# which parks every bit's own clock high and low in both states of the bit
BURSTS = (10, 6, 5, 10, 1)
OUTPUTS = [f"q{k}" for k in range(BITS)]
NODES = [f"xcounter.{name}{k}" for k in range(BITS) for name in "abt"]
COLUMNS = ["clk"] + OUTPUTS + NODES + ["supply"]


def clock_schedule(period, bursts=BURSTS, first=FIRST, park=PARK):
    """Rise times and high widths of the clock source, the rises of each burst and the end time.

    The last pulse of a burst stays high for one park and is followed by a low park.
    """
    pulses, rises_of_burst = [], []
    t = first
    for count in bursts:
        rises_of_burst.append([])
        for k in range(count):
            rises_of_burst[-1].append(t)
            if k < count - 1:
                pulses.append((t, period / 2))
                t += period
            else:
                pulses.append((t, park))
                t += 2 * park
    return pulses, rises_of_burst, t


def write_deck(path, header, netlist, period, vdd, max_step):
    pulses, bursts, stop = clock_schedule(period)
    source = bench.pwl_edges(pulses, EDGE, None)
    lines = [
        "* tspc counter hold bench",
        f".include {os.path.abspath(header)}",
        f".include {bench.STDCELLS}",
        f".include {os.path.abspath(netlist)}",
        "",
        "vbench vdd_bench 0 {vdd}",
        "vcounter vdd_counter 0 {vdd}",
        "",
        "* ring-rate clock through a resistor into the kit buffer that reads stage 0",
        f"vclock clock_source 0 pwl({source})",
        "rclock clock_source clock_in 1k",
        "cw_clock_in clock_in 0 2f",
        "xdrive clock_in 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_1",
        "cw_clk clk 0 2f",
        "",
        "xcounter clk clock " + " ".join(OUTPUTS) + " vdd_counter 0 tdc_counter",
        "",
        "* readout buffers as in the tdc",
        "xread_clock clock 0 0 vdd_bench vdd_bench read_clock sky130_fd_sc_hd__buf_1",
        "cw_read_clock read_clock 0 5f",
    ]
    for name in OUTPUTS:
        lines.append(f"xread_{name} {name} 0 0 vdd_bench vdd_bench read_{name} sky130_fd_sc_hd__buf_1")
        lines.append(f"cw_read_{name} read_{name} 0 5f")
    # count 0 with clk low, so every t and every clock above bit 0 is high, and b above bit 0 has evaluated low
    levels = {"a0": 0, "b0": vdd, "t0": vdd}
    for k in range(1, BITS):
        levels.update({f"a{k}": 0, f"b{k}": 0, f"t{k}": vdd})
    initial = " ".join(f"v(xcounter.{node})={level:g}" for node, level in levels.items())
    saved = [f"v({name})" for name in ["clk"] + OUTPUTS + NODES] + ["i(vcounter)"]
    lines += [
        "",
        f".ic {initial}",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 10p {stop:.6e} 0 {max_step:.3e}",
        "wrdata samples.txt " + " ".join(saved),
        "echo hold done",
        ".endc",
        ".end",
    ]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return bursts


def read_samples(path, columns=COLUMNS):
    """Time and named traces from a wrdata file with a single time column."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise tm.DecodeError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 10 or data.shape[1] != len(columns) + 1:
        raise tm.DecodeError(f"{path} holds {data.shape[1]} columns of {data.shape[0]} rows, "
                             f"expected {len(columns) + 1} columns")
    if not np.isfinite(data).all():
        raise tm.DecodeError(f"{path} holds values that are not numbers")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise tm.DecodeError(f"time in {path} does not increase")
    return t, {name: data[:, 1 + k] for k, name in enumerate(columns)}


def counts(outputs, vdd):
    return sum((np.asarray(v) > vdd / 2).astype(int) << k for k, v in enumerate(outputs))


def parks(t, clk, vdd, shortest=10e-9):
    """Clock levels held longer than shortest: (level, edge, end, rises before the edge)."""
    rises = tm.crossings(t, clk, vdd / 2)
    falls = tm.crossings(t, clk, vdd / 2, rising=False)
    edges = sorted([(r, 1) for r in rises] + [(f, 0) for f in falls])
    found = []
    for k, (edge, level) in enumerate(edges):
        end = edges[k + 1][0] if k + 1 < len(edges) else t[-1]
        if end - edge >= shortest:
            found.append((level, edge, end, int(np.sum(rises <= edge))))
    return found


def park_report(t, clk, outputs, nodes, vdd, start_count=0, settle=SETTLE):
    """Per park: level, expected and read count, count changes, largest node excursion and its node.

    A park is judged from settle after its clock edge, so the ripple that the edge starts is not a change.
    """
    count = counts(outputs, vdd)
    rows = []
    for level, edge, end, rises in parks(t, clk, vdd):
        start = edge + settle
        inside = (t >= start) & (t < end)
        if start >= end or inside.sum() < 2:
            raise tm.DecodeError(f"the park at {edge * 1e9:.2f} ns holds no samples after its settling time")
        first = np.argmax(inside)
        held = count[inside]
        expected = (start_count + rises) % (1 << len(outputs))
        excursion, worst = 0.0, None
        for name, v in nodes.items():
            swing = np.abs(v[inside] - v[first]).max()
            if worst is None or swing > excursion:
                excursion, worst = swing, name
        rows.append({"level": level, "edge": edge, "end": end, "expected": expected, "count": int(held[0]),
                     "changes": int(np.count_nonzero(np.diff(held))), "excursion": excursion, "node": worst})
    if not rows:
        raise tm.DecodeError("the clock was never parked")
    return rows


def coverage_gaps(rows, bits=BITS):
    """(bit, clock level, t level) triples that no park held, with t(k-1), the inverse of q(k-1), clocking bit k."""
    seen = set()
    for row in rows:
        for k in range(bits):
            clock = row["level"] if k == 0 else 1 - ((row["expected"] >> (k - 1)) & 1)
            seen.add((k, clock, 1 - ((row["expected"] >> k) & 1)))
    return [(k, c, b) for k in range(bits) for c in (1, 0) for b in (1, 0) if (k, c, b) not in seen]


def judge(rows, start, gaps):
    """Failures of a run: a count change in any park, a park entered at a wrong count, a state never parked."""
    failures = []
    if start:
        failures.append("the counter did not start from 0")
    changes = sum(row["changes"] for row in rows)
    if changes:
        failures.append(f"the count changed {changes} times while the clock was parked")
    errors = sum(row["count"] != row["expected"] for row in rows)
    if errors:
        failures.append(f"{errors} parks started from a wrong count")
    if gaps:
        failures.append("no park held " + ", ".join(f"bit {k} with clock {c} and t {b}" for k, c, b in gaps))
    return failures


def ripple_settle(t, clk, outputs, vdd, rise, settle=SETTLE, band=0.1):
    """Time from the clock's mid-rail rise after the source edge at rise to the last output entering
    band * vdd of its settled level; band 0.5 gives the last mid-rail crossing."""
    edges = tm.crossings(t, clk, vdd / 2)
    after = edges[(edges > rise) & (edges < rise + 0.5e-9)]
    if after.size != 1:
        raise tm.DecodeError(f"{after.size} clock rises within 0.5 ns of the source edge at {rise * 1e9:.2f} ns")
    edge = after[0]
    span = (t >= edge) & (t <= edge + settle)
    last = edge
    for v in outputs:
        final = np.interp(edge + settle, t, v)
        away = np.where(span & (np.abs(v - final) > band * vdd))[0]
        if away.size:
            k = min(away[-1], t.size - 2)
            level = final + np.sign(v[k] - final) * band * vdd
            last = max(last, t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))
    return last - edge


def supply_power(t, current, vdd, spans):
    """Mean power drawn over the given spans, from the supply source's current."""
    energy, time = 0.0, 0.0
    for start, end in spans:
        inside = (t >= start) & (t <= end)
        if inside.sum() < 2:
            raise tm.DecodeError(f"no samples from {start * 1e9:.2f} to {end * 1e9:.2f} ns")
        energy += -np.trapezoid(current[inside], t[inside]) * vdd
        time += t[inside][-1] - t[inside][0]
    return energy / time


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True, help="netlist holding tdc_counter")
    parser.add_argument("--run", required=True)
    parser.add_argument("--period", type=float, required=True, help="clock period while counting, 30 ring steps")
    parser.add_argument("--max-step", type=float, default=10e-12)
    args = parser.parse_args()

    vdd = bench.header_vdd(args.header)
    os.makedirs(args.run, exist_ok=True)
    bursts = write_deck(os.path.join(args.run, "deck.spice"), args.header, args.netlist, args.period, vdd, args.max_step)
    with open(os.path.join(args.run, "log.txt"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=args.run, stdout=log, stderr=subprocess.STDOUT)
    text = open(os.path.join(args.run, "log.txt")).read()
    bad = [word for word in ("aborted", "Fatal", "Error") if word in text]
    if result.returncode != 0 or "hold done" not in text or bad:
        raise tm.DecodeError(f"ngspice failed in {args.run} ({', '.join(bad) or 'no result'})")

    t, traces = read_samples(os.path.join(args.run, "samples.txt"))
    outputs = [traces[name] for name in OUTPUTS]
    rows = park_report(t, traces["clk"], outputs, {name: traces[name] for name in NODES}, vdd)
    gaps = coverage_gaps(rows)

    # the rise from 01111 to 10000 is the second burst's last
    settle_15 = ripple_settle(t, traces["clk"], outputs, vdd, bursts[1][-1])
    settle_worst = max(ripple_settle(t, traces["clk"], outputs, vdd, burst[-1]) for burst in bursts)
    middle_15 = ripple_settle(t, traces["clk"], outputs, vdd, bursts[1][-1], band=0.5)
    counting = [(b[0], b[-1]) for b in bursts if len(b) > 1]
    held = [(row["edge"] + SETTLE, row["end"]) for row in rows]
    p_count = supply_power(t, traces["supply"], vdd, counting)
    p_hold = supply_power(t, traces["supply"], vdd, held)

    start = int(counts([np.interp(FIRST - 0.1e-9, t, v) for v in outputs], vdd))
    changes = sum(row["changes"] for row in rows)
    errors = sum(row["count"] != row["expected"] for row in rows)
    worst = max(rows, key=lambda row: row["excursion"])
    print(f"start_count = {start:05b}")
    print(f"parks = {len(rows)}")
    print(f"count_changes = {changes}")
    print(f"count_errors = {errors}")
    print(f"largest_excursion_mv = {worst['excursion'] * 1e3:.1f} ({worst['node']}, clock "
          f"{'high' if worst['level'] else 'low'} at count {worst['expected']:05b})")
    print(f"ripple_settle_ps = {settle_15 * 1e12:.0f} (01111 to 10000)")
    print(f"ripple_settle_worst_ps = {settle_worst * 1e12:.0f}")
    print(f"ripple_mid_rail_ps = {middle_15 * 1e12:.0f} (01111 to 10000)")
    print(f"p_counting_uw = {p_count * 1e6:.2f} (clock period {args.period * 1e12:.0f} ps)")
    print(f"p_held_nw = {p_hold * 1e9:.1f}")
    print("clock  expected  read  changes  excursion_mv  node")
    for row in rows:
        print(f"{'high' if row['level'] else 'low':5s}  {row['expected']:05b}     {row['count']:05b} "
              f" {row['changes']:7d}  {row['excursion'] * 1e3:12.1f}  {row['node']}")
    failures = judge(rows, start, gaps)
    for failure in failures:
        print(f"failure: {failure}")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
