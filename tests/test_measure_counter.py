import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.counter import counted_frequency, gate_count, monitor_reading, prescale

F_REF = 50e6
TARGET = 1.2e9
GATE = 3200 / F_REF
VDD = 1.8


def sine(f, stop, seed):
    rng = np.random.default_rng(seed)
    t = np.arange(0, stop, 1 / (8 * f)) + rng.uniform(0, 0.5 / f)
    return t, VDD / 2 * (1 + np.sin(2 * np.pi * f * t))


def target_count(f):
    return f * GATE / 16


@pytest.mark.parametrize("offset", [-0.005, 0.0, 0.005])
def test_reading_of_sources_around_target(offset):
    f = TARGET * (1 + offset)
    t, v = sine(f, GATE + 0.2e-6, 3)
    count, reading = monitor_reading(t, v, VDD / 2, t_open=0.1e-6)
    assert abs(count - target_count(f)) <= 1
    assert reading == pytest.approx(f, abs=16 * F_REF / 3200)


def test_sources_read_above_and_below():
    readings = {}
    for offset in (-0.005, 0.005):
        t, v = sine(TARGET * (1 + offset), GATE + 0.2e-6, 4)
        readings[offset] = monitor_reading(t, v, VDD / 2, t_open=0.1e-6)
    target = target_count(TARGET)
    assert readings[0.005][0] > target + 20 and readings[0.005][1] > TARGET
    assert readings[-0.005][0] < target - 20 and readings[-0.005][1] < TARGET


def test_prescaled_clock_gives_same_count():
    f = TARGET * 1.005
    t, v = sine(f, GATE + 0.2e-6, 5)
    raw = monitor_reading(t, v, VDD / 2, t_open=0.1e-6)
    t_mon, v_mon = sine(f / 16, GATE + 0.2e-6, 6)
    prescaled = monitor_reading(t_mon, v_mon, VDD / 2, t_open=0.1e-6, prescaled=True)
    assert abs(raw[0] - prescaled[0]) <= 1


def test_short_gate_known_answer():
    edges = np.arange(0, 2e-6, 1 / 0.8e9)
    count = gate_count(prescale(edges), 0.0, 64)
    assert count == 64
    assert counted_frequency(count, 64) == pytest.approx(0.8e9)


def test_prescale_takes_every_sixteenth_edge():
    edges = np.arange(100) * 1e-9
    assert np.array_equal(prescale(edges), edges[::16])
    assert np.array_equal(prescale(edges, 16, 3), edges[3::16])
    with pytest.raises(ValueError):
        prescale(edges, 16, 16)
    with pytest.raises(ValueError, match="increasing"):
        prescale(edges[::-1])


def test_gate_outside_record_raises():
    t, v = sine(TARGET, 10e-6, 7)
    with pytest.raises(ValueError, match="inside"):
        monitor_reading(t, v, VDD / 2, t_open=0.1e-6)


def test_dead_clock_raises():
    t = np.linspace(0, GATE + 1e-6, 10001)
    with pytest.raises(ValueError, match="no edge"):
        monitor_reading(t, np.full_like(t, VDD), VDD / 2, t_open=0.1e-6)
    with pytest.raises(ValueError):
        counted_frequency(0, 3200)
