"""Ring states in the order they occur over one period, read from the buffered outputs of the whole TDC."""
import argparse
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tdc_bench as bench
import tdc_measure as tm

READ_THRESHOLD = 0.45


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--run", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    vdd = bench.header_vdd(args.header)
    intervals = [2e-9] * 3 + [6.5e-9]
    os.makedirs(args.run, exist_ok=True)
    # raw time points at a 5 ps maximum step, since a 2 ps output grid stalls the solver
    refs = bench.write_deck(os.path.join(args.run, "deck.spice"), args.header, args.netlist, intervals, 50e-12, vdd,
                            max_step=5e-12, raw=True)
    with open(os.path.join(args.run, "log.txt"), "w") as log:
        subprocess.run(["ngspice", "-b", "deck.spice"], cwd=args.run, stdout=log, stderr=subprocess.DEVNULL, check=True)
    if "bench done" not in open(os.path.join(args.run, "log.txt")).read():
        raise tm.DecodeError("ngspice did not finish")

    data = np.loadtxt(os.path.join(args.run, "samples.txt"))
    names = ["ref_clk", "read_clk", "div", "en"] + bench.OUTPUTS + bench.RING
    col = {n: data[:, 1 + i] for i, n in enumerate(names)}
    t = data[:, 0]
    # ring nodes at the kit buffer's threshold, which is what the buffers pass on once the ring stops
    threshold = READ_THRESHOLD * vdd
    ring = np.column_stack([col[f"xtdc.r{k}"] for k in range(15)]) > threshold
    count = sum((col[f"q{k}"] > vdd / 2).astype(int) << k for k in range(5))

    # the second and third rises of s0 inside the long window bound one clean period
    last = refs[-1]
    s0_up = bench.crossings(t, col["xtdc.r0"], threshold)
    s0_up = s0_up[(s0_up > last) & (s0_up < last + intervals[-1])]
    if s0_up.size < 3:
        raise tm.DecodeError("the long window holds fewer than two ring periods")
    start, stop = s0_up[1], s0_up[2]
    span = (t > start) & (t < stop)
    states = []
    for row in ring[span].astype(int):
        if not states or list(row) != states[-1]:
            states.append(list(row))
    settled = count[np.searchsorted(t, stop) - 3]
    if len(states) != 30:
        raise tm.DecodeError(f"{len(states)} distinct states in one period, expected 30")
    for a, b in zip(states, states[1:]):
        if sum(x != y for x, y in zip(a, b)) != 1:
            raise tm.DecodeError("two outputs changed at once")
    phases = [tm.phase(s, settled) for s in states]
    if np.any(np.diff(phases) != 1):
        raise tm.DecodeError(f"phases do not advance by one: {phases}")

    with open(args.out, "w") as f:
        f.write("# s14..s0 q, one ring period from just after s0 rises\n")
        f.write(f"# whole TDC schematic, {os.path.basename(os.path.dirname(os.path.abspath(args.header)))} corner, ring nodes at {READ_THRESHOLD} vdd\n")
        for state in states:
            f.write("".join(str(v) for v in reversed(state)) + f" {settled}\n")
    period = stop - start
    print(f"period_ps = {period * 1e12:.1f}, step_ps = {period / 30 * 1e12:.2f}, q = {settled}")


if __name__ == "__main__":
    main()
