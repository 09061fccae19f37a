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


@pytest.mark.parametrize("phi, codes, expected", [
    (0.5, [500, 500, 500, 506, 509, 510], 1),
    (0.5, [500, 500, 500, 494, 491, 490], 0),
    (-0.5, [500, 500, 500, 494, 491, 490], 1),
    (-0.5, [500, 500, 500, 506, 509, 510], 0),
])
def test_correction_sign_in_both_directions(phi, codes, expected):
    phis = [0.0, 0.0, 0.0, phi, phi * 0.8, phi * 0.6]
    rows = rows_for([24] * 6, phis, codes)
    sign, first = loop.correction_sign(rows, 3)
    assert sign == expected
    assert first["phi"] == phi


def test_correction_sign_measures_from_the_code_the_reading_found():
    # the code rose before the step; after a negative reading it falls, which is right
    phis = [0.0, 0.05, 0.05, -0.5, -0.4, -0.3]
    codes = [500, 520, 530, 524, 526, 528]
    sign, first = loop.correction_sign(rows_for([24] * 6, phis, codes), 3)
    assert first["phi"] == -0.5
    assert sign == 1
    sign, _ = loop.correction_sign(rows_for([24] * 6, [-p for p in phis], codes), 3)
    assert sign == 0


def test_correction_sign_skips_over_range_and_fails_without_a_reading():
    phis = [0.0, 0.0, 0.0, -4.0, 0.5, 0.4]
    codes = [500, 500, 500, 480, 490, 505]
    rows = rows_for([24] * 6, phis, codes, over=[0, 0, 0, 1, 0, 0])
    sign, first = loop.correction_sign(rows, 3)
    assert first["phi"] == 0.5
    assert sign == 1
    with pytest.raises(fits.BenchError):
        loop.correction_sign(rows_for([24] * 6), 3)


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
    path.write_text("ref_rise 45000.000\ndiv_rise 46500.500\nref_fall 55000.000\n")
    ref_rises, ref_falls, div_rises = loop.read_model_edges(path)
    assert ref_rises == pytest.approx([45e-9], abs=1e-18) and ref_falls == pytest.approx([55e-9], abs=1e-18)
    assert div_rises == pytest.approx([46.5005e-9], abs=1e-18)
    with pytest.raises(fits.BenchError):
        loop.read_model_edges(tmp_path / "absent.txt")
    path.write_text("ref_rise 45000.000\ndiv_rise 46500.500\nref_fall 55000.000\ndiv_rise four\n")
    with pytest.raises(fits.BenchError):
        loop.read_model_edges(path)
    path.write_text("ref_rise 45000.000\nref_fall 55000.000\n")
    with pytest.raises(fits.BenchError):
        loop.read_model_edges(path)


def test_start_offset_from_the_settled_level():
    error = np.concatenate([[-900e-12], np.full(40, 10e-12)])
    assert abs(loop.start_offset(error) + 910e-12) < 1e-18


MODEL_CONFIG = {"n": 24.0, "spread": 1, "band": 3, "code": 564, "g": 33.5306, "kdco_hz": 348766.0,
                "c0_periods": 2.4, "lock_cycles": 16, "bias_wait_cycles": 0, "g_settled": 1}


def model_settling(tmp_path, step_ps, name):
    """The model run itself as the settling run it is compared with, to give known agreements."""
    class Corner:
        folder = tmp_path / name
    folder = Corner.folder / "settling"
    folder.mkdir(parents=True)
    (folder / "stand_in.txt").write_text((ROOT / "tests" / "cases" / "loop_stand_in.txt").read_text())
    vvp = loop.build_settling_model(folder)
    cycles = loop.STEP_CYCLE + loop.AGREE_CYCLES + 8
    registers = {"n_target": 24 << 24, "spread": 1, "band": 3, "code": 564, "gain": round(33.5306 * 65536),
                 "gain_settled": 1, "kdco": 348766, "c0": round(2.4 * 4096), "lock_cycles": 16, "bias_wait_cycles": 0}
    command = ["vvp", "-n", str(vvp), f"+first_edge_ps={loop.FIRST_EDGE * 1e12}", "+reference_delay_ps=400",
               f"+step_ps={loop.PHASE_STEP * 1e12}", f"+preclock_ps={loop.PRECLOCK_PERIOD * 1e12}",
               f"+step_cycle={loop.STEP_CYCLE}", f"+cycles={cycles}", f"+start_edges={loop.START_EDGES}",
               "+edges=edges.txt", f"+tdc_step_ps={step_ps}"] + [f"+{k}={v}" for k, v in registers.items()]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    assert "settling_model: done" in result.stdout
    rows = [row for row in loop.read_cosim_log(folder / "cosim_log.csv") if loop.analog_index(row) <= cycles - 4]
    log = folder / "loop_log.csv"
    loop.write_loop_log(log, rows, loop.pairs_of_edges(*loop.read_model_edges(folder / "edges.txt")))
    return Corner, {"folder": folder, "log": log, "config": MODEL_CONFIG}


def test_model_run_agrees_with_itself_and_not_with_a_doubled_step(tmp_path):
    corner, settling = model_settling(tmp_path, 25.0, "same")
    same = loop.run_model(corner, settling, {"step": 25e-12})
    assert same["agree_pct"] < 1 and abs(same["start_miss"]) < 2e-12
    corner, settling = model_settling(tmp_path, 50.0, "doubled")
    doubled = loop.run_model(corner, settling, {"step": 25e-12})
    assert doubled["agree_pct"] > 20
