#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.lock import cancelled_error, read_loop_log


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a loop log: cancelled error, DAC code and lock flag.")
    parser.add_argument("log", help="loop log CSV (cycle,t_ref,t_div,e_q,lock[,dac_code][,phi])")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--title", default=None)
    parser.add_argument("--fout-ghz", type=float, default=1.2,
                        help="output frequency that sets the period e_q is scaled by (default 1.2)")
    args = parser.parse_args(argv)

    log = read_loop_log(args.log)
    time_us = log["t_ref"] * 1e6
    error_ps = cancelled_error(log["t_ref"], log["t_div"], log["e_q"], 1e-9 / args.fout_ghz) * 1e12

    panels = [("cancelled error (ps)", error_ps)]
    if "phi" in log:
        panels.append(("phi (periods)", log["phi"]))
    if "dac_code" in log:
        panels.append(("DAC code", log["dac_code"]))
    panels.append(("lock", log["lock"]))

    ratios = [3] + [1.5] * (len(panels) - 2) + [1]
    figure, axes = plt.subplots(len(panels), 1, sharex=True, figsize=(8, 5), dpi=100,
                                gridspec_kw={"height_ratios": ratios})
    for axis, (label, values) in zip(axes, panels):
        if label == "lock":
            axis.step(time_us, values, where="post", linewidth=1)
            axis.set_ylim(-0.2, 1.2)
            axis.set_yticks([0, 1])
        else:
            axis.plot(time_us, values, linewidth=0.8)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=8)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (us)", fontsize=8)
    if args.title:
        axes[0].set_title(args.title, fontsize=9)
    figure.align_ylabels(axes)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
