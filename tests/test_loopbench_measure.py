import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "loop"), str(ROOT / "benches"), str(ROOT)]

import fits  # noqa: E402
import loop  # noqa: E402
from measure import ring  # noqa: E402

VDD = 1.8


def square(edges, width, stop, rise=50e-12):
    """Piecewise-linear clock with the given rising edges (each the 50% point)."""
    t, v = [0.0], [0.0]
    for edge in edges:
        for when, level in ((edge - rise / 2, 0.0), (edge + rise / 2, VDD),
                            (edge + width - rise / 2, VDD), (edge + width + rise / 2, 0.0)):
            t.append(when)
            v.append(level)
    t.append(stop)
    v.append(0.0)
    return np.array(t), np.array(v)


def on_grid(t_grid, t, v):
    return np.interp(t_grid, t, v)


def edges_pair(offset):
    ref_edges = [10e-9 + k * fits.T_REF for k in range(4)]
    div_edges = [edge + offset for edge in ref_edges]
    grid = np.linspace(0, 100e-9, 200001)
    ref = on_grid(grid, *square(ref_edges, fits.T_REF / 2, 100e-9))
    div = on_grid(grid, *square(div_edges, 4e-9, 100e-9))
    return loop.edge_pairs(grid, ref, div, VDD), ref_edges


@pytest.mark.parametrize("offset", [2.0e-9, -3.0e-9])
def test_edge_pairs_keep_the_sign_of_the_window(offset):
    pairs, ref_edges = edges_pair(offset)
    assert len(pairs) == len(ref_edges)
    for (t_ref, t_div), edge in zip(pairs, ref_edges):
        assert t_ref == pytest.approx(edge, abs=2e-12)
        assert t_div - t_ref == pytest.approx(offset, abs=2e-12)


def rows_for(moduli, phis=None, codes=None, over=None):
    rows = []
    for k, modulus in enumerate(moduli):
        rows.append({"cycle": loop.START_EDGES + k, "modulus": modulus,
                     "phi": phis[k] if phis else 0.0, "dac_code": codes[k] if codes else 500,
                     "over": over[k] if over else 0})
    return rows


def division(moduli, period=1e-9, start=5e-9):
    """Oscillator edges and the divider edges that a divider with these moduli would give."""
    osc = start + period * np.arange(1, 40 * max(moduli) + 1)
    div_edges = [start]
    for modulus in moduli:
        div_edges.append(div_edges[-1] + modulus * period)
    return osc, div_edges


def test_count_matches_the_modulus_two_cycles_later():
    sent = [24, 23, 25, 24, 24, 26, 22, 24]
    counted = [24, 24] + sent
    osc, div_edges = division(counted)
    pairs = [(edge - 2e-9, edge) for edge in div_edges]
    errors, checked = loop.division_count_errors(rows_for(sent), pairs, osc)
    assert checked == len(sent)
    assert errors == 0


def test_count_catches_a_slipped_or_doubled_word():
    sent = [24, 23, 25, 24, 24, 26, 22, 24]
    slipped = [24, 24, 24] + sent[:-1]
    osc, div_edges = division(slipped)
    pairs = [(edge - 2e-9, edge) for edge in div_edges]
    errors, _ = loop.division_count_errors(rows_for(sent), pairs, osc)
    assert errors >= 4

    osc, div_edges = division([24, 24] + [2 * m for m in sent])
    pairs = [(edge - 2e-9, edge) for edge in div_edges]
    errors, _ = loop.division_count_errors(rows_for(sent), pairs, osc)
    assert errors == len(sent)


def test_start_phase_in_and_out_of_lock():
    rows = rows_for([24] * 6, [3.0, 0.1, -0.2, 0.5, 0.3, 0.1])
    assert loop.start_phase(rows) == pytest.approx(-0.2)
    rows = rows_for([24] * 6, [3.0, -0.2, 0.1, 0.5, 0.3, 0.1])
    assert loop.start_phase(rows) == pytest.approx(-0.2)
    with pytest.raises(fits.BenchError):
        loop.start_phase(rows_for([24] * 6, [0.0, 0.1, 0.3, 0.5, 0.3, 0.1]))
    with pytest.raises(fits.BenchError):
        loop.start_phase(rows_for([24] * 6, [0.0, -0.3, 0.1, 0.5, 0.3, 0.1]))
    with pytest.raises(fits.BenchError):
        loop.start_phase(rows_for([24] * 6, over=[0, 1, 0, 0, 0, 0]))


@pytest.mark.parametrize("step, offset", [(25e-12, 0.3e-9), (50e-12, 0.3e-9), (25e-12, -0.4e-9)])
def test_tdc_line_known_step_and_lock_lead(step, offset):
    leads = 1.2e-9 + 0.25e-9 * np.arange(13)
    codes = np.floor((leads - offset) / step + np.random.default_rng(3).uniform(0, 1, len(leads)))
    fit = fits.tdc_line(leads, codes)
    assert fit["step"] == pytest.approx(step, rel=0.02)
    # a lead that reads the target code is the target window plus the path's offset
    assert fit["lock_lead"] == pytest.approx(fits.WINDOW_TARGET + offset, abs=0.5 * step)
    with pytest.raises(fits.BenchError):
        fits.tdc_line(leads, -codes)


def test_mean_power_of_a_known_current():
    t = np.linspace(0, 100e-9, 1001)
    current = np.where(t < 50e-9, -2e-3, -4e-3)
    assert loop.mean_power(t, current, VDD, 0, 100e-9) == pytest.approx(VDD * 3e-3, rel=1e-2)
    assert loop.mean_power(t, current, VDD, 60e-9, 100e-9) == pytest.approx(VDD * 4e-3, rel=1e-6)
    assert loop.mean_power(t, -current, VDD, 60e-9, 100e-9) < 0
    with pytest.raises(fits.BenchError):
        loop.mean_power(t, current, VDD, 200e-9, 300e-9)


def test_cosim_log_missing_or_garbled_fails(tmp_path):
    with pytest.raises(fits.BenchError):
        loop.read_cosim_log(tmp_path / "absent.csv")
    header = "cycle,phase,code,sign,over,e_q,phi,dac_code,band,modulus,g,lock,lol\n"
    good = "41,100,80,1,0,0.10,0.05,500,3,24,33.7,0,1\n"
    path = tmp_path / "log.csv"
    path.write_text(header + good)
    assert loop.read_cosim_log(path)[0]["modulus"] == 24
    path.write_text(header + good.replace("0.05", "x"))
    with pytest.raises(fits.BenchError):
        loop.read_cosim_log(path)
    path.write_text(header.replace("modulus", "word") + good)
    with pytest.raises(fits.BenchError):
        loop.read_cosim_log(path)


def band_table(slope):
    """Mid-code frequencies of 16 bands, 9% apart, falling (slope -1) or rising (slope +1) with the band."""
    return {band: 1.75e9 * 1.09 ** (slope * band - (15 if slope > 0 else 0)) for band in range(16)}


# 1 GHz lies 42.7 MHz above the band at 0.957 GHz and 43.5 MHz below the one at 1.043 GHz, which
# is the nearer in ratio
@pytest.mark.parametrize("slope, target, nearest", [
    (-1, 1.197e9, 4), (-1, 0.80e9, 9), (-1, 1.0e9, 7),
    (1, 1.197e9, 11), (1, 0.80e9, 6), (1, 1.0e9, 8),
])
def test_choose_band_finds_the_nearest_band(slope, target, nearest):
    table = band_table(slope)
    asked, calls = [], []

    def frequencies_of(bands):
        calls.append(bands)
        asked.extend(bands)
        return [table[band] for band in bands]

    band, measured = loop.choose_band(frequencies_of, target)
    assert band == nearest
    assert len(asked) == len(set(asked)) <= 5
    assert len(calls) <= 2
    assert all(measured[b] == table[b] for b in measured)


def oscillator_runs(f_mid, kdco, curvature=0.0, delay=150e-12):
    def measure(settings, name, window, separate):
        return [(f_mid[band] + kdco * (code - 512) + curvature * (code - 512) ** 2, delay)
                for band, code in settings]
    return measure


def test_fit_oscillator_known_band_gain_and_code():
    table = band_table(-1)
    kdco = 340e3
    fit = loop.fit_oscillator(None, oscillator_runs(table, kdco, curvature=-20.0))
    # 1.197 GHz lies between band 4 at 1.240 GHz and band 5 at 1.137 GHz
    assert fit["band"] == 4
    # codes 128 and 896 sit symmetrically about 512, so the chord ignores the curvature
    assert fit["kdco"] == pytest.approx(kdco, rel=1e-6)
    # 1.2 GHz on band 4's curve is code 395.9
    assert fit["code"] == 396
    assert fit["divider_delay"] == pytest.approx(150e-12)


def test_fit_oscillator_doubled_gain_and_falling_curve():
    table = band_table(-1)
    single = loop.fit_oscillator(None, oscillator_runs(table, 340e3))
    double = loop.fit_oscillator(None, oscillator_runs(table, 680e3))
    assert double["kdco"] == pytest.approx(2 * single["kdco"], rel=1e-6)
    assert abs(double["code"] - 512) == pytest.approx(abs(single["code"] - 512) / 2, abs=1)
    with pytest.raises(fits.BenchError):
        loop.fit_oscillator(None, oscillator_runs(table, -340e3))


def test_fit_oscillator_without_divider_edges_fails():
    table = band_table(-1)
    with pytest.raises(fits.BenchError):
        loop.fit_oscillator(None, oscillator_runs(table, 340e3, delay=None))


def ring_states():
    """Stage levels (s0 first) for every ring phase, found by decoding all states."""
    states = {}
    for word in range(1 << 15):
        stages = [(word >> k) & 1 for k in range(15)]
        try:
            states.setdefault(ring.ring_phase(stages), stages)
        except ValueError:
            continue
    return states


STATES = ring_states()


def tdc_traces(windows, step, offset, sign=1, skip_div=None):
    """Reference, divider and frozen readout traces of a TDC whose code is (window - offset)/step."""
    sources = 5e-9 + np.arange(len(windows)) * fits.T_REF
    grid = np.arange(0, sources[-1] + fits.T_REF, 10e-12)
    ref = on_grid(grid, *square(sources, fits.T_REF / 2, grid[-1]))
    div_edges = [s + w for k, (s, w) in enumerate(zip(sources, windows)) if k != skip_div]
    div = on_grid(grid, *square(div_edges, 4e-9, grid[-1]))
    traces = {"ref_clk": ref, "div": div}
    levels = {f"s{k}": np.zeros_like(grid) for k in range(15)}
    levels.update({f"q{k}": np.zeros_like(grid) for k in range(5)})
    levels["sign"] = np.full_like(grid, VDD * sign)
    levels["over"] = np.zeros_like(grid)
    total = 0
    for k, (source, window) in enumerate(zip(sources, windows)):
        total = (total + int(np.floor((window - offset) / step))) % ring.FULL_SCALE
        count, phase = divmod(total, ring.PHASES)
        held = grid >= source + fits.T_REF / 2
        for stage, level in enumerate(STATES[phase]):
            levels[f"s{stage}"][held] = VDD * level
        for bit in range(5):
            levels[f"q{bit}"][held] = VDD * ((count >> bit) & 1)
    traces.update(levels)
    return grid, traces, sources


@pytest.mark.parametrize("step", [20e-12, 40e-12])
def test_tdc_codes_read_the_known_step_through_the_line(step):
    windows = [2.0e-9] * 4 + [1.5e-9 + 0.2e-9 * k for k in range(13)]
    offset = 0.2e-9
    t, traces, sources = tdc_traces(windows, step, offset)
    leads, codes = fits.tdc_codes(t, traces, VDD, windows, sources, 4)
    assert leads == pytest.approx(windows[4:], abs=20e-12)
    fit = fits.tdc_line(leads, codes)
    assert fit["step"] == pytest.approx(step, rel=0.03)
    assert fit["lock_lead"] == pytest.approx(fits.WINDOW_TARGET + offset, abs=step)


def test_tdc_codes_fail_on_a_wrong_sign_or_a_missing_edge():
    windows = [2.0e-9] * 4 + [1.5e-9 + 0.2e-9 * k for k in range(13)]
    t, traces, sources = tdc_traces(windows, 25e-12, 0.2e-9, sign=0)
    with pytest.raises(fits.BenchError):
        fits.tdc_codes(t, traces, VDD, windows, sources, 4)
    t, traces, sources = tdc_traces(windows, 25e-12, 0.2e-9, skip_div=8)
    with pytest.raises(fits.BenchError):
        fits.tdc_codes(t, traces, VDD, windows, sources, 4)
    t, traces, sources = tdc_traces(windows[:10], 25e-12, 0.2e-9)
    with pytest.raises(fits.BenchError):
        fits.tdc_codes(t, traces, VDD, windows, sources, 4)


def loop_rows(cycles, start=loop.START_EDGES):
    return [{"cycle": float(start + k), "e_q": 0.1 * k, "lock": float(k > 2), "dac_code": 500.0 + k,
             "phi": -0.01 * k} for k in cycles]


def test_write_loop_log_indexes_rows_by_analog_cycle(tmp_path):
    cycles = 45
    pairs = [(10e-9 + k * fits.T_REF, 12e-9 + k * fits.T_REF) for k in range(cycles)]
    rows = loop_rows(range(-2, cycles + 3))
    path = tmp_path / "loop_log.csv"
    assert loop.write_loop_log(path, rows, pairs) == cycles
    log = loop.lock.read_loop_log(path)
    assert list(log["cycle"]) == list(range(cycles))
    assert log["t_div"][3] - log["t_ref"][3] == pytest.approx(2e-9)
    assert log["t_ref"][7] == pytest.approx(10e-9 + 7 * fits.T_REF)
    assert list(log["dac_code"][:5]) == [500, 501, 502, 503, 504]
    assert log["e_q"][4] == pytest.approx(0.4)
    assert list(log["lock"][:5]) == [0, 0, 0, 1, 1]


def test_write_loop_log_fails_on_a_missing_edge(tmp_path):
    pairs = [(10e-9, 12e-9), (30e-9, None), (50e-9, 52e-9)]
    with pytest.raises(fits.BenchError):
        loop.write_loop_log(tmp_path / "loop_log.csv", loop_rows(range(3)), pairs)


def stepped_oscillator(settings, periods, vdd=VDD, div_every=12, div_delay=150e-12):
    """Square oscillator whose period follows the segments, and a divider edge every div_every periods."""
    bounds = loop.segment_bounds(len(settings))
    edges, t, k = [], 1e-9, 0
    for (start, _, end), period in zip(bounds, periods):
        while t < end:
            edges.append(t)
            t += period
    grid = np.arange(0, bounds[-1][2], 2e-12)
    osc = on_grid(grid, *square(edges, periods[0] / 3, grid[-1], rise=20e-12))
    div = on_grid(grid, *square([e + div_delay for e in edges[::div_every]], 1e-9, grid[-1], rise=20e-12))
    return grid, osc, div


def test_segment_figures_known_frequencies_in_order():
    settings = [(3, 512), (3, 128), (3, 896)]
    periods = [1 / 1.20e9, 1 / 1.10e9, 1 / 1.30e9]
    t, osc, div = stepped_oscillator(settings, periods)
    figures = loop.segment_figures(t, osc, div, VDD, settings)
    for (frequency, delay), period in zip(figures, periods):
        assert frequency == pytest.approx(1 / period, rel=2e-3)
        assert delay == pytest.approx(150e-12, abs=5e-12)
    swapped = loop.segment_figures(t, osc, div, VDD, settings[::-1])
    assert swapped[0][0] == pytest.approx(1.20e9, rel=2e-3)


def test_segment_figures_fail_without_edges():
    settings = [(3, 512), (3, 128)]
    t, osc, div = stepped_oscillator(settings, [1 / 1.2e9, 1 / 1.1e9])
    flat = np.where(t > loop.segment_bounds(2)[1][0], 0.0, osc)
    with pytest.raises(fits.BenchError):
        loop.segment_figures(t, flat, div, VDD, settings)


@pytest.mark.parametrize("offset", [1.7e-9, -0.9e-9])
def test_pairs_of_edges_from_event_lists(offset):
    ref_rises = [45e-9 + k * fits.T_REF for k in range(5)]
    ref_falls = [edge + fits.T_REF / 2 for edge in ref_rises]
    div_rises = [edge + offset for edge in ref_rises]
    pairs = loop.pairs_of_edges(ref_rises, ref_falls, div_rises)
    assert len(pairs) == 5
    assert all(abs((t_div - t_ref) - offset) < 1e-15 for t_ref, t_div in pairs)


def test_model_edges_read_and_fail(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("osc_segment 0.000 0.500000000 1200000000.0\nref_rise 45000.000\ndiv_rise 46500.500\n"
                    "ref_fall 55000.000\n")
    edges = loop.read_model_edges(path)
    assert edges["ref_rise"] == pytest.approx([45e-9], abs=1e-18)
    assert edges["ref_fall"] == pytest.approx([55e-9], abs=1e-18)
    assert edges["div_rise"] == pytest.approx([46.5005e-9], abs=1e-18)
    assert edges["osc_segment"] == [(0.0, 0.5, 1.2e9)]
    with pytest.raises(fits.BenchError):
        loop.read_model_edges(tmp_path / "absent.txt")
    for text in ("ref_rise 45000.000\ndiv_rise 46500.500\nref_fall 55000.000\ndiv_rise four\n",
                 "osc_segment 0 0.5 1.2e9\nref_rise 45000.000\nref_fall 55000.000\n",
                 "osc_segment 0 0.5\nref_rise 45000.000\ndiv_rise 46500.500\nref_fall 55000.000\n"):
        path.write_text(text)
        with pytest.raises(fits.BenchError):
            loop.read_model_edges(path)


def test_segment_rises_across_a_change_of_frequency():
    # 1 GHz from phase 0.5 at time zero, then 2 GHz from 10.25 ns, where the phase is 10.75
    segments = [(0.0, 0.5, 1e9), (10.25e-9, 10.75, 2e9)]
    rises = loop.segment_rises(segments, 0.0, 12e-9)
    expected = [0.5e-9 + k * 1e-9 for k in range(10)] + [10.375e-9 + k * 0.5e-9 for k in range(4)]
    assert rises == pytest.approx(expected, abs=1e-18)
    assert loop.segment_rises(segments, 9.6e-9, 11e-9) == pytest.approx([10.375e-9, 10.875e-9], abs=1e-18)
    with pytest.raises(fits.BenchError):
        loop.segment_rises([(0.0, 0.0, 0.0)], 0.0, 1e-9)


def response_of(periods, phis, codes=None, over=None):
    cycles = len(periods)
    return {"cycle": np.arange(cycles), "period": np.array(periods, dtype=float),
            "phi": np.array(phis, dtype=float),
            "code": np.array(codes if codes is not None else [564] * cycles, dtype=float),
            "over": np.array(over if over is not None else [0] * cycles)}


T_OUT = 1 / 1.2e9
TDC_STEP = 25e-12
# a working loop: flat before the step, then the correction lengthens the period
RIGHT_PERIODS = [T_OUT] * 4 + [T_OUT + d for d in (0.6e-12, 1.3e-12, 1.4e-12, 1.3e-12, 1.2e-12, 1.2e-12)]
RIGHT_PHIS = [0.0, 0.01, -0.01, -0.48, -0.47, -0.45, -0.42, -0.36, -0.33, -0.30]


def test_evidence_of_a_working_run():
    evidence = loop.transistor_evidence(response_of(RIGHT_PERIODS, RIGHT_PHIS), [3e-12, 4e-12, 2e-12], TDC_STEP)
    assert evidence["drift"] == pytest.approx(-0.5e-12, abs=1e-18)
    assert evidence["step_read"] == pytest.approx(-0.48)
    assert evidence["lengthening"] == pytest.approx(1.3e-12, rel=1e-6)
    assert evidence["drift_ok"] == evidence["step_ok"] == evidence["lengthening_ok"] == 1


def test_evidence_of_a_drifting_run_that_moves_the_code_the_right_way():
    # 60 ps a cycle of drift: the first reading after the step is 0.67 period, and the code falls
    phis = [0.0, 0.07, 0.14, -0.67, -0.6, -0.5, -0.45, -0.4, -0.35, -0.3]
    codes = [564, 564, 564, 560, 558, 557, 557, 557, 557, 557]
    errors = [0.0, 60e-12, 120e-12]
    evidence = loop.transistor_evidence(response_of(RIGHT_PERIODS, phis, codes), errors, TDC_STEP)
    assert evidence["drift"] == pytest.approx(60e-12, rel=1e-9)
    assert evidence["drift_ok"] == 0
    assert evidence["step_ok"] == 0
    drifting_down = loop.transistor_evidence(response_of(RIGHT_PERIODS, phis, codes), errors[::-1], TDC_STEP)
    assert drifting_down["drift_ok"] == 0


def test_evidence_of_a_step_of_the_wrong_sign():
    phis = [0.0, 0.01, -0.01, 0.48, 0.47, 0.45, 0.42, 0.36, 0.33, 0.30]
    shortening = [2 * T_OUT - p for p in RIGHT_PERIODS]
    evidence = loop.transistor_evidence(response_of(shortening, phis), [3e-12, 4e-12, 2e-12], TDC_STEP)
    assert evidence["step_read"] == pytest.approx(0.48)
    assert evidence["step_ok"] == 0
    assert evidence["lengthening_ok"] == 0
    # the right reading with the period left where it was
    flat = loop.transistor_evidence(response_of([T_OUT] * 10, RIGHT_PHIS), [3e-12, 4e-12, 2e-12], TDC_STEP)
    assert flat["step_ok"] == 1 and flat["lengthening_ok"] == 0


def test_evidence_step_within_one_tdc_step():
    # one tdc step is 0.03 period here
    for read, ok in ((-0.48 - 0.029, 1), (-0.48 + 0.029, 1), (-0.48 - 0.031, 0), (-0.48 + 0.031, 0), (-0.24, 0)):
        phis = RIGHT_PHIS[:3] + [read] + RIGHT_PHIS[4:]
        assert loop.transistor_evidence(response_of(RIGHT_PERIODS, phis), [0.0] * 3, TDC_STEP)["step_ok"] == ok


def test_evidence_removes_the_pre_step_trend():
    # the period rises 0.5 ps a cycle before the step; a run that only continues that trend does not
    # lengthen after the step, and the same run with the correction on top does
    trend = [T_OUT + 0.5e-12 * k for k in range(10)]
    assert loop.transistor_evidence(response_of(trend, RIGHT_PHIS), [0.0] * 3, TDC_STEP)["lengthening"] == \
        pytest.approx(0.0, abs=1e-18)
    corrected = [p + q - T_OUT for p, q in zip(trend, RIGHT_PERIODS)]
    lengthened = loop.transistor_evidence(response_of(corrected, RIGHT_PHIS), [0.0] * 3, TDC_STEP)
    assert lengthened["lengthening"] == pytest.approx(1.3e-12, rel=1e-6)


def test_evidence_fails_on_short_or_over_range_runs():
    with pytest.raises(fits.BenchError):
        loop.transistor_evidence(response_of(RIGHT_PERIODS[:7], RIGHT_PHIS[:7]), [0.0] * 3, TDC_STEP)
    with pytest.raises(fits.BenchError):
        loop.transistor_evidence(response_of(RIGHT_PERIODS, RIGHT_PHIS), [0.0] * 2, TDC_STEP)
    over = [0, 0, 0, 1, 0, 0, 0, 0, 0, 0]
    with pytest.raises(fits.BenchError):
        loop.transistor_evidence(response_of(RIGHT_PERIODS, RIGHT_PHIS, over=over), [0.0] * 3, TDC_STEP)


def test_cancelled_errors_of_the_first_cycles():
    rows = loop_rows(range(-2, 4))
    for row, e_q in zip(rows, (0.0, 0.0, 0.5, -1.0, 0.0, 0.0)):
        row["e_q"] = e_q
    pairs = [(100e-9 + k * fits.T_REF, 100e-9 + k * fits.T_REF + 2e-9 + 0.5e-9 * (k == 0) - 1e-9 * (k == 1))
             for k in range(4)]
    errors = loop.cancelled_errors(rows, pairs, 1e-9, 3)
    assert errors == pytest.approx([2e-9, 2e-9, 2e-9], abs=1e-18)
    with pytest.raises(fits.BenchError):
        loop.cancelled_errors(rows, pairs[:2], 1e-9, 3)


def start_frequency(rows, osc, ref_rises, code):
    # as the bench reads the start: the mean frequency over the window up to the code's first move
    return loop.mean_frequency(osc, *loop.start_window(rows, ref_rises, code))


def test_start_frequency_until_the_logic_moves_the_code():
    ref_rises = 100e-9 + fits.T_REF * np.arange(6)
    osc = np.concatenate([np.arange(60e-9, 150e-9, 1 / 1.2e9), 150e-9 + np.arange(1, 200) / 1.1e9])
    rows = loop_rows(range(-3, 5))
    for row in rows:
        row["dac_code"] = 600 if loop.analog_index(row) < 1 else 590
    # the code first moves in row 1, so the stored code ran up to the reference edge of cycle 2
    assert start_frequency(rows, osc, ref_rises, 600) == pytest.approx(1.2e9, rel=1e-9)
    rows[0]["dac_code"] = 512
    assert start_frequency(rows, osc, ref_rises, 600) == pytest.approx(1.2e9, rel=1e-9)
    rows[2]["dac_code"] = 590
    with pytest.raises(fits.BenchError):
        start_frequency(rows, osc, ref_rises, 600)
    for row in rows:
        row["dac_code"] = 600 if loop.analog_index(row) < 0 else 590
    assert start_frequency(rows, osc, ref_rises, 600) == pytest.approx(1.2e9, rel=1e-9)


def oscillator_table_frequency(line, code):
    _, mid, low, span, exponent = (float(x) for x in line.split())
    return mid * (low + span * code / 1024) ** exponent


@pytest.mark.parametrize("gain", [1.0, 0.0, 2.0, 0.5])
def test_model_table_sets_the_start_and_the_gain(gain):
    lines = loop.model_table(5, 600, 1.19e9, 3.5e5, gain).splitlines()
    assert len(lines) == 16 and lines[5].startswith("5 ")
    assert oscillator_table_frequency(lines[5], 600) == pytest.approx(1.19e9, rel=1e-12)
    slope = oscillator_table_frequency(lines[5], 601) - oscillator_table_frequency(lines[5], 600)
    assert slope == pytest.approx(gain * 3.5e5, rel=1e-6, abs=1e-3)
    with pytest.raises(fits.BenchError):
        loop.model_table(5, 900, 1.19e9, 3.5e6, gain or 1.0)


def test_model_agreement_takes_the_worse_of_code_and_period():
    transistor = response_of(RIGHT_PERIODS, RIGHT_PHIS, [564, 564, 564, 559, 558, 558, 559, 559, 560, 560])
    same_codes = response_of([T_OUT + 2 * (p - T_OUT) for p in RIGHT_PERIODS], RIGHT_PHIS, transistor["code"])
    result = loop.model_agreement(transistor, same_codes, 1 / T_OUT, 564)
    assert result["code_pct"] == pytest.approx(0.0) and result["period_pct"] == pytest.approx(100.0)
    assert result["agree_pct"] == pytest.approx(100.0)
    same_periods = response_of(RIGHT_PERIODS, RIGHT_PHIS, [564, 564, 564, 554, 552, 552, 554, 554, 556, 556])
    result = loop.model_agreement(transistor, same_periods, 1 / T_OUT, 564)
    assert result["period_pct"] == pytest.approx(0.0) and result["code_pct"] == pytest.approx(100.0)
    assert result["agree_pct"] == pytest.approx(100.0)
    assert result["cycles_after_step"] == 7
    with pytest.raises(fits.BenchError):
        loop.model_agreement(transistor, response_of(RIGHT_PERIODS[:7], RIGHT_PHIS[:7]), 1 / T_OUT, 564)


def test_step_record_round_trip_and_failures(tmp_path):
    state = {"config": {"code": 600}, "frequency": 1.2e9, "slope": 3.4e5, "lead": 1.9e-9,
             "divider_delay": 1.4e-10, "tdc_step": 2.5e-11, "cycles": 10, "tail": [0.0, 1e-5, 2e-5]}
    response = response_of(RIGHT_PERIODS, RIGHT_PHIS)
    path = tmp_path / "record.json"
    loop.write_step_record(path, state, response)
    read_state, read_response = loop.read_step_record(path)
    assert read_state == state
    assert read_response["period"] == pytest.approx(response["period"], rel=1e-15)
    with pytest.raises(fits.BenchError):
        loop.read_step_record(tmp_path / "absent.json")
    text = path.read_text()
    for garbled in (text[:len(text) // 2], text.replace('"slope"', '"gain"'), text.replace('"period"', '"periods"'),
                    text.replace('"period": [', '"period": ["x",', 1)):
        path.write_text(garbled)
        with pytest.raises(fits.BenchError):
            loop.read_step_record(path)


def test_tail_shifts_against_the_start_window():
    # 1.2 GHz up to 100 ns, then 0.1% slower
    slow = 1.2e9 * (1 - 1e-3)
    tail = np.concatenate([np.arange(0, 100e-9, 1 / 1.2e9), 100e-9 + np.arange(1, 400) / slow])
    ref_rises = 40e-9 + fits.T_REF * np.arange(6)
    shifts = loop.tail_shifts(tail, ref_rises, (20e-9, 80e-9), 4)
    assert shifts[0] == pytest.approx(0.0, abs=1e-9) and shifts[1] == pytest.approx(0.0, abs=1e-9)
    assert shifts[3] == pytest.approx(-1e-3, rel=1e-6)
    assert -1e-3 < shifts[2] < 0
    with pytest.raises(fits.BenchError):
        loop.tail_shifts(tail[tail < 90e-9], ref_rises, (20e-9, 80e-9), 4)


def test_top_code_moves_the_settled_code_back_up_the_triangle():
    # a code dithering 565/566 one row in four, 47 to 78 cycles down: 565.25 plus 62.5 cycles of
    # 7.5 kHz at 349.2 kHz per LSB (1.34 LSB) is 566.59
    rows = loop_rows(range(47, 79))
    for k, row in enumerate(rows):
        row["dac_code"] = 566 if k % 4 == 0 else 565
    assert loop.top_code(rows, 349.2e3) == 567
    assert loop.top_code(rows, 698.4e3) == 566
    assert loop.top_code(rows, 174.6e3) == 568
    with pytest.raises(fits.BenchError):
        loop.top_code(rows[1:], 349.2e3)
    with pytest.raises(fits.BenchError):
        loop.top_code(rows, 0.0)
    with pytest.raises(fits.BenchError):
        loop.top_code(loop_rows(range(780, 812)), 349.2e3)


RECORDED_STEP = ROOT / "tests" / "cases" / "loop_step_tt.json"


@pytest.fixture(scope="module")
def step_model_build(tmp_path_factory):
    return loop.build_step_model(tmp_path_factory.mktemp("step_model"))


def recorded_agreement(folder, vvp, loop_gain=1.0, open_loop=False):
    state, response = loop.read_step_record(RECORDED_STEP)
    model = loop.run_step_model(folder, state, loop_gain, open_loop, vvp=vvp)
    return loop.model_agreement(response, model, state["frequency"], state["config"]["code"])


def test_recorded_step_agrees_with_the_model(tmp_path, step_model_build):
    result = recorded_agreement(tmp_path, step_model_build)
    assert result["cycles_after_step"] == 9
    assert result["code_pct"] == pytest.approx(0.0, abs=3)
    assert result["period_pct"] == pytest.approx(7.3, abs=2)
    assert result["agree_pct"] <= 20


@pytest.mark.parametrize("loop_gain, open_loop, reads", [
    (1.0, True, 39.5), (0.0, False, 71.3), (2.0, False, 62.0), (0.5, False, 30.8)])
def test_recorded_step_fails_a_wrong_loop(tmp_path, step_model_build, loop_gain, open_loop, reads):
    # opened at the divider, an oscillator deaf to the code, and the loop gain doubled and halved
    result = recorded_agreement(tmp_path, step_model_build, loop_gain, open_loop)
    assert result["agree_pct"] == pytest.approx(reads, abs=3)
    assert result["agree_pct"] > 20
