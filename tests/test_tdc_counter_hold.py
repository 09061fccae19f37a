import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "tdc"))
import counter_hold as ch  # noqa: E402
import tdc_measure as tm  # noqa: E402

VDD = 1.8
PERIOD = 1e-9
PARK = 15e-9
STEP = 10e-12
RIPPLE = 0.4e-9


def ramp(t, at, width=40e-12):
    return np.clip((t - at) / width, 0, 1)


def counter_record(bursts=ch.BURSTS, toggle=None, bump=None):
    """Clock, outputs and two held nodes of an ideal counter whose count follows each rise by RIPPLE.

    toggle (time, bit) flips one output for 1 ns, bump (time, node, volts) moves one node for 1 ns.
    """
    pulses, rises, stop = ch.clock_schedule(PERIOD, bursts, ch.FIRST, PARK)
    t = np.arange(0, stop, STEP)
    clk = np.zeros_like(t)
    count = np.zeros_like(t)
    for start, width in pulses:
        clk += VDD * (ramp(t, start) - ramp(t, start + width))
        count += ramp(t, start + RIPPLE, 1e-12)
    count = np.rint(count).astype(int) % 32
    bits = [((count >> k) & 1).astype(float) for k in range(ch.BITS)]
    if toggle:
        when, bit = toggle
        bits[bit] = np.abs(bits[bit] - (ramp(t, when) - ramp(t, when + 1e-9)))
    outputs = [VDD * b for b in bits]
    nodes = {"xcounter.a2": np.zeros_like(t), "xcounter.b3": np.full_like(t, VDD)}
    if bump:
        when, name, volts = bump
        nodes[name] = nodes[name] + volts * (ramp(t, when) - ramp(t, when + 1e-9))
    return t, clk, outputs, nodes, rises


def test_a_clean_record_passes_with_the_expected_counts():
    t, clk, outputs, nodes, _ = counter_record()
    rows = ch.park_report(t, clk, outputs, nodes, VDD)
    assert [row["expected"] for row in rows] == [10, 10, 16, 16, 21, 21, 31, 31, 0, 0]
    assert [row["level"] for row in rows] == [1, 0] * 5
    assert all(row["count"] == row["expected"] and row["changes"] == 0 for row in rows)
    assert max(row["excursion"] for row in rows) < 1e-6
    assert ch.coverage_gaps(rows) == []
    assert ch.judge(rows, 0, []) == []


def test_a_count_change_in_a_park_is_reported_and_fails():
    _, _, _, _, rises = counter_record()
    # bit 3 flips for 1 ns, 8 ns into the clock-high park at count 21
    t, clk, outputs, nodes, _ = counter_record(toggle=(rises[2][-1] + 8e-9, 3))
    rows = ch.park_report(t, clk, outputs, nodes, VDD)
    assert [row["changes"] for row in rows] == [0, 0, 0, 0, 2, 0, 0, 0, 0, 0]
    failures = ch.judge(rows, 0, [])
    assert len(failures) == 1 and "changed 2 times" in failures[0]


def test_a_wrong_count_at_a_park_fails():
    t, clk, outputs, nodes, rises = counter_record()
    # bit 0 stuck low from the start of the count-21 burst to the end
    outputs[0] = np.where(t > rises[2][0], 0.0, outputs[0])
    rows = ch.park_report(t, clk, outputs, nodes, VDD)
    assert [row["count"] for row in rows[4:8]] == [20, 20, 30, 30]
    assert any("wrong count" in failure for failure in ch.judge(rows, 0, []))


@pytest.mark.parametrize("first, second", [(0.3, 0.12), (0.12, 0.3)])
def test_the_largest_excursion_and_its_node_are_found(first, second):
    _, _, _, _, rises = counter_record()
    park = rises[0][-1] + 8e-9
    t, clk, outputs, nodes, _ = counter_record(bump=(park, "xcounter.a2", first))
    nodes["xcounter.b3"] = nodes["xcounter.b3"] - second * (ramp(t, park) - ramp(t, park + 1e-9))
    rows = ch.park_report(t, clk, outputs, nodes, VDD)
    assert rows[0]["excursion"] == pytest.approx(max(first, second), rel=1e-3)
    assert rows[0]["node"] == ("xcounter.a2" if first > second else "xcounter.b3")
    assert all(row["excursion"] < 1e-6 for row in rows[1:])


def test_a_record_without_the_upper_parks_leaves_coverage_gaps():
    t, clk, outputs, nodes, _ = counter_record(bursts=(10,))
    rows = ch.park_report(t, clk, outputs, nodes, VDD)
    gaps = ch.coverage_gaps(rows)
    assert (0, 1, 0) in gaps and (0, 1, 1) not in gaps
    assert any("no park held" in failure for failure in ch.judge(rows, 0, gaps))


def test_a_flat_clock_has_no_park():
    t = np.arange(0, 100e-9, STEP)
    with pytest.raises(tm.DecodeError):
        ch.park_report(t, np.zeros_like(t), [np.zeros_like(t)] * ch.BITS, {}, VDD)


def test_ripple_settling_from_the_clock_rise():
    t = np.arange(0, 10e-9, 1e-12)
    clk = VDD * ramp(t, 1e-9, 100e-12)
    # the clock crosses mid-rail 50 ps after the source edge at 1 ns
    fast = VDD * (1 - ramp(t, 1.35e-9, 100e-12))
    slow = VDD * ramp(t, 1.75e-9, 100e-12)
    settle = ch.ripple_settle(t, clk, [fast, slow], VDD, 1e-9)
    middle = ch.ripple_settle(t, clk, [slow, fast], VDD, 1e-9, band=0.5)
    assert settle == pytest.approx(1.75e-9 + 90e-12 - 1.05e-9, abs=2e-12)
    assert middle == pytest.approx(1.75e-9 + 50e-12 - 1.05e-9, abs=2e-12)
    with pytest.raises(tm.DecodeError):
        ch.ripple_settle(t, clk, [fast, slow], VDD, 3e-9)


def test_supply_power_is_the_mean_over_the_spans():
    t = np.arange(0, 10e-9, 1e-12)
    current = np.where(t < 5e-9, -1e-3, -3e-3)
    assert ch.supply_power(t, current, VDD, [(1e-9, 4e-9)]) == pytest.approx(1.8e-3, rel=1e-6)
    assert ch.supply_power(t, current, VDD, [(1e-9, 4e-9), (6e-9, 9e-9)]) == pytest.approx(3.6e-3, rel=1e-6)


def test_samples_are_read_by_name(tmp_path):
    t = np.linspace(0, 1e-9, 20)
    data = np.column_stack([t] + [np.full_like(t, k) for k in range(len(ch.COLUMNS))])
    path = tmp_path / "samples.txt"
    np.savetxt(path, data)
    read_t, traces = ch.read_samples(str(path))
    assert np.allclose(read_t, t)
    assert traces["clk"][0] == 0 and traces["supply"][0] == len(ch.COLUMNS) - 1
    assert traces["xcounter.a0"][0] == 1 + ch.BITS


def test_a_missing_or_garbled_samples_file_raises(tmp_path):
    with pytest.raises(tm.DecodeError):
        ch.read_samples(str(tmp_path / "absent.txt"))
    t = np.linspace(0, 1e-9, 20)
    short = tmp_path / "short.txt"
    np.savetxt(short, np.column_stack([t, t, t]))
    with pytest.raises(tm.DecodeError):
        ch.read_samples(str(short))
    text = tmp_path / "text.txt"
    text.write_text("time v(clk)\nno numbers here\n")
    with pytest.raises(tm.DecodeError):
        ch.read_samples(str(text))
    data = np.column_stack([t] + [np.zeros_like(t)] * len(ch.COLUMNS))
    data[5, 3] = np.nan
    holed = tmp_path / "nan.txt"
    np.savetxt(holed, data)
    with pytest.raises(tm.DecodeError):
        ch.read_samples(str(holed))
    data = np.column_stack([t[::-1]] + [np.zeros_like(t)] * len(ch.COLUMNS))
    backwards = tmp_path / "backwards.txt"
    np.savetxt(backwards, data)
    with pytest.raises(tm.DecodeError):
        ch.read_samples(str(backwards))
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(tm.DecodeError):
        ch.read_samples(str(empty))
