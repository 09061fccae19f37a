import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "tdc"))
import gro_nodes  # noqa: E402
import gro_restart as gr  # noqa: E402
import tdc_measure as tm  # noqa: E402

VDD = 1.8
STEP = 25e-12
PERIOD = 5e-9


def node_levels(phase):
    """Stage k rises as the phase passes k and falls 15 steps later, with edges a few steps wide."""
    return [VDD / 2 * (1 + np.tanh(8 * np.sin(np.pi * (phase - k) / gr.STAGES))) for k in range(gr.STAGES)]


def ring_record(jumps, windows, wander=False):
    """Free and gated rings on a 1 ps grid; the gated ring gains jumps[k] steps as window k opens."""
    starts = [gr.FIRST + k * PERIOD for k in range(len(windows))]
    t = np.arange(0, starts[-1] + PERIOD, 1e-12)
    en = np.zeros_like(t)
    gated = np.zeros_like(t)
    for start, window, jump in zip(starts, windows, jumps):
        en[(t >= start + 20e-12) & (t < start + window + 30e-12)] = VDD
        gated += np.clip(t - start - 20e-12, 0, window + 10e-12) / STEP + np.where(t >= start + 20e-12, jump, 0)
    levels = node_levels(gated)
    if wander:
        # stage 4 frozen at mid-rail wanders across vdd/2 in every hold
        held = en == 0
        levels[4] = np.where(held & (t > starts[1]), VDD / 2 + 0.05 * np.sin(t / 0.3e-9), levels[4])
    return t, en, levels, node_levels(t / STEP), starts


def test_restart_errors_return_the_injected_jumps():
    rng = np.random.default_rng(2)
    windows = list(1.2e-9 + rng.uniform(0, 0.75e-9, 10))
    jumps = rng.normal(0, 0.1, 10)
    t, en, gated, free, starts = ring_record(jumps, windows)
    errors, step, _ = gr.restart_errors(t, en, gated, free, starts, windows, VDD, PERIOD)
    assert step == pytest.approx(STEP, rel=1e-3)
    expected = -(jumps[1:] - jumps[1:].mean())
    assert np.allclose(errors, expected, atol=0.01)


def test_a_ring_without_restart_error_reads_zero():
    windows = [1.3e-9, 1.9e-9, 1.5e-9, 1.7e-9, 1.25e-9, 1.6e-9]
    t, en, gated, free, starts = ring_record(np.zeros(6), windows)
    errors, _, offset = gr.restart_errors(t, en, gated, free, starts, windows, VDD, PERIOD)
    assert np.abs(errors).max() < 0.01
    # en stays high 10 ps past each window, so the ring is held 10 ps less than nominal
    assert offset == pytest.approx(-10e-12, abs=1e-12)


def test_a_node_wandering_at_mid_rail_is_not_an_edge():
    windows = [1.3e-9, 1.9e-9, 1.5e-9, 1.7e-9, 1.25e-9, 1.6e-9]
    jumps = [0, 0.2, -0.1, 0.3, 0, -0.2]
    t, en, gated, free, starts = ring_record(jumps, windows, wander=True)
    errors, _, _ = gr.restart_errors(t, en, gated, free, starts, windows, VDD, PERIOD)
    assert np.allclose(errors, -(np.array(jumps[1:]) - np.mean(jumps[1:])), atol=0.02)


def test_a_missing_window_or_a_ring_ahead_fails():
    windows = [1.3e-9, 1.9e-9, 1.5e-9]
    t, en, gated, free, starts = ring_record(np.zeros(3), windows)
    with pytest.raises(tm.DecodeError):
        gr.restart_errors(t, np.zeros_like(en), gated, free, starts, windows, VDD, PERIOD)
    with pytest.raises(tm.DecodeError):
        gr.restart_errors(t, en, free, gated, starts, windows, VDD, PERIOD)


def test_node_names_of_the_committed_ring():
    names = gro_nodes.node_names(1, os.path.join(ROOT, "circuits", "gro.spice"))
    assert names[0] == "s1"
    assert len(names) > 2
    assert all(name.startswith(("up1", "down1")) for name in names[1:])


def test_capacitances_are_read_and_a_missing_one_fails():
    log = "capacitance s1 2.0e-14\ncapacitance up1_main 1.8e-15\nnodes done\n"
    found = gro_nodes.read_capacitances(log, ["s1", "up1_main"])
    assert found["up1_main"] / found["s1"] == pytest.approx(0.09)
    with pytest.raises(tm.DecodeError):
        gro_nodes.read_capacitances(log, ["s1", "down1_main"])
    with pytest.raises(tm.DecodeError):
        gro_nodes.read_capacitances(log.replace("nodes done", ""), ["s1"])
