"""Restart error of the gated ring against a free-running copy.

Both rings start from one state. The gated ring runs only inside its windows, so after every window
it lags the free copy by the time it has been held. Any change of that lag beyond the nominal hold
(reference period less the window) is error that the ring adds at its stop and restart, and because
it depends on where the ring stopped it is not shaped.
"""
import argparse
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tdc_bench as bench
import tdc_measure as tm

PERIOD = 5e-9
FIRST = 0.5e-9
STAGES = 15
SETTLE = 0.4e-9
RING = [f"g{k}" for k in range(STAGES)]
FREE = [f"f{k}" for k in range(STAGES)]


def restart_windows(count=24, seed=3):
    """Windows of 1.2 ns plus up to one ring period, so the stop phases spread over the ring."""
    return list(1.2e-9 + np.random.default_rng(seed).uniform(0, 0.75e-9, count))


def start_levels():
    """Ring state just after s0 rises, stage 1 next to flip."""
    return [1] + [k % 2 for k in range(1, STAGES)]


def write_deck(path, header, netlist, windows, vdd, max_step, period=PERIOD, options="method=trap klu"):
    stop = FIRST + len(windows) * period
    starts = [FIRST + k * period for k in range(len(windows))]
    gate = bench.pwl_edges([(t, d) for t, d in zip(starts, windows)], 0.1e-9, None)
    levels = start_levels()
    initial = " ".join(f"v({a})={vdd * b:g} v({c})={vdd * b:g}" for a, c, b in zip(RING, FREE, levels))
    lines = [
        "* gated ring restart against a free-running copy",
        f".include {os.path.abspath(header)}",
        f".include {bench.STDCELLS}",
        f".include {os.path.abspath(netlist)}",
        "",
        "vbench vdd_bench 0 {vdd}",
        "vgated vdd_gated 0 {vdd}",
        "vfree vdd_free 0 {vdd}",
        "",
        "* window through kit drivers; their delay is equal in every window",
        f"vwindow window_in 0 pwl({gate})",
        "rwindow window_in window_rc 1k",
        "xshape window_rc 0 0 vdd_bench vdd_bench window sky130_fd_sc_hd__buf_2",
        "xdrive_en window 0 0 vdd_bench vdd_bench en sky130_fd_sc_hd__buf_8",
        "xdrive_en_b window 0 0 vdd_bench vdd_bench en_b sky130_fd_sc_hd__clkinv_8",
        "",
        "xgated en en_b " + " ".join(RING) + " vdd_gated 0 gro",
        "xfree vdd_free 0 " + " ".join(FREE) + " vdd_free 0 gro",
        "",
        "* readout buffers as the load of both rings",
    ]
    for k in range(STAGES):
        lines.append(f"xgatedbuf{k} {RING[k]} 0 0 vdd_bench vdd_bench go{k} sky130_fd_sc_hd__buf_1")
        lines.append(f"xfreebuf{k} {FREE[k]} 0 0 vdd_bench vdd_bench fo{k} sky130_fd_sc_hd__buf_1")
    saved = ["v(en)"] + [f"v({n})" for n in RING + FREE]
    lines += [
        "",
        f".ic {initial}",
        f".options {options}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 10p {stop:.6e} 0 {max_step:.3e}",
        "wrdata restart.txt " + " ".join(saved),
        "echo restart done",
        ".endc",
        ".end",
    ]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return starts


def full_swings(t, v, vdd, rising):
    """Mid-rail crossing times of swings that pass 0.3 and 0.7 of vdd.

    A node frozen near mid-rail during a hold wanders across vdd/2 without switching, so plain
    crossings would count edges that the ring never made.
    """
    level = np.where(v > 0.7 * vdd, 1.0, np.where(v < 0.3 * vdd, 0.0, np.nan))
    known = np.where(~np.isnan(level))[0]
    if known.size == 0:
        return np.array([])
    state = level[known[np.maximum(np.searchsorted(known, np.arange(v.size), side="right") - 1, 0)]]
    changes = np.where(np.diff(state) == (1 if rising else -1))[0] + 1
    middle = bench.crossings(t, v, vdd / 2, rising)
    return np.array([middle[middle <= t[i]][-1] for i in changes if np.any(middle <= t[i])])


def edge_times(t, traces, vdd):
    """Full-swing edges of every ring node, keyed by (node, rising)."""
    return {(node, rising): full_swings(t, v, vdd, rising) for node, v in enumerate(traces) for rising in (True, False)}


def restart_errors(t, en, gated, free, starts, windows, vdd, period=PERIOD):
    """Error of each restart in ring steps, less its mean, the free ring's step and the mean excess.

    An error is positive when the ring lost phase over the hold before the window.

    The m-th crossing of a node in one direction in the gated ring is matched with the m-th of the
    same node and direction in the free ring, and their time difference is the gated ring's lag.
    The lag over the settled part of every window is compared with the nominal hold before it.
    """
    gated_edges = edge_times(t, gated, vdd)
    free_edges = edge_times(t, free, vdd)
    rises = free_edges[(0, True)]
    if rises.size < 4:
        raise tm.DecodeError(f"the free ring's stage 0 rose {rises.size} times")
    step = np.median(np.diff(rises)) / (2 * STAGES)

    opens = bench.crossings(t, en, vdd / 2)
    closes = bench.crossings(t, en, vdd / 2, rising=False)
    lags = []
    for k, (start, window) in enumerate(zip(starts, windows)):
        opened = opens[(opens > start) & (opens < start + window)]
        closed = closes[(closes > start + window) & (closes < start + window + 1e-9)]
        if opened.size != 1 or closed.size != 1:
            raise tm.DecodeError(f"window {k}: {opened.size} rises and {closed.size} falls of en")
        lag = []
        for key, times in gated_edges.items():
            for m in np.where((times > opened[0] + SETTLE) & (times < closed[0]))[0]:
                if m >= free_edges[key].size:
                    raise tm.DecodeError(f"window {k}: the gated ring is ahead of the free ring")
                lag.append(times[m] - free_edges[key][m])
        if len(lag) < 10:
            raise tm.DecodeError(f"window {k}: {len(lag)} settled crossings")
        lags.append(np.mean(lag))
    lags = np.array(lags)
    hold = period - np.asarray(windows[:-1])
    excess = np.diff(lags) - hold
    return (excess - excess.mean()) / step, step, excess.mean()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--run", required=True)
    parser.add_argument("--windows", type=int, default=24)
    parser.add_argument("--max-step", type=float, default=10e-12)
    parser.add_argument("--period", type=float, default=PERIOD)
    parser.add_argument("--options", default="method=trap klu", help="the deck's .options line")
    parser.add_argument("--figures", action="store_true", help="print only the figure")
    args = parser.parse_args()

    vdd = bench.header_vdd(args.header)
    windows = restart_windows(args.windows)
    os.makedirs(args.run, exist_ok=True)
    starts = write_deck(os.path.join(args.run, "deck.spice"), args.header, args.netlist, windows, vdd, args.max_step,
                        args.period, args.options)
    with open(os.path.join(args.run, "log.txt"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=args.run, stdout=log, stderr=subprocess.STDOUT)
    text = open(os.path.join(args.run, "log.txt")).read()
    if result.returncode != 0 or "restart done" not in text:
        raise tm.DecodeError(f"ngspice failed in {args.run}")

    data = np.loadtxt(os.path.join(args.run, "restart.txt"))
    if data.ndim != 2 or data.shape[1] != 2 + 2 * STAGES:
        raise tm.DecodeError("restart.txt does not hold the saved nodes")
    t = data[:, 0]
    en = data[:, 1]
    gated = [data[:, 2 + k] for k in range(STAGES)]
    free = [data[:, 2 + STAGES + k] for k in range(STAGES)]
    errors, step, offset = restart_errors(t, en, gated, free, starts, windows, vdd, args.period)
    np.savetxt(os.path.join(args.run, "errors.txt"), errors, fmt="%.4f")

    rms = float(np.sqrt(np.mean(errors ** 2)))
    print(f"restart_error_lsb = {rms:.3f}")
    if not args.figures:
        print(f"restart_error_peak_lsb = {np.abs(errors).max():.3f}")
        print(f"free_step_ps = {step * 1e12:.2f}")
        print(f"restart_offset_ps = {offset * 1e12:.2f}")


if __name__ == "__main__":
    main()
