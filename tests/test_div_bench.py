import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "div"))
import div_bench
from div_bench import BITS, COLUMNS, REFERENCE_PERIOD, count_cycles, coverage_gaps, main, record_stop, word_sequence

VDD = 1.8
CLOCK = 1 / 1.35e9
EDGE = 40e-12
STEP = 5e-12


def ramp_steps(t, times, levels, first):
    """Signal that starts at `first` and moves linearly to levels[k] over EDGE, centred on times[k]."""
    v = np.full_like(t, first)
    previous = first
    for when, level in zip(times, levels):
        share = np.clip((t - when) / EDGE + 0.5, 0, 1)
        v = v + (level - previous) * share
        previous = level
    return v


def pulses(t, starts, width):
    v = np.zeros_like(t)
    for start in starts:
        v += VDD * (np.clip((t - start) / EDGE + 0.5, 0, 1) - np.clip((t - start - width) / EDGE + 0.5, 0, 1))
    return v


def ideal_run(words, delay=250e-12, slip=None, change_offset=10.51e-9, div_width=CLOCK, first_edge=3e-9):
    """Waveforms of a divider that loads the word at p_in on each div edge and counts it exactly.

    slip maps a cycle number to a count error, to plant a miscount.
    """
    stop = record_stop(words)
    t = np.arange(0, stop, STEP)
    clock_edges = np.arange(1e-9, stop, CLOCK)
    changes = [k * REFERENCE_PERIOD + change_offset for k in range(len(words))]

    def word_at(when):
        index = np.searchsorted(changes, when) - 1
        return words[max(index, 0)]

    div_edges = []
    index = int(np.searchsorted(clock_edges, first_edge))
    cycle = 0
    while index < len(clock_edges):
        when = clock_edges[index] + delay
        div_edges.append(when)
        count = word_at(when) + (slip or {}).get(cycle, 0)
        index += count
        cycle += 1

    data = {"in": ramp_steps(t, [], [], 0) + pulses(t, clock_edges, CLOCK / 2)}
    widths = div_width if callable(div_width) else (lambda k: div_width)
    data["div"] = sum(pulses(t, [edge], widths(k)) for k, edge in enumerate(div_edges))
    for k in range(BITS):
        levels = [VDD * ((w >> k) & 1) for w in words]
        data[f"p_in{k}"] = ramp_steps(t, changes[1:], levels[1:], levels[0])
    return t, data, np.array(div_edges)


def write_wave(path, t, data):
    table = np.column_stack([column for name in COLUMNS for column in (t, data[name])])
    np.savetxt(path, table, fmt="%.9e")


@pytest.fixture(scope="module")
def clean_run():
    return ideal_run(word_sequence())


def test_exact_divider_has_no_miscount(clean_run):
    t, data, edges = clean_run
    cycles = count_cycles(t, data, VDD, 45e-9)
    assert len(cycles) > 25
    assert cycles[-1][2] == word_sequence()[-1]
    assert all(count == word for _, count, word in cycles)
    assert coverage_gaps(cycles) == []
    assert set(word for _, _, word in cycles) >= set(range(14, 27))


def test_last_word_is_counted_for_the_longest_modulus():
    words = list(div_bench.WARMUP_WORDS) + [14, 26]
    t, data, _ = ideal_run(words)
    cycles = count_cycles(t, data, VDD, 45e-9)
    assert [word for _, _, word in cycles][-2:] == [14, 26]


def test_counts_match_known_words():
    words = [24, 24, 20, 20, 16, 16]
    t, data, _ = ideal_run(words)
    cycles = count_cycles(t, data, VDD, 45e-9)
    counts = [count for _, count, _ in cycles]
    assert counts[:2] == [20, 20]
    assert 16 in counts and 24 not in counts[:2]


def test_planted_miscount_is_found(clean_run, tmp_path, capsys):
    t, data, _ = ideal_run(word_sequence(), slip={20: 1})
    write_wave(tmp_path / "wave.txt", t, data)
    assert main(["count", "--vdd", str(VDD), str(tmp_path / "wave.txt")]) == 1
    out = capsys.readouterr().out
    assert "miscounts = 1" in out


def test_double_count_is_found():
    words = [24, 24, 16, 16, 16, 16]
    t, data, _ = ideal_run(words, slip={4: 16})
    cycles = count_cycles(t, data, VDD, 45e-9)
    wrong = [count for _, count, word in cycles if count != word]
    assert wrong == [32]


def test_falling_div_edges_are_not_counted():
    # with a pulse width that changes each cycle, counting falls would give other counts
    words = [24, 24, 18, 18, 18, 18]
    t, data, _ = ideal_run(words, div_width=lambda k: CLOCK * (1 + (k % 3)))
    cycles = count_cycles(t, data, VDD, 45e-9)
    assert all(count == word for _, count, word in cycles)


def test_passes_whole_file(clean_run, tmp_path, capsys):
    t, data, _ = clean_run
    write_wave(tmp_path / "wave.txt", t, data)
    assert main(["count", "--vdd", str(VDD), str(tmp_path / "wave.txt")]) == 0
    assert "miscounts = 0" in capsys.readouterr().out


def test_word_change_at_a_div_edge_fails():
    words = [24, 24, 16, 20, 16, 20]
    t, data, edges = ideal_run(words)
    target = edges[edges > 50e-9][0]
    # move the word changes so that one lands 0.1 ns after a div edge
    t, data, edges = ideal_run(words, change_offset=target + 0.1e-9 - 2 * REFERENCE_PERIOD)
    with pytest.raises(ValueError, match="p_in changes within"):
        count_cycles(t, data, VDD, 45e-9)


# the word changes at 10.71 ns and the register loads 0.22 ns after an input edge: at 1.35 GHz a
# delay of 0.49 ns puts the loads at 0.71 ns and every 0.741 ns on, 13.5 periods before the change
@pytest.mark.parametrize("input_hz, delay", [(1.35e9, 0.49e-9), (2.0e9, 0.24e-9), (3.2e9, 21.25e-12)])
def test_clock_delay_puts_word_changes_between_loads(input_hz, delay):
    assert div_bench.clock_delay(input_hz) == pytest.approx(delay, abs=1e-15)


def test_clock_delay_needs_a_whole_multiple():
    with pytest.raises(ValueError, match="whole multiple"):
        div_bench.clock_delay(1.32e9)


def test_missing_modulus_is_reported(tmp_path, capsys):
    warmup = len(div_bench.WARMUP_WORDS)
    words = word_sequence()[:warmup] + [w for w in word_sequence()[warmup:] if w != 21]
    t, data, _ = ideal_run(words)
    write_wave(tmp_path / "wave.txt", t, data)
    assert main(["count", "--vdd", str(VDD), str(tmp_path / "wave.txt")]) == 1
    captured = capsys.readouterr()
    assert "modulus 21" in captured.err
    assert "miscounts" not in captured.out


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        main(["count", "--vdd", str(VDD), str(tmp_path / "absent.txt")])


def test_garbled_file_fails(tmp_path):
    words = [24, 24, 20, 20]
    t, data, _ = ideal_run(words)
    write_wave(tmp_path / "wave.txt", t, data)
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[3], "nan", 1)
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        main(["count", "--vdd", str(VDD), str(tmp_path / "wave.txt")])


def test_truncated_file_fails(tmp_path):
    words = [24, 24, 20, 20]
    t, data, _ = ideal_run(words)
    write_wave(tmp_path / "wave.txt", t, data)
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    (tmp_path / "wave.txt").write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:5])]) + "\n")
    with pytest.raises(ValueError):
        main(["count", "--vdd", str(VDD), str(tmp_path / "wave.txt")])


def test_undriven_word_bit_fails():
    words = [24, 24, 20, 20]
    t, data, _ = ideal_run(words)
    data["p_in2"] = np.full_like(t, VDD / 2)
    with pytest.raises(ValueError, match="p_in2"):
        count_cycles(t, data, VDD, 45e-9)


def test_no_div_edges_fails():
    words = [24, 24, 20, 20]
    t, data, _ = ideal_run(words)
    data["div"] = np.zeros_like(t)
    with pytest.raises(ValueError, match="div edges"):
        count_cycles(t, data, VDD, 45e-9)


def test_div_edge_on_an_input_edge_fails():
    words = [24, 24, 20, 20]
    t, data, _ = ideal_run(words, delay=10e-12)
    with pytest.raises(ValueError, match="input edge within"):
        count_cycles(t, data, VDD, 45e-9)


def test_word_sources_follow_the_sequence():
    words = [24, 24, 15, 16]
    bit4 = div_bench.word_pwl(words, 4, VDD)
    values = [float(v) for v in bit4.split()[1::2]]
    times = [float(v) for v in bit4.split()[0::2]]
    assert values == [VDD, VDD, 0.0, 0.0, VDD]
    assert times[1] == pytest.approx(2 * REFERENCE_PERIOD)
    assert times[3] == pytest.approx(3 * REFERENCE_PERIOD)
    bit0 = div_bench.word_pwl(words, 0, VDD)
    assert [float(v) for v in bit0.split()[1::2]] == [0.0, 0.0, VDD, VDD, 0.0]


def divided_clock(ratio, cycles, skip=None):
    t = np.arange(0, (cycles + 2) * ratio * CLOCK + 6e-9, STEP)
    clock_edges = np.arange(1e-9, t[-1], CLOCK)
    out_edges = []
    index = 0
    for k in range(cycles + 2):
        out_edges.append(clock_edges[index] + 200e-12)
        index += ratio + (1 if skip == k else 0)
        if index >= len(clock_edges):
            break
    data = {"in": pulses(t, clock_edges, CLOCK / 2), "out": pulses(t, out_edges, ratio * CLOCK / 2)}
    return t, data


def test_prescaler_counts_sixteen():
    t, data = divided_clock(16, 20)
    counts = div_bench.prescaler_cycles(t, data, VDD, 5e-9)
    assert counts and set(counts) == {16}


def test_prescaler_eight_is_wrong(tmp_path, capsys):
    t, data = divided_clock(8, 40)
    table = np.column_stack([t, data["in"], t, data["out"]])
    np.savetxt(tmp_path / "wave.txt", table, fmt="%.9e")
    assert main(["prescaler", "--vdd", str(VDD), str(tmp_path / "wave.txt")]) == 1
    assert "prescaler_miscounts = " in capsys.readouterr().out


def test_prescaler_slip_is_one_miscount():
    t, data = divided_clock(16, 20, skip=6)
    counts = div_bench.prescaler_cycles(t, data, VDD, 5e-9)
    assert sorted(c for c in counts if c != 16) == [17]


def test_prescaler_short_record_fails(tmp_path, capsys):
    t, data = divided_clock(16, 4)
    table = np.column_stack([t, data["in"], t, data["out"]])
    np.savetxt(tmp_path / "wave.txt", table, fmt="%.9e")
    assert main(["prescaler", "--vdd", str(VDD), "--cycles", "16", str(tmp_path / "wave.txt")]) == 1
    assert "prescaler_miscounts" not in capsys.readouterr().out
