import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.waveform import crossings, load_wrdata

REFERENCE_PERIOD = 20e-9
WARMUP_WORDS = (24, 24)
PAIRS = ((15, 16), (19, 20), (23, 24), (14, 17), (22, 26))
SWEEP = tuple(range(14, 27))
# short run for the speed search: both chain lengths, the extension change and every swallow
SPEED_WORDS = (24, 24, 15, 16, 31, 15, 31, 16, 14, 17)
# the loop's own operating point, 1.2 GHz divided by 24
POWER_WORDS = (24,) * 6
BITS = 5
COLUMNS = ("in", "div") + tuple(f"p_in{k}" for k in range(BITS))

# a word change this close to a div edge may be taken by either cycle
COLLISION_WINDOW = 0.5e-9
# an input edge this close to a div edge makes the count ambiguous
EDGE_GUARD = 30e-12


def word_sequence(name="full"):
    if name == "speed":
        return list(SPEED_WORDS)
    if name == "power":
        return list(POWER_WORDS)
    if name != "full":
        raise ValueError(f"unknown word sequence {name!r}")
    words = list(WARMUP_WORDS)
    for first, second in PAIRS:
        words += [first, second, first, second]
    words += list(SWEEP)
    return words


def word_pwl(words, bit, vdd, edge=100e-12):
    """PWL points for one bit of the word flop's D input, changing at each rising reference edge."""
    points = [(0.0, vdd * ((words[0] >> bit) & 1))]
    for k in range(1, len(words)):
        old = vdd * ((words[k - 1] >> bit) & 1)
        new = vdd * ((words[k] >> bit) & 1)
        if old != new:
            start = k * REFERENCE_PERIOD
            points += [(start, old), (start + edge, new)]
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in points)


def count_cycles(t, data, vdd, start):
    """Input periods between successive div rises after `start`, with the word each must count."""
    level = vdd / 2
    clock = crossings(t, data["in"], level, "rise")
    div = crossings(t, data["div"], level, "rise")
    div = div[div >= start]
    if len(div) < 2:
        raise ValueError(f"{len(div)} div edges after {start:.3e} s, need at least 2")

    nearest = np.min(np.abs(clock[:, None] - div[None, :]), axis=0)
    if np.any(nearest < EDGE_GUARD):
        where = div[np.argmin(nearest)]
        raise ValueError(f"input edge within {EDGE_GUARD:.0e} s of the div edge at {where:.4e} s")

    bit_edges = []
    for k in range(BITS):
        v = data[f"p_in{k}"]
        bit_edges.append(np.sort(np.concatenate([crossings(t, v, level, "rise"),
                                                  crossings(t, v, level, "fall")])))

    cycles = []
    for j in range(len(div) - 1):
        count = int(np.count_nonzero((clock > div[j]) & (clock <= div[j + 1])))
        cycles.append((div[j], count, word_choices(t, data, vdd, div[j], bit_edges)))
    return cycles


def word_at(t, data, vdd, when):
    word = 0
    for k in range(BITS):
        v = float(np.interp(when, t, data[f"p_in{k}"]))
        if 0.2 * vdd < v < 0.8 * vdd:
            raise ValueError(f"p_in{k} is {v:.3f} V at {when:.4e} s, neither low nor high")
        word |= int(v > vdd / 2) << k
    return word


def word_choices(t, data, vdd, when, bit_edges):
    """The word a div edge loads, or both words when p_in changes inside the collision window."""
    near = any(np.any(np.abs(edges - when) < COLLISION_WINDOW) for edges in bit_edges)
    if not near:
        return (word_at(t, data, vdd, when),)
    before = word_at(t, data, vdd, when - COLLISION_WINDOW)
    after = word_at(t, data, vdd, when + COLLISION_WINDOW)
    return tuple(sorted({before, after}))


def coverage_gaps(cycles):
    """Moduli and pair changes the bench must reach that no cleanly loaded cycle reached."""
    clean = [choices[0] if len(choices) == 1 else None for _, _, choices in cycles]
    missing = [f"modulus {m}" for m in SWEEP if m not in clean]
    steps = set(zip(clean[:-1], clean[1:]))
    for first, second in PAIRS:
        for step in ((first, second), (second, first)):
            if step not in steps:
                missing.append(f"change {step[0]} to {step[1]}")
    return missing


def retime_delay(t, data, vdd, start):
    level = vdd / 2
    clock = crossings(t, data["in"], level, "rise")
    div = crossings(t, data["div"], level, "rise")
    div = div[div >= start]
    if len(div) == 0 or clock[0] >= div[0]:
        raise ValueError("no input edge ahead of the first div edge")
    previous = clock[np.searchsorted(clock, div) - 1]
    return float(np.median(div - previous))


def prescaler_cycles(t, data, vdd, start, ratio=16):
    """Input periods between successive prescaler output rises after `start`."""
    level = vdd / 2
    clock = crossings(t, data["in"], level, "rise")
    out = crossings(t, data["out"], level, "rise")
    out = out[out >= start]
    if len(out) < 2:
        raise ValueError(f"{len(out)} prescaler edges after {start:.3e} s, need at least 2")
    return [int(np.count_nonzero((clock > a) & (clock <= b))) for a, b in zip(out[:-1], out[1:])]


def deck_command(args):
    words = word_sequence(args.sequence)
    for k in range(BITS):
        print(f"vword{k} word{k}_source vss pwl({word_pwl(words, k, args.vdd)})")


def stop_command(args):
    print(f"{len(word_sequence(args.sequence)) * REFERENCE_PERIOD + 12e-9:.4e}")


def count_command(args):
    t, data = load_wrdata(args.wave, COLUMNS)
    cycles = count_cycles(t, data, args.vdd, args.start)
    miscounts = [(when, count, choices) for when, count, choices in cycles if count not in choices]
    for when, count, choices in miscounts:
        expected = " or ".join(str(c) for c in choices)
        print(f"div: cycle at {when * 1e9:.3f} ns counted {count}, expected {expected}")
    gaps = coverage_gaps(cycles) if args.sequence == "full" else []
    collisions = sum(1 for _, _, choices in cycles if len(choices) > 1)
    delay = retime_delay(t, data, args.vdd, args.start)
    print(f"div: {len(cycles)} cycles, {collisions} with a word change at the edge, "
          f"input to div delay {delay * 1e12:.0f} ps")
    if gaps:
        print("div: not reached: " + ", ".join(gaps), file=sys.stderr)
        return 1
    print(f"miscounts = {len(miscounts)}")
    return 1 if miscounts else 0


def prescaler_command(args):
    t, data = load_wrdata(args.wave, ("in", "out"))
    counts = prescaler_cycles(t, data, args.vdd, args.start)
    if len(counts) < args.cycles:
        print(f"prescaler: {len(counts)} output cycles, need {args.cycles}", file=sys.stderr)
        return 1
    wrong = [count for count in counts if count != 16]
    print(f"prescaler: {len(counts)} cycles, counts {sorted(set(counts))}")
    print(f"prescaler_miscounts = {len(wrong)}")
    return 1 if wrong else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="divider bench: word sources and cycle count")
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck")
    deck.add_argument("--vdd", type=float, required=True)
    deck.add_argument("--sequence", choices=("full", "speed", "power"), default="full")
    stop = commands.add_parser("stop")
    stop.add_argument("--sequence", choices=("full", "speed", "power"), default="full")
    count = commands.add_parser("count")
    count.add_argument("--vdd", type=float, required=True)
    count.add_argument("--sequence", choices=("full", "speed", "power"), default="full")
    count.add_argument("--start", type=float, default=2 * REFERENCE_PERIOD + 5e-9)
    count.add_argument("wave")
    prescaler = commands.add_parser("prescaler")
    prescaler.add_argument("--vdd", type=float, required=True)
    prescaler.add_argument("--start", type=float, default=5e-9)
    prescaler.add_argument("--cycles", type=int, default=16)
    prescaler.add_argument("wave")
    args = parser.parse_args(argv)
    if args.command == "deck":
        deck_command(args)
        return 0
    if args.command == "stop":
        stop_command(args)
        return 0
    if args.command == "prescaler":
        return prescaler_command(args)
    return count_command(args)


if __name__ == "__main__":
    sys.exit(main())
