import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure.waveform import crossings, load_wrdata

REFERENCE_PERIOD = 20e-9
# the idle fourth cell holds its power-up state until four cycles of 16 or more have run
WARMUP_WORDS = (16, 16, 16)
PAIRS = ((15, 16), (19, 20), (23, 24), (14, 17), (22, 26))
SWEEP = tuple(range(14, 27))
# short run for the speed search: both chain lengths, the extension change and every swallow
SPEED_WORDS = WARMUP_WORDS + (15, 16, 31, 15, 31, 16, 14, 17)
# the loop's own operating point, 1.2 GHz divided by 24
POWER_WORDS = (24,) * 7
BITS = 5
COLUMNS = ("in", "div") + tuple(f"p_in{k}" for k in range(BITS))

# The input runs at a whole multiple of the reference, so every word change keeps one phase to the
# input edges. That phase is set half an input period away from the register's load, as the loop
# keeps the logic's write away from div, and a change this close to a div edge fails the run.
COLLISION_WINDOW = 0.2e-9
# word change at p_in, and register load after the edge of the input pulse source, both at tt
WORD_CHANGE = 10.71e-9
LOAD_AFTER_INPUT = 0.22e-9
# an input edge this close to a div edge makes the count ambiguous
EDGE_GUARD = 30e-12


def word_sequence(name="full"):
    if name == "speed":
        return list(SPEED_WORDS)
    if name == "power":
        return list(POWER_WORDS)
    if name != "full":
        raise ValueError(f"unknown word sequence {name!r}")

    # each pair once up and once down, then the moduli that no pair holds
    words = list(WARMUP_WORDS)
    for first, second in PAIRS:
        words += [first, second, first]
    words += [modulus for modulus in SWEEP if modulus not in words]
    return words


def record_stop(words):
    """End of the run, after the last word's whole division.

    The last word reaches p_in 10.7 ns into its reference period, and its division can start up to 26
    input periods later and last as long again, about 29 ns past the period's end at 1.35 GHz.
    """
    return (len(words) + 1) * REFERENCE_PERIOD + 12e-9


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


def clock_delay(input_hz):
    """Delay of the input pulse that puts the word changes half an input period from the loads."""
    ratio = input_hz * REFERENCE_PERIOD
    if ratio < 1 or abs(ratio - round(ratio)) > 1e-6:
        raise ValueError(f"input at {input_hz:.6g} Hz is not a whole multiple of the reference")
    period = 1 / input_hz
    return (WORD_CHANGE - LOAD_AFTER_INPUT - period / 2) % period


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

    changes = np.sort(np.concatenate(bit_edges))
    if len(changes):
        gap = np.min(np.abs(changes[:, None] - div[None, :]), axis=0)
        if np.any(gap < COLLISION_WINDOW):
            where = div[np.argmin(gap)]
            raise ValueError(f"p_in changes within {COLLISION_WINDOW:.0e} s of the div edge at {where:.4e} s")

    cycles = []
    for j in range(len(div) - 1):
        count = int(np.count_nonzero((clock > div[j]) & (clock <= div[j + 1])))
        cycles.append((div[j], count, word_at(t, data, vdd, div[j])))
    return cycles


def word_at(t, data, vdd, when):
    word = 0
    for k in range(BITS):
        v = float(np.interp(when, t, data[f"p_in{k}"]))
        if 0.2 * vdd < v < 0.8 * vdd:
            raise ValueError(f"p_in{k} is {v:.3f} V at {when:.4e} s, neither low nor high")
        word |= int(v > vdd / 2) << k
    return word


def coverage_gaps(cycles):
    """Moduli and pair changes the bench must reach that no counted cycle reached."""
    words = [word for _, _, word in cycles]
    missing = [f"modulus {m}" for m in SWEEP if m not in words]
    steps = set(zip(words[:-1], words[1:]))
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


def delay_command(args):
    print(f"{clock_delay(args.input_hz):.4e}")


def stop_command(args):
    print(f"{record_stop(word_sequence(args.sequence)):.4e}")


def count_command(args):
    t, data = load_wrdata(args.wave, COLUMNS)
    cycles = count_cycles(t, data, args.vdd, args.start)
    miscounts = [(when, count, word) for when, count, word in cycles if count != word]
    for when, count, word in miscounts:
        print(f"div: cycle at {when * 1e9:.3f} ns counted {count}, expected {word}")
    gaps = coverage_gaps(cycles) if args.sequence == "full" else []
    delay = retime_delay(t, data, args.vdd, args.start)
    print(f"div: {len(cycles)} cycles, input to div delay {delay * 1e12:.0f} ps")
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
    delay = commands.add_parser("delay")
    delay.add_argument("--input-hz", type=float, required=True)
    stop = commands.add_parser("stop")
    stop.add_argument("--sequence", choices=("full", "speed", "power"), default="full")
    count = commands.add_parser("count")
    count.add_argument("--vdd", type=float, required=True)
    count.add_argument("--sequence", choices=("full", "speed", "power"), default="full")
    count.add_argument("--start", type=float, default=len(WARMUP_WORDS) * REFERENCE_PERIOD + 5e-9)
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
    if args.command == "delay":
        delay_command(args)
        return 0
    if args.command == "stop":
        stop_command(args)
        return 0
    if args.command == "prescaler":
        return prescaler_command(args)
    return count_command(args)


if __name__ == "__main__":
    sys.exit(main())
