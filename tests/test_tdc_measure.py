import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "tdc"))
import tdc_measure as tm  # noqa: E402
import tdc_bench  # noqa: E402

SEQUENCE = os.path.join(ROOT, "tests", "cases", "gro_state_sequence.txt")


def ideal_states(flips):
    """States of a plain 15-stage inverting ring from just after s0 rises, one stage flip at a time."""
    state = [1] + [k % 2 for k in range(1, 15)]
    states = [list(state)]
    for _ in range(flips):
        u = [k for k in range(15) if state[k] == state[k - 1]][0]
        state[u] ^= 1
        states.append(list(state))
    return states


def test_first_state_after_s0_rises_is_phase_zero():
    state = [1] + [k % 2 for k in range(1, 15)]
    assert tm.phase(state, 0) == 0
    assert tm.phase(state, 3) == 90


def test_every_flip_adds_one_and_the_counter_carries_at_s0():
    states = ideal_states(60)
    count, phases = 0, []
    for previous, state in zip([None] + states[:-1], states):
        if previous is not None and previous[0] == 0 and state[0] == 1:
            count += 1
        phases.append(tm.phase(state, count))
    assert np.all(np.diff(phases) == 1)
    assert phases[30] - phases[0] == 30


def test_phase_wraps_at_960():
    state = ideal_states(29)[-1]
    assert tm.phase(state, 31) == 959
    assert tm.phase(ideal_states(30)[-1], 0) == 0


def test_codes_are_signed_and_unwrapped():
    code = tm.codes([950, 10, 40, 30], [1, 1, 0, 1])
    assert list(code) == [20, -30, 950]


@pytest.mark.parametrize("state", [
    [0, 0, 0] + [1, 0] * 6,
    [1, 1, 1, 1] + [0, 1] * 5 + [0],
    [1, 0] * 7,
    [1, 0] * 7 + [2],
])
def test_garbled_states_fail(state):
    with pytest.raises(tm.DecodeError):
        tm.phase(state, 0)


def test_counter_out_of_range_fails():
    with pytest.raises(tm.DecodeError):
        tm.phase([1] + [k % 2 for k in range(1, 15)], 32)


def test_codes_need_matching_signs():
    with pytest.raises(tm.DecodeError):
        tm.codes([0, 10, 20], [1, 1])
    with pytest.raises(tm.DecodeError):
        tm.codes([0], [1])


def quantized_codes(step, intervals, offset=0.3):
    """Gated ring that keeps its phase between windows: code is the rise of floor(total phase)."""
    total = offset + np.cumsum(np.asarray(intervals) / step)
    read = np.floor(np.concatenate([[offset], total]))
    return np.diff(read)


def test_step_fit_recovers_the_step():
    intervals = np.arange(0.5e-9, 6e-9, 37e-12)
    for step in (25e-12, 45e-12):
        fitted, _, residual = tm.step_fit(intervals, quantized_codes(step, intervals))
        assert abs(fitted / step - 1) < 0.01
        assert np.abs(residual).max() < 1.5


def test_step_fit_rejects_a_falling_code():
    intervals = np.arange(0.5e-9, 6e-9, 37e-12)
    with pytest.raises(tm.DecodeError):
        tm.step_fit(intervals, -quantized_codes(30e-12, intervals))


def test_step_fit_rejects_bad_input():
    with pytest.raises(tm.DecodeError):
        tm.step_fit([1e-9, 2e-9], [1, 2])
    with pytest.raises(tm.DecodeError):
        tm.step_fit([1e-9] * 5, [1, 2, 3, 4, 5])


def test_shaping_slope_of_differenced_white_error_is_20():
    rng = np.random.default_rng(4)
    assert tm.shaping_slope(np.diff(rng.uniform(-0.5, 0.5, 257))) == pytest.approx(20, abs=1)


def test_shaping_slope_of_white_error_is_near_0():
    rng = np.random.default_rng(4)
    assert abs(tm.shaping_slope(rng.uniform(-0.5, 0.5, 256))) < 3


def held_ring_slopes(white=0.0):
    intervals = np.array(tdc_bench.ramp_intervals()[tdc_bench.WARMUP:])
    rng = np.random.default_rng(8)
    slopes = []
    for step in np.arange(18.5e-12, 35e-12, 0.5e-12):
        error = quantized_codes(step, intervals) - intervals / step
        slopes.append(tm.shaping_slope(error + white * rng.standard_normal(error.size)))
    return np.array(slopes)


def test_bench_ramp_on_an_ideal_held_ring_reads_20_at_every_step():
    slopes = held_ring_slopes()
    assert abs(slopes.mean() - 20) < 1
    assert slopes.std() < 0.5
    assert slopes.min() > 18.5


def test_bench_ramp_with_a_tenth_of_a_step_unshaped_reads_low():
    slopes = held_ring_slopes(0.1)
    assert slopes.mean() < 15
    assert np.percentile(slopes, 90) < 17


def test_bench_ramp_residual_after_the_step_fit_reads_20():
    # the step fit absorbs a gain error, so its residual must still read as a held ring
    intervals = np.array(tdc_bench.ramp_intervals()[tdc_bench.WARMUP:])
    code = quantized_codes(27.3e-12, intervals)
    _, _, residual = tm.step_fit(intervals, code)
    assert tm.shaping_slope(residual) == pytest.approx(20, abs=1)


def test_shaping_slope_rejects_short_or_garbled_records():
    with pytest.raises(tm.DecodeError):
        tm.shaping_slope(np.zeros(10))
    with pytest.raises(tm.DecodeError):
        tm.shaping_slope(np.zeros(256))
    bad = np.ones(256)
    bad[5] = np.nan
    with pytest.raises(tm.DecodeError):
        tm.shaping_slope(bad)


def test_crossings_find_rising_and_falling_edges():
    t = np.linspace(0, 10, 1001)
    v = np.where((t > 2) & (t < 7), 1.0, 0.0)
    assert np.allclose(tdc_bench.crossings(t, v, 0.5), [2.005], atol=0.01)
    assert np.allclose(tdc_bench.crossings(t, v, 0.5, rising=False), [7.005], atol=0.01)


def test_header_without_vdd_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n.temp 27\n")
    with pytest.raises(tm.DecodeError):
        tdc_bench.header_vdd(str(header))


def test_missing_samples_fail(tmp_path):
    with pytest.raises(OSError):
        tdc_bench.analyse(str(tmp_path), [6e-9], [2e-9], 1.8)


def read_sequence():
    rows = []
    for line in open(SEQUENCE):
        if line.startswith("#") or not line.strip():
            continue
        bits, count = line.split()
        rows.append(([int(b) for b in reversed(bits)], int(count)))
    return rows


def test_simulated_sequence_follows_the_decode_convention():
    rows = read_sequence()
    assert len(rows) == 30
    phases = [tm.phase(state, count) for state, count in rows]
    assert phases[0] % 30 == 0
    assert np.all(np.diff(phases) == 1)
    assert rows[0][0][0] == 1 and rows[14][0][0] == 1 and rows[15][0][0] == 0


def enable_traces(start_skew, stop_skew, vdd=1.8, en_edge=40e-12, en_b_edge=40e-12):
    """Two windows of en with en_b as its complement, shifted by the given skews at each edge."""
    t = np.arange(0, 8e-9, 0.5e-12)
    en = np.zeros_like(t)
    en_b = np.full_like(t, vdd)
    for start, stop in ((1e-9, 3e-9), (5e-9, 7e-9)):
        en += vdd * (np.clip((t - start) / en_edge, 0, 1) - np.clip((t - stop) / en_edge, 0, 1))
        en_b -= vdd * (np.clip((t - start - start_skew) / en_b_edge, 0, 1)
                       - np.clip((t - stop - stop_skew) / en_b_edge, 0, 1))
    return t, en, en_b


def test_enable_skew_reads_start_and_stop_apart():
    for start_skew, stop_skew in ((3e-12, -1e-12), (-1e-12, 3e-12)):
        t, en, en_b = enable_traces(start_skew, stop_skew)
        start, stop = tm.enable_skew(t, en, en_b, 1.8, 0.9, -0.9)
        assert np.allclose(start, start_skew, atol=0.1e-12)
        assert np.allclose(stop, stop_skew, atol=0.1e-12)


def test_enable_skew_is_taken_at_the_switch_thresholds():
    # equal timing at mid-rail, but en_b's edge is twice as slow, so the pmos switches turn on
    # 10 ps before the nmos switches and turn off 10 ps after them
    t, en, en_b = enable_traces(-20e-12, -20e-12, en_edge=40e-12, en_b_edge=80e-12)
    start, stop = tm.enable_skew(t, en, en_b, 1.8, 0.45, -0.45)
    assert np.allclose(start, -10e-12, atol=0.1e-12)
    assert np.allclose(stop, 10e-12, atol=0.1e-12)


def test_enable_skew_fails_on_missing_edges_or_thresholds():
    t, en, en_b = enable_traces(0, 0)
    with pytest.raises(tm.DecodeError):
        tm.enable_skew(t, en, np.full_like(t, 1.8), 1.8, 0.45, -0.45)
    with pytest.raises(tm.DecodeError):
        tm.enable_skew(t, en, en_b, 1.8, 2.0, -0.45)
    with pytest.raises(tm.DecodeError):
        tm.enable_skew(t, en, en_b[:-5], 1.8, 0.45, -0.45)
    late = enable_traces(0.5e-9, 0)
    with pytest.raises(tm.DecodeError):
        tm.enable_skew(*late, 1.8, 0.45, -0.45)


def pwl_level(lines, name, when):
    """Value at a time of a named pwl gate from the pacer lines."""
    line = [l for l in lines if l.startswith(name)][0]
    values = [float(v) for v in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return np.interp(when, values[0::2], values[1::2])


def test_pacer_covers_the_reference_edge_and_the_whole_window():
    refs, intervals = [6e-9, 26e-9], [2e-9, 3e-9]
    lines = tdc_bench.pacer_lines(10e9, refs, intervals)
    for ref, window in zip(refs, intervals):
        assert pwl_level(lines, "vpace_lead", ref - 0.1e-9) == 1
        assert pwl_level(lines, "vpace_lead", ref + 0.55e-9) == 1
        assert pwl_level(lines, "vpace_gate", ref + 0.3e-9) == 0
        assert pwl_level(lines, "vpace_gate", ref + 0.7e-9) == 1
        assert pwl_level(lines, "vpace_gate", ref + window + 1.2e-9) == 1
        assert pwl_level(lines, "vpace_gate", ref + window + 1.5e-9) == 0
        assert pwl_level(lines, "vpace_lead", ref + 5e-9) == 0
    assert tdc_bench.pacer_lines(0, refs, intervals) == []


def test_on_time_difference_is_start_less_stop_in_both_orders():
    for start_skew, stop_skew in ((3e-12, -1e-12), (-1e-12, 3e-12), (5e-12, 5e-12)):
        t, en, en_b = enable_traces(start_skew, stop_skew)
        difference = tm.on_time_difference(t, en, en_b, 1.8, 0.9, -0.9)
        assert difference.size == 2
        assert np.allclose(difference, start_skew - stop_skew, atol=0.1e-12)


def test_on_time_difference_reads_the_thresholds():
    # the case of the skew test above: the pmos switches turn on 10 ps early and off 10 ps late
    t, en, en_b = enable_traces(-20e-12, -20e-12, en_edge=40e-12, en_b_edge=80e-12)
    assert np.allclose(tm.on_time_difference(t, en, en_b, 1.8, 0.45, -0.45), -20e-12, atol=0.1e-12)
    # thresholds swapped between the switch types turn the sign
    t, en, en_b = enable_traces(0, 0, en_edge=40e-12, en_b_edge=80e-12)
    near = tm.on_time_difference(t, en, en_b, 1.8, 0.45, -1.35)
    far = tm.on_time_difference(t, en, en_b, 1.8, 1.35, -0.45)
    assert np.allclose(near, 60e-12, atol=0.1e-12)
    assert np.allclose(far, -60e-12, atol=0.1e-12)


def test_on_time_difference_fails_on_garbled_edges():
    t, en, en_b = enable_traces(0, 0)
    with pytest.raises(tm.DecodeError):
        tm.on_time_difference(t, en, np.full_like(t, 1.8), 1.8, 0.9, -0.9)
    with pytest.raises(tm.DecodeError):
        tm.on_time_difference(t, en, en_b[:-3], 1.8, 0.9, -0.9)
    with pytest.raises(tm.DecodeError):
        tm.on_time_difference(t, en, en_b, 1.8, 0.0, -0.9)
    cut = t < 6e-9
    with pytest.raises(tm.DecodeError):
        tm.on_time_difference(t[cut], en[cut], en_b[cut], 1.8, 0.9, -0.9)
    with pytest.raises(tm.DecodeError):
        tm.on_time_difference(*enable_traces(0.4e-9, 0), 1.8, 0.9, -0.9)


def square(t, edges, vdd=1.8, edge=20e-12):
    """Level that rises at the even and falls at the odd entries of edges."""
    v = np.zeros_like(t)
    for k, when in enumerate(edges):
        v += (1 if k % 2 == 0 else -1) * vdd * np.clip((t - when) / edge, 0, 1)
    return v


def read_record(ends, settles, late=None):
    """Two reference cycles of 20 ns, read 9.2 ns after each rise of ref_clk.

    One output moves at each settle time after its reference edge, and a second one at late.
    """
    t = np.arange(0, 40e-9, 5e-12)
    ref_clk = square(t, [1e-9, 10e-9, 21e-9, 30e-9])
    read_clk = square(t, [10.2e-9, 20e-9, 30.2e-9, 40e-9])
    en = square(t, [1.5e-9, 1e-9 + ends[0], 21.5e-9, 21e-9 + ends[1]])
    count = square(t, [1e-9 + settles[0], 21e-9 + settles[1]])
    return t, en, ref_clk, read_clk, [count, square(t, [late] if late else [])]


def test_read_timing_known_answers_in_both_orders():
    for ends, settles in (((6.0e-9, 7.5e-9), (6.4e-9, 7.9e-9)), ((7.5e-9, 6.0e-9), (7.9e-9, 6.4e-9))):
        end, margin, settling = tm.read_timing(*read_record(ends, settles), 1.8)
        # the edges cross mid-rail 10 ps after they start
        assert end == pytest.approx(7.5e-9, abs=5e-12)
        assert margin == pytest.approx(9.2e-9 - 7.9e-9, abs=5e-12)
        assert settling == pytest.approx(0.4e-9, abs=5e-12)


def test_read_timing_takes_the_stop_when_nothing_moves_later_and_goes_negative_after_the_read():
    end, margin, settling = tm.read_timing(*read_record((6.0e-9, 7.0e-9), (3.0e-9, 4.0e-9)), 1.8)
    assert margin == pytest.approx(9.2e-9 - 7.0e-9, abs=5e-12)
    assert settling == 0
    end, margin, settling = tm.read_timing(*read_record((8.9e-9, 7.0e-9), (9.6e-9, 4.0e-9)), 1.8)
    assert end == pytest.approx(8.9e-9, abs=5e-12)
    assert margin == pytest.approx(-0.4e-9, abs=5e-12)
    assert settling == pytest.approx(0.7e-9, abs=5e-12)


def test_read_timing_fails_on_garbled_records():
    t, en, ref_clk, read_clk, outputs = read_record((6e-9, 7e-9), (6.4e-9, 7.4e-9))
    with pytest.raises(tm.DecodeError):
        tm.read_timing(t, en, ref_clk, np.zeros_like(t), outputs, 1.8)
    with pytest.raises(tm.DecodeError):
        tm.read_timing(t, np.where(t > 30e-9, 1.8, en), ref_clk, read_clk, outputs, 1.8)
    with pytest.raises(tm.DecodeError):
        tm.read_timing(t, en, ref_clk, read_clk, [outputs[0][:-2]], 1.8)
    with pytest.raises(tm.DecodeError):
        tm.read_timing(t, en, ref_clk, read_clk, [], 1.8)


def test_hold_changes_count_from_the_read_to_the_next_start():
    # reads at 10.2 ns and 30.2 ns, windows restart at 21.5 ns
    t, en, _, read_clk, outputs = read_record((6e-9, 7e-9), (6.4e-9, 7.4e-9))
    assert tm.hold_changes(t, en, read_clk, outputs, 1.8) == 0
    t, en, _, read_clk, outputs = read_record((6e-9, 7e-9), (6.4e-9, 7.4e-9), late=15e-9)
    assert tm.hold_changes(t, en, read_clk, outputs, 1.8) == 1
    t, en, _, read_clk, outputs = read_record((6e-9, 7e-9), (9.0e-9, 7.4e-9))
    assert tm.hold_changes(t, en, read_clk, outputs, 1.8) == 0
    t, en, _, read_clk, outputs = read_record((6e-9, 7e-9), (9.0e-9, 7.4e-9), late=35e-9)
    assert tm.hold_changes(t, en, read_clk, outputs, 1.8) == 1
    t, en, _, read_clk, outputs = read_record((6e-9, 7e-9), (6.4e-9, 7.4e-9), late=21.2e-9)
    assert tm.hold_changes(t, en, read_clk, outputs, 1.8) == 1
    t, en, _, read_clk, outputs = read_record((6e-9, 7e-9), (6.4e-9, 7.4e-9), late=21.7e-9)
    assert tm.hold_changes(t, en, read_clk, outputs, 1.8) == 0


def test_hold_changes_fail_on_garbled_records():
    t, en, _, read_clk, outputs = read_record((6e-9, 7e-9), (6.4e-9, 7.4e-9))
    with pytest.raises(tm.DecodeError):
        tm.hold_changes(t, np.zeros_like(t), read_clk, outputs, 1.8)
    with pytest.raises(tm.DecodeError):
        tm.hold_changes(t, en, read_clk, [outputs[0][::2]], 1.8)
    with pytest.raises(tm.DecodeError):
        tm.hold_changes(t, en, np.zeros_like(t), outputs, 1.8)


def test_deck_starts_the_ring_with_one_edge_and_probes_the_switch_devices(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.71\n")
    deck = tmp_path / "deck.spice"
    tdc_bench.write_deck(str(deck), str(header), str(header), [2e-9, 3e-9], 50e-12, 1.71)
    text = deck.read_text()
    ic = [line for line in text.splitlines() if line.startswith(".ic ")]
    assert len(ic) == 1
    levels = [round(float(item.split("=")[1]) / 1.71) for item in ic[0].split()[1:]]
    assert [item.split("=")[0] for item in ic[0].split()[1:]] == [f"v(xtdc.r{k})" for k in range(15)]
    assert levels[0] == levels[1] == 1
    assert sum(a == b for a, b in zip(levels, levels[1:] + levels[:1])) == 1
    assert "xprobe_p probe_mid probe_mid vdd_bench vdd_bench sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2" in text
    assert "xprobe_n probe_mid probe_mid 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2" in text
    assert "@m.xprobe_p.msky130_fd_pr__pfet_01v8_hvt[vth]" in text


def reference_high_time(text):
    line = [line for line in text.splitlines() if line.startswith("vrefsource")][0]
    values = [float(v) for v in line[line.index("pwl(") + 4:line.rindex(")")].replace("{vdd}", "1").split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    return tdc_bench.crossings(times, levels, 0.5, rising=False)[0] - tdc_bench.crossings(times, levels, 0.5)[0]


def test_deck_sets_the_reference_duty(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    deck = tmp_path / "deck.spice"
    tdc_bench.write_deck(str(deck), str(header), str(header), [2e-9, 3e-9], 50e-12, 1.8)
    assert reference_high_time(deck.read_text()) == pytest.approx(10e-9, abs=1e-12)
    tdc_bench.write_deck(str(deck), str(header), str(header), [2e-9, 3e-9], 50e-12, 1.8, duty=0.45)
    assert reference_high_time(deck.read_text()) == pytest.approx(9e-9, abs=1e-12)
    with pytest.raises(ValueError):
        tdc_bench.write_deck(str(deck), str(header), str(header), [2e-9], 50e-12, 1.8, duty=0.05)
