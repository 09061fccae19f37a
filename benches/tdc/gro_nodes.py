"""Node capacitances of a held gated-ring stage: output against the inner nodes beside its switches.

The ring is held with its outputs tied through 1 Gohm to a frozen state, so every inner node
settles where a real hold leaves it. A 1 GHz test current into each node gives its capacitance from the imaginary part of its admittance,
since an inner node held by a device that is on also has a resistive path to its rail.
"""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tdc_bench as bench
import tdc_measure as tm

STAGES = 15
FREQUENCY = 1e9
# stage 1 is the travelling edge of this state: its output is low and its inputs pull it up
STATE = [1] + [k % 2 for k in range(1, STAGES)]
PROBED = 1


def node_names(stage, netlist):
    """Output and inner nodes (up and down, with any branch suffix) of one stage of gro."""
    pattern = re.compile(rf"(up|down){stage}(_\w+)?")
    inner = set()
    body = False
    for line in open(netlist):
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            body = words[1] == "gro"
        elif words[0].lower() == ".ends":
            body = False
        elif body and words[0].lower().startswith("x"):
            inner.update(node for node in words[1:5] if pattern.fullmatch(node))
    return [f"s{stage}"] + sorted(inner)


def deck_node(node):
    """Ring outputs are the deck's r nodes; inner nodes sit inside xring."""
    return "r" + node[1:] if re.fullmatch(r"s\d+", node) else f"xring.{node}"


def write_deck(path, header, netlist, vdd, nodes):
    lines = [
        "* held gated-ring node capacitance",
        f".include {os.path.abspath(header)}",
        f".include {bench.STDCELLS}",
        f".include {os.path.abspath(netlist)}",
        "",
        "vring vdd_ring 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "xring 0 vdd_ring " + " ".join(f"r{k}" for k in range(STAGES)) + " vdd_ring 0 gro",
    ]
    for k, level in enumerate(STATE):
        lines.append(f"vhold{k} hold{k} 0 {vdd * level:g}")
        lines.append(f"rhold{k} hold{k} r{k} 1g")
        lines.append(f"xbuf{k} r{k} 0 0 vdd_bench vdd_bench o{k} sky130_fd_sc_hd__buf_1")
    for index, node in enumerate(nodes):
        lines.append(f"iprobe{index} 0 {deck_node(node)} dc 0 ac 0")
    lines += [".options klu", ".control", "set num_threads=1"]
    for index, node in enumerate(nodes):
        lines.append(f"alter iprobe{index} acmag = 1")
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        lines.append(f"let c{index} = imag(1 / v({deck_node(node)})) / {2 * np.pi * FREQUENCY:.6e}")
        lines.append(f"echo capacitance {node} $&c{index}")
        lines.append(f"alter iprobe{index} acmag = 0")
    lines += ["op", "print " + " ".join(f"v({deck_node(n)})" for n in nodes), "echo nodes done", ".endc", ".end"]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def read_capacitances(text, nodes):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "capacitance":
            found[words[1]] = float(words[2])
    missing = [n for n in nodes if n not in found]
    if missing or "nodes done" not in text:
        raise tm.DecodeError(f"no capacitance for {', '.join(missing) or 'the deck'}")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--run", required=True)
    args = parser.parse_args()

    vdd = bench.header_vdd(args.header)
    nodes = node_names(PROBED, args.netlist)
    if len(nodes) < 3:
        raise tm.DecodeError(f"stage {PROBED} of gro has no inner nodes in {args.netlist}")
    os.makedirs(args.run, exist_ok=True)
    write_deck(os.path.join(args.run, "deck.spice"), args.header, args.netlist, vdd, nodes)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=args.run, capture_output=True, text=True)
    open(os.path.join(args.run, "log.txt"), "w").write(result.stdout)
    found = read_capacitances(result.stdout, nodes)
    output = found[nodes[0]]
    print(f"output_ff = {output * 1e15:.2f}")
    for node in nodes[1:]:
        print(f"{node}_ff = {found[node] * 1e15:.2f} ({found[node] / output:.3f} of the output)")
    print(f"inner_ratio = {max(found[n] for n in nodes[1:]) / output:.3f}")


if __name__ == "__main__":
    main()
