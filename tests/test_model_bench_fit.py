import math
import re
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "model"), str(ROOT / "benches"), str(ROOT)]

import model  # noqa: E402
from fits import BenchError  # noqa: E402

VDD = 1.8


def curve_points(row):
    return [model.table_frequency(row, code) for code in model.CURVE_CODES]


def falling_mids(top=1.6e9, ratio=1.08):
    return [top / ratio ** band for band in range(model.BANDS)]


# oscillator table
@pytest.mark.parametrize("row", [
    model.TableRow(1.2e9, 0.8, 0.4, 0.9),
    model.TableRow(0.9e9, 0.7, 0.5, 1.3),
    model.TableRow(1.0e9, 1.2, -0.3, -0.8),
])
def test_curve_fit_reproduces_the_table_at_every_code(row):
    fitted = model.fit_curve(*curve_points(row))
    for code in (0, 128, 300, 512, 700, 896, 1023):
        assert model.table_frequency(fitted, code) == pytest.approx(model.table_frequency(row, code), rel=1e-7)
    assert fitted.mid == pytest.approx(model.table_frequency(row, 512), rel=1e-12)
    assert fitted.low + fitted.span / 2 == pytest.approx(1.0)


def test_curve_fit_of_a_straight_line_has_unit_exponent():
    fitted = model.fit_curve(0.8e9, 1.0e9, 1.2e9)
    offset = model.CURVE_CODES[2] - 512
    assert fitted.exponent == pytest.approx(1.0, rel=1e-6)
    assert model.table_frequency(fitted, 0) == pytest.approx(1.0e9 * (1 - 512 / offset * 0.2), rel=1e-6)
    assert model.table_frequency(fitted, model.CURVE_CODES[0]) == pytest.approx(0.8e9, rel=1e-9)


def test_curve_fit_of_an_exponential_stays_finite():
    fitted = model.fit_curve(1e9 / 1.1, 1e9, 1.1e9)
    offset = model.CURVE_CODES[2] - 512
    assert model.table_frequency(fitted, 700) == pytest.approx(1e9 * 1.1 ** ((700 - 512) / offset), rel=1e-4)


@pytest.mark.parametrize("points", [
    (1.0e9, 0.9e9, 1.1e9),
    (0.9e9, 1.1e9, 1.0e9),
    (0.0, 1.0e9, 1.1e9),
    (0.9e9, float("nan"), 1.1e9),
    (0.2e9, 1.0e9, 1.01e9),
])
def test_curve_fit_rejects_a_curve_it_cannot_hold(points):
    with pytest.raises(BenchError):
        model.fit_curve(*points)


def test_table_keeps_each_band_at_its_own_frequency():
    mids = falling_mids()
    curves = {3: (mids[3] * 0.6 ** 0.9, mids[3] * 1.4 ** 0.9),
              12: (mids[12] * (0.7 + 0.6 * 0.125) ** 1.2 / (0.7 + 0.3) ** 1.2,
                   mids[12] * (0.7 + 0.6 * 0.875) ** 1.2 / (0.7 + 0.3) ** 1.2)}
    table = model.build_table(mids, curves)
    assert [row.mid for row in table] == mids
    # bands take the shape of the nearest measured band, on either side
    high = model.CURVE_CODES[2]
    for band in (0, 3, 5, 7):
        assert model.table_frequency(table[band], high) / mids[band] == pytest.approx(1.4 ** 0.9 / 1.0, rel=1e-6)
    for band in (8, 12, 15):
        expected = (0.7 + 0.6 * 0.875) ** 1.2 / (0.7 + 0.3) ** 1.2
        assert model.table_frequency(table[band], high) / mids[band] == pytest.approx(expected, rel=1e-6)


def test_table_rejects_swapped_bands():
    mids = falling_mids()
    mids[4], mids[5] = mids[5], mids[4]
    with pytest.raises(BenchError, match="band 5"):
        model.build_table(mids, {5: (mids[5] * 0.8, mids[5] * 1.2)})


def test_table_needs_every_band_and_a_curve():
    mids = falling_mids()
    with pytest.raises(BenchError):
        model.build_table(mids[:15], {3: (mids[3] * 0.8, mids[3] * 1.2)})
    with pytest.raises(BenchError):
        model.build_table(mids, {})


def test_table_file_round_trip(tmp_path):
    mids = falling_mids()
    table = model.build_table(mids, {4: (mids[4] * 0.8, mids[4] * 1.2)})
    path = tmp_path / "table.txt"
    model.write_table(path, table)
    for written, read in zip(table, model.read_table(path)):
        for code in (0, 512, 1023):
            assert model.table_frequency(read, code) == pytest.approx(model.table_frequency(written, code), rel=1e-8)


@pytest.mark.parametrize("text", [
    "0 1e9 0.8 0.4\n",
    "zero 1e9 0.8 0.4 0.9\n",
    "".join(f"{band} 1e9 0.8 0.4 0.9\n" for band in range(15)),
    "".join(f"{min(band, 14)} 1e9 0.8 0.4 0.9\n" for band in range(16)),
])
def test_garbled_table_file_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        model.read_table(path)


def test_oscillator_model_reads_the_written_table(tmp_path):
    mids = falling_mids()
    table = model.build_table(mids, {6: (mids[6] * 0.78, mids[6] * 1.19)})
    model.write_table(tmp_path / "table.txt", table)
    top = tmp_path / "top.sv"
    top.write_text("""`timescale 1ps/1fs
module top;
  logic [3:0] band = 4'd0;
  logic [9:0] code = 10'd0;
  real supply_shift = 0.0;
  real frequency_hz, anchor_phase, anchor_ps;
  oscillator_model dco (.band, .code, .supply_shift, .frequency_hz, .anchor_phase, .anchor_ps);
  initial begin
    #1;
    for (int b = 0; b < 16; b += 5)
      for (int c = 0; c < 1024; c += 341)
        $display("%0d %0d %.6f", b, c, dco.frequency(b, c));
    $finish;
  end
endmodule
""")
    vvp = tmp_path / "top.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "top", str(ROOT / "model" / "oscillator_model.sv"),
                    str(top)], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(vvp), f"+osc_table={tmp_path / 'table.txt'}"],
                            capture_output=True, text=True, check=True)
    lines = [line.split() for line in result.stdout.splitlines() if len(line.split()) == 3]
    assert len(lines) == 16
    for band, code, frequency in lines:
        assert float(frequency) == pytest.approx(model.table_frequency(table[int(band)], int(code)), rel=1e-7)


# stored calibration
def test_calibration_takes_the_band_nearest_the_spread_centre():
    mids = [1.4e9, 1.3e9, 1.2025e9, 1.196e9] + [1.1e9 / 1.05 ** k for k in range(12)]
    table = model.build_table(mids, {2: (mids[2] * 0.8, mids[2] * 1.2)})
    spread = model.stored_calibration(table, model.Case("s", 24.0, True))
    integer = model.stored_calibration(table, model.Case("i", 24.0, False))
    assert spread.band == 3
    assert integer.band == 2


def test_calibration_gain_code_and_targets():
    mids = falling_mids(1.7e9, 1.1)
    table = model.build_table(mids, {4: (mids[4] * 0.75, mids[4] * 1.22)})
    calibration = model.stored_calibration(table, model.Case("i", 24.0, False), step=25e-12)
    row = table[calibration.band]
    assert calibration.band == 4
    low, high = model.CURVE_CODES[0], model.CURVE_CODES[2]
    assert model.table_frequency(row, low) == pytest.approx(mids[4] * 0.75, rel=1e-9)
    assert model.table_frequency(row, high) == pytest.approx(mids[4] * 1.22, rel=1e-9)
    chord = (model.table_frequency(row, 896) - model.table_frequency(row, 128)) / 768
    assert calibration.kdco == pytest.approx(chord, rel=1e-9)
    assert calibration.kdco == pytest.approx(mids[4] * 0.47 / (high - low), rel=0.01)
    assert calibration.gain == pytest.approx(833.333 / 25, rel=1e-5)
    assert calibration.c0 == pytest.approx(1.9 / 0.833333, rel=1e-5)
    assert abs(model.table_frequency(row, calibration.code) - 1.2e9) <= calibration.kdco


# model response
def synthetic_trace(theta_out, reference, e_q, n=24.0, c0=2.4):
    """A trace whose cancelled error gives theta_out; e_q of a cycle is reported a row later."""
    period = model.T_REF_PS / n
    cycles = len(reference)
    error = np.zeros(cycles)
    error[:-1] = theta_out[:-1] - reference[:-1] + (e_q[1:] + c0) * period
    return {"cycle": np.arange(100, 100 + cycles, dtype=float), "ref_offset_ps": reference,
            "error_ps": error, "e_q": e_q, "lock": np.ones(cycles)}


def test_output_phase_takes_e_q_from_the_next_row():
    rng = np.random.default_rng(1)
    cycles = 200
    reference = 50 * np.sin(np.arange(cycles) / 7)
    theta = 30 * np.cos(np.arange(cycles) / 5)
    e_q = rng.uniform(-1, 2, cycles)
    trace = synthetic_trace(theta, reference, e_q)
    assert np.allclose(model.output_phase(trace, 24.0, 2.4), theta[:-1], atol=1e-9)
    shifted = dict(trace, e_q=np.roll(e_q, 1))
    assert not np.allclose(model.output_phase(shifted, 24.0, 2.4), theta[:-1], atol=1.0)


@pytest.mark.parametrize("gain", [0.7 * np.exp(-0.9j), 1.15 * np.exp(-0.2j)])
def test_tone_gain_reads_a_known_ratio_through_a_drift(gain):
    tone = 625e3
    k = np.arange(400)
    phase = 2 * np.pi * tone / 50e6 * k
    reference = 300 * np.sin(phase)
    output = 300 * abs(gain) * np.sin(phase + np.angle(gain)) + 0.8 * k + 40
    assert model.tone_gain(reference, output, tone) == pytest.approx(gain, abs=1e-6)


def test_tone_gain_needs_a_tone_and_a_period():
    with pytest.raises(BenchError):
        model.tone_gain(np.zeros(400), np.ones(400), 1e6)
    with pytest.raises(BenchError):
        model.tone_gain(np.ones(40), np.ones(40), 250e3)
    with pytest.raises(BenchError):
        model.tone_gain(np.ones(400), np.ones(399), 1e6)


def first_order(f, corner):
    return 1 / (1 + 1j * f / corner)


def second_order(f, natural, zeta):
    s = 2j * np.pi * f
    w = 2 * np.pi * natural
    return w ** 2 / (s ** 2 + 2 * zeta * w * s + w ** 2)


def type_two(f, natural, zeta):
    s = 2j * np.pi * f
    w = 2 * np.pi * natural
    return (2 * zeta * w * s + w ** 2) / (s ** 2 + 2 * zeta * w * s + w ** 2)


def exact_corner(response):
    grid = np.logspace(4, 8, 400001)
    db = 20 * np.log10(np.abs(response(grid)))
    return grid[np.nonzero(db < -3)[0][0]], max(0.0, db.max())


@pytest.mark.parametrize("response", [
    lambda f: first_order(f, 1.0e6),
    lambda f: first_order(f, 0.8e6),
    lambda f: second_order(f, 0.9e6, 0.5),
    lambda f: second_order(f, 0.7e6, 0.9),
    lambda f: type_two(f, 0.3e6, 1.1),
    lambda f: type_two(f, 0.45e6, 0.8),
])
def test_bandwidth_of_known_responses(response):
    tones = np.array(model.TONES_HZ)
    corner, peaking = model.bandwidth(tones, response(tones))
    expected_corner, expected_peaking = exact_corner(response)
    assert corner == pytest.approx(expected_corner, rel=0.02)
    assert peaking == pytest.approx(expected_peaking, abs=0.1)


def test_bandwidth_of_a_first_order_response_is_its_pole():
    tones = np.array(model.TONES_HZ)
    corner, peaking = model.bandwidth(tones, first_order(tones, 1.0e6))
    assert corner == pytest.approx(1.0e6, rel=0.01)
    assert peaking == 0.0


def test_bandwidth_not_bracketed_gives_no_figure():
    tones = np.array(model.TONES_HZ)
    with pytest.raises(model.NoFigure):
        model.bandwidth(tones, first_order(tones, 5e6))
    with pytest.raises(model.NoFigure):
        model.bandwidth(tones, first_order(tones, 0.1e6))


def test_bandwidth_rejects_garbled_tones():
    with pytest.raises(BenchError):
        model.bandwidth([1e6], [0.5])
    with pytest.raises(BenchError):
        model.bandwidth([1e6, 0.5e6], [1.0, 0.5])
    with pytest.raises(BenchError):
        model.bandwidth([0.5e6, 1e6], [1.0, 0.0])
    with pytest.raises(BenchError):
        model.bandwidth([0.5e6, 1e6], [1.0])


def test_response_of_a_synthetic_loop_trace():
    n, c0 = 16.0, 3.1
    rng = np.random.default_rng(3)
    windows, pieces, cycle = [], [], 0
    for tone in model.TONES_HZ:
        k = np.arange(650)
        reference = 400 * np.sin(2 * np.pi * tone / 50e6 * k)
        gain = type_two(tone, 0.3e6, 1.1)
        theta = 400 * abs(gain) * np.sin(2 * np.pi * tone / 50e6 * k + np.angle(gain))
        pieces.append((reference, theta))
        windows.append((tone, 100 + cycle + 250, 100 + cycle + 650))
        cycle += 650
    # the last window needs the row after it for its e_q
    reference = np.concatenate([piece[0] for piece in pieces] + [[0.0]])
    theta = np.concatenate([piece[1] for piece in pieces] + [[0.0]])
    trace = synthetic_trace(theta, reference, rng.uniform(-1, 2, len(reference)), n, c0)
    gains = model.case_response(trace, windows, n, c0)
    corner, _ = model.bandwidth(model.TONES_HZ, gains)
    expected, _ = exact_corner(lambda f: type_two(f, 0.3e6, 1.1))
    assert corner == pytest.approx(expected, rel=0.03)
    with pytest.raises(BenchError):
        model.case_response(trace, [(1e6, 90, 500)], n, c0)


def test_worst_case_in_both_orders():
    low, high = ("a", (0.78e6, 1.1)), ("b", (1.2e6, 1.6))
    for order in ([low, high], [high, low]):
        bandwidth_case, peaking_case = model.worst_case(dict(order))
        assert bandwidth_case == "a"
        assert peaking_case == "b"
    wide = ("c", (1.24e6, 0.4))
    for order in ([low, wide], [wide, low]):
        assert model.worst_case(dict(order)) == ("c", "a")
    with pytest.raises(BenchError):
        model.worst_case({})


def test_tone_windows_from_the_testbench_log():
    text = ("model_bench: lock at cycle 300\n"
            "tone 0: 2.500000e+05 Hz 2122.0659 ps cycles 561 to 961 lock 1\n"
            "tone 1: 1.000000e+06 Hz 530.5 ps cycles 1200 to 1600 lock 0\n")
    assert model.tone_windows(text) == [(250e3, 561, 961), (1e6, 1200, 1600)]


# traces
TRACE_HEADER = ("cycle time_ns ref_offset_ps divided_ps error_ps periods sign over tdc_phase tdc_code code_valid e_q "
                "phi gain band dac modulus lock lol frequency_hz oscillator_edges oscillator_edge_ps")


def trace_line(cycle, error=1900.0, e_q=0.25):
    return f"{cycle} 0 12.5 0 {error} 24 1 0 0 0 1 {e_q} 0 33.3 5 500 24 1 0 1.2e9 0 0"


def test_trace_reads_by_column_name(tmp_path):
    path = tmp_path / "model.trace"
    path.write_text(TRACE_HEADER + "\n" + "\n".join(trace_line(c, 1900 + c, 0.1 * c) for c in range(5, 9)) + "\n")
    trace = model.read_trace(path)
    assert list(trace["cycle"]) == [5, 6, 7, 8]
    assert list(trace["error_ps"]) == [1905, 1906, 1907, 1908]
    assert trace["e_q"][2] == pytest.approx(0.7)
    assert trace["ref_offset_ps"][0] == 12.5


@pytest.mark.parametrize("text", [
    TRACE_HEADER.replace(" e_q", "") + "\n" + "\n".join(trace_line(c) for c in range(3)),
    TRACE_HEADER + "\n" + trace_line(1) + "\n" + trace_line(2).replace("1900.0", "x") + "\n",
    TRACE_HEADER + "\n" + trace_line(1) + "\n" + trace_line(2)[:-4] + "\n",
    TRACE_HEADER + "\n" + trace_line(1) + "\n" + trace_line(3) + "\n",
    TRACE_HEADER + "\n" + trace_line(1) + "\n",
    "",
])
def test_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "model.trace"
    path.write_text(text)
    with pytest.raises(BenchError):
        model.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(BenchError):
        model.read_trace(tmp_path / "none.trace")


# oscillator runs
def ring(frequencies, bounds, stop, divider_delay=None, divide=24):
    """Square oscillator trace that takes each frequency from the start of its segment, and a divider
    that rises divider_delay after every divide-th oscillator edge."""
    starts = [start for start, _, _ in bounds]
    edges, now = [], 0.0
    while now < stop:
        edges.append(now)
        now += 1 / frequencies[np.searchsorted(starts, now, side="right") - 1]
    edges = np.array(edges)
    t = np.arange(0.0, stop, 2e-12)
    osc = np.zeros_like(t)
    for edge, following in zip(edges, np.append(edges[1:], stop)):
        osc[(t >= edge) & (t < (edge + following) / 2)] = VDD
    div = np.zeros_like(t)
    if divider_delay is not None:
        for edge in edges[::divide]:
            div[(t >= edge + divider_delay) & (t < edge + divider_delay + 2e-9)] = VDD
    return t, osc, div


def test_band_frequencies_of_a_known_ring():
    frequencies = [1.5e9, 1.2e9, 0.9e9, 0.47e9]
    bounds = model.segment_bounds(len(frequencies))
    t, osc, div = ring(frequencies, bounds, bounds[-1][2], divider_delay=140e-12, divide=8)
    found, delays = model.band_frequencies(t, osc, div, VDD / 2, len(frequencies))
    assert found == pytest.approx(frequencies, rel=2e-3)
    assert delays
    assert np.median(delays) == pytest.approx(140e-12, abs=5e-12)


def test_band_frequencies_need_two_edges():
    frequencies = [1.2e9, 0.15e9]
    bounds = model.segment_bounds(len(frequencies))
    t, osc, div = ring(frequencies, bounds, bounds[-1][2])
    with pytest.raises(BenchError, match="segment 1"):
        model.band_frequencies(t, osc, div, VDD / 2, len(frequencies))


class FakeCorner:
    def __init__(self, folder):
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.folder = folder
        self.name = "tt"
        self.vdd = VDD


def test_oscillator_deck_sets_each_run(tmp_path):
    deck = model.oscillator_deck(FakeCorner(tmp_path), [9, 2], [(128, VDD), (896, VDD), (531, 1.71)])
    code = {bit: None for bit in range(10)}
    for line in deck:
        fields = line.split()
        if fields and fields[0].startswith("vc") and len(fields) == 4:
            code[int(fields[0][2:])] = float(fields[3])
    assert sum(1 << bit for bit, level in code.items() if level > VDD / 2) == 128
    runs, supplies, supply = [], [], VDD
    for line in deck:
        if line.startswith("alter vc"):
            name, level = line.split()[1], float(line.split()[3])
            code[int(name[2:])] = level
        elif line.startswith("alter vdd"):
            supply = float(line.split()[3])
        elif line.startswith("tran"):
            runs.append(sum(1 << bit for bit, level in code.items() if level > VDD / 2))
            supplies.append(supply)
    assert runs == [128, 896, 531]
    assert supplies == [VDD, VDD, 1.71]
    assert "alter vlogic = 1.71" in deck
    band_sources = [line for line in deck if re.match(r"vb\d ", line)]
    # band 9 first (1001), then band 2 (0010)
    firsts = {line.split()[0]: float(line.split("pwl(")[1].split()[1]) for line in band_sources}
    assert firsts == {"vb0": VDD, "vb1": 0.0, "vb2": 0.0, "vb3": VDD}


def test_bench_fails_without_its_corner(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model" / "model.py")], capture_output=True,
                            text=True, env=environment, cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert "bw_mhz =" not in result.stdout


def test_gain_error_over_the_tone_windows():
    trace = {"cycle": np.arange(50, 150, dtype=float), "gain": np.where(np.arange(100) < 50, 30.0, 36.0)}
    assert model.window_gain_error(trace, [(1e6, 60, 80)], 33.0) == pytest.approx(30 / 33 - 1)
    assert model.window_gain_error(trace, [(1e6, 60, 80), (2e6, 120, 140)], 33.0) == pytest.approx(0.0)
    assert model.window_gain_error(trace, [(2e6, 120, 140), (1e6, 60, 80)], 30.0) == pytest.approx(0.1)
    with pytest.raises(BenchError):
        model.window_gain_error(trace, [(1e6, 140, 160)], 33.0)
    with pytest.raises(BenchError):
        model.window_gain_error(trace, [], 33.0)



def test_load_start_sets_every_latch_of_the_loads():
    line = model.load_start("xdiv", "xpre", 24)
    levels = dict(re.findall(r"v\(([^)]+)\)=(\S+)", line))
    assert line.startswith(".ic ")
    for cell in range(1, 5):
        for node in ("out_b", "state_b", "modout_b"):
            assert levels[f"xdiv.xcell{cell}.{node}"] == "{vdd}"
    assert levels["xdiv.xretime.q_b"] == "{vdd}"
    # slaves hold the inverted bit of the word on the register's inputs, 24 = 11000
    assert [levels[f"xdiv.xretime.slave{bit}"] for bit in range(5)] == ["{vdd}", "{vdd}", "{vdd}", "0", "0"]
    slaves = dict(re.findall(r"v\(xdiv\.xretime\.slave(\d)\)=(\S+)", model.load_start("xdiv", "xpre", 17)))
    assert [slaves[str(bit)] for bit in range(5)] == ["0", "{vdd}", "{vdd}", "{vdd}", "0"]
    assert all(levels[f"xpre.toggle{stage}_b"] == "{vdd}" for stage in range(1, 5))


def test_oscillator_deck_starts_its_loads():
    deck = model.oscillator_deck(FakeCorner(Path(".")), [2], [(127, VDD)])
    starts = [line for line in deck if line.startswith(".ic")]
    assert any("xdco.xring.sense" in line for line in starts)
    assert any("xdiv.xcell1.out_b" in line and "xpre.toggle1_b" in line for line in starts)
    assert deck.index(starts[-1]) < deck.index(".control")


# supply drift
DRIFT_LOG = ("model_bench: lock at cycle 490\n"
             "drift: 2.5000% over 100.000 us from cycle 2090\n"
             "drift: reached at cycle 7090\n"
             "drift: held to cycle 8690\n"
             "model_bench: assertions 0 \n"
             "model_bench: done\n")


def test_drift_cycles_from_the_testbench_log():
    assert model.drift_cycles(DRIFT_LOG) == (2090, 7090, 8690, 0)
    assert model.drift_cycles(DRIFT_LOG.replace("assertions 0 ", "assertions 2 band changed"))[3] == 2


@pytest.mark.parametrize("text", [
    DRIFT_LOG.replace("drift: reached at cycle 7090\n", ""),
    DRIFT_LOG.replace("held to cycle 8690", "held to cycle x"),
    DRIFT_LOG.replace("model_bench: assertions 0 \n", ""),
    DRIFT_LOG.replace("from cycle 2090", "from cycle 7500"),
    "",
])
def test_garbled_drift_log_fails(text):
    with pytest.raises(BenchError):
        model.drift_cycles(text)


def drift_trace(travel, start=2000, ramp=5000, hold=1600, first=300, base=520, swing=9.0):
    """Code that follows the spread's triangle and moves by travel over the ramp, lock high throughout."""
    cycle = np.arange(first, start + ramp + hold + 1, dtype=float)
    phase = (cycle % model.TRIANGLE_CYCLES) / model.TRIANGLE_CYCLES
    triangle = swing * (1 - 4 * np.abs(phase - 0.5))
    share = np.clip((cycle - start) / ramp, 0, 1)
    return {
        "cycle": cycle,
        "dac": np.round(base + triangle + travel * share),
        "lock": np.ones_like(cycle),
        "lol": np.zeros_like(cycle),
    }


@pytest.mark.parametrize("travel", [-183.0, 95.0])
def test_drift_figures_of_a_known_travel(travel):
    trace = drift_trace(travel)
    figures = model.drift_figures(trace, 2000, 8600)
    assert figures["travel"] == pytest.approx(travel, abs=0.6)
    assert figures["held"] == 1
    assert figures["lock_low"] == 0 and figures["lol_high"] == 0
    doubled = model.drift_figures(drift_trace(2 * travel), 2000, 8600)
    assert doubled["travel"] == pytest.approx(2 * travel, abs=0.6)
    steady = model.drift_figures(drift_trace(travel, swing=0.0), 2000, 8600)
    assert (steady["low"], steady["high"]) == (min(520, 520 + travel), max(520, 520 + travel))
    assert steady["margin"] == min(steady["low"], 1023 - steady["high"])


def test_drift_at_a_rail_or_without_lock_is_not_held():
    trace = drift_trace(-600.0)
    trace["dac"] = np.maximum(trace["dac"], 0)
    figures = model.drift_figures(trace, 2000, 8600)
    assert figures["low"] == 0 and figures["margin"] == 0 and figures["held"] == 0

    trace = drift_trace(-100.0)
    trace["lock"][4000 - 300:4010 - 300] = 0
    figures = model.drift_figures(trace, 2000, 8600)
    assert figures["lock_low"] == 10 and figures["held"] == 0

    trace = drift_trace(-100.0)
    trace["lol"][8000 - 300] = 1
    assert model.drift_figures(trace, 2000, 8600)["held"] == 0

    # a lock drop before the ramp starts is not the drift's
    trace = drift_trace(-100.0)
    trace["lock"][1000 - 300] = 0
    assert model.drift_figures(trace, 2000, 8600)["held"] == 1


def test_drift_figures_need_whole_spans_and_codes():
    trace = drift_trace(-100.0)
    with pytest.raises(BenchError):
        model.drift_figures(trace, 1000, 8600)
    with pytest.raises(BenchError):
        model.drift_figures(trace, 2000, 9000)
    with pytest.raises(BenchError):
        model.drift_figures(trace, 8000, 8600)
    trace["dac"][5000 - 300] = 1024
    with pytest.raises(BenchError):
        model.drift_figures(trace, 2000, 8600)
    trace["dac"][5000 - 300] = 500.5
    with pytest.raises(BenchError):
        model.drift_figures(trace, 2000, 8600)


def test_drift_trace_needs_its_columns(tmp_path):
    path = tmp_path / "model.trace"
    path.write_text(TRACE_HEADER.replace(" lol", "") + "\n" + trace_line(1) + "\n" + trace_line(2) + "\n")
    with pytest.raises(BenchError):
        model.read_trace(path, model.DRIFT_COLUMNS)


def default_table(tmp_path):
    """The model's default table, written as the bench writes a fitted one."""
    table = [model.TableRow(1.75e9 / 1.08 ** band, 0.8, 0.4, 0.9) for band in range(model.BANDS)]
    table_path = tmp_path / "table.txt"
    model.write_table(table_path, table)
    return table, table_path


@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    return model.build_model(tmp_path_factory.mktemp("model"))


def test_drift_run_moves_the_code_by_the_table_travel(tmp_path, model_binary):
    table, table_path = default_table(tmp_path)
    case = model.CASES[1]
    calibration = model.stored_calibration(table, case)
    row = table[calibration.band]
    start = model.table_frequency(row, calibration.code)
    vvp = model_binary
    span = 400
    travels = {}
    for shift in (1.5, -0.75):
        folder = tmp_path / f"drift_{shift}"
        text = model.run_model(vvp, folder, case, calibration, [
            f"+osc_table={table_path}", f"+settle_cycles={span}", "+measure_cycles=0",
            f"+drift_pct={shift}", "+drift_us=12", f"+drift_hold_us={span * 0.02}"])
        first, reached, end, assertions = model.drift_cycles(text)
        assert reached - first == pytest.approx(600, abs=2)
        trace = model.read_trace(folder / "model.trace", model.DRIFT_COLUMNS)
        figures = model.drift_figures(trace, first, end, span)
        expected = model.code_for(row, start / (1 + shift / 100)) - model.code_for(row, start)
        travels[shift] = figures["travel"]
        # the spread's triangle is 1600 cycles, so a 400-cycle mean keeps part of its swing
        assert figures["travel"] == pytest.approx(expected, abs=6)
        assert figures["held"] == 1 and assertions == 0
    assert travels[1.5] < -20 and travels[-0.75] > 10
    assert travels[1.5] / travels[-0.75] == pytest.approx(-2, rel=0.3)


# lock time
def flag_trace(rise_cycle, cycles=1600, release_cycle=10, band=3):
    cycle = np.arange(1, cycles + 1, dtype=float)
    return {
        "cycle": cycle,
        "time_ns": cycle * 20.0 - 9.999,
        "lock": (cycle >= rise_cycle).astype(float),
        "band": np.where(cycle > release_cycle + 100, band, 15).astype(float),
    }


@pytest.mark.parametrize("rise", [400, 1350])
def test_lock_time_of_a_known_flag(rise):
    release_ps = 200000.0
    lock_us, band = model.lock_time_us(flag_trace(rise), release_ps)
    assert lock_us == pytest.approx(((rise * 20.0 - 9.999) * 1e3 - release_ps) * 1e-6, abs=1e-9)
    assert band == 3
    later, _ = model.lock_time_us(flag_trace(rise), 2 * release_ps)
    assert lock_us - later == pytest.approx(0.2)


def test_lock_time_takes_the_first_rise():
    trace = flag_trace(900)
    trace["lock"][499:520] = 1
    assert model.lock_time_us(trace, 200000.0)[0] == pytest.approx((500 * 20.0 - 9.999) * 1e-3 - 0.2)


def test_lock_time_without_a_rise_or_with_the_flag_at_release():
    with pytest.raises(model.NoFigure):
        model.lock_time_us(flag_trace(5000), 200000.0)
    with pytest.raises(BenchError):
        model.lock_time_us(flag_trace(1), 200000.0)
    with pytest.raises(BenchError):
        model.lock_time_us(flag_trace(400, cycles=5), 200000.0)


def test_release_time_from_the_log():
    text = "model_bench: reset released at 200000.0 ps, stored calibration 0\nmodel_bench: done\n"
    assert model.release_time_ps(text) == 200000.0
    with pytest.raises(BenchError):
        model.release_time_ps(text.replace("calibration 0", "calibration 1"))
    with pytest.raises(BenchError):
        model.release_time_ps("model_bench: done\n")


def test_slowest_lock_in_both_orders():
    for order in ([("a", 24.4), ("b", 27.3)], [("b", 27.3), ("a", 24.4)]):
        assert model.slowest_lock(dict(order)) == "b"
    with pytest.raises(BenchError):
        model.slowest_lock({})


def test_lock_run_searches_the_band_from_reset(tmp_path, model_binary):
    table, table_path = default_table(tmp_path)
    vvp = model_binary
    for case in model.CASES[:2]:
        calibration = model.stored_calibration(table, case)
        lock_us, band, start_ps = model.run_lock(vvp, tmp_path / case.name, case, calibration,
                                                 [f"+osc_table={table_path}"], model.Start(0.5, 0.0))
        assert band == calibration.band
        # bias wait, search, gain counts and acquisition
        assert 10 < lock_us < 40
        assert abs(start_ps) < model.T_REF_PS


def test_reference_delay_reaches_the_lock_run(tmp_path, model_binary):
    table, table_path = default_table(tmp_path)
    case = model.CASES[1]
    calibration = model.stored_calibration(table, case)
    first_rows = []
    for k, delay in enumerate((0.0, 7500.0)):
        model.run_lock(model_binary, tmp_path / f"delay{k}", case, calibration, [f"+osc_table={table_path}"],
                       model.Start(0.0, delay))
        trace = model.read_trace(tmp_path / f"delay{k}" / "model.trace", model.LOCK_COLUMNS)
        first_rows.append(trace["time_ns"][0])
    # rows are written just after each falling reference edge
    assert first_rows[1] - first_rows[0] == pytest.approx(7.5, abs=1e-3)


# reference delays over the period at loop start
def test_reference_delays_cover_the_period():
    delays = model.reference_delays(model.LOCK_DELAYS)
    assert model.LOCK_DELAYS >= 8
    assert delays[0] == 0.0
    gaps = np.diff(list(delays) + [delays[0] + model.T_REF_PS])
    assert np.allclose(gaps, model.T_REF_PS / model.LOCK_DELAYS)
    assert max(delays) < model.T_REF_PS
    assert model.reference_delays(4) == (0.0, 5000.0, 10000.0, 15000.0)
    with pytest.raises(BenchError):
        model.reference_delays(0)


def test_lock_starts_pair_every_delay_with_every_oscillator_phase():
    starts = model.LOCK_STARTS
    assert len(starts) == len(set(starts)) == model.LOCK_DELAYS * len(model.LOCK_OSC_PHASES)
    for delay in model.reference_delays(model.LOCK_DELAYS):
        assert sorted(s.osc_phase for s in starts if s.reference_ps == delay) == sorted(model.LOCK_OSC_PHASES)
    assert model.sweep_starts((0.0, 1.0), 2) == [model.Start(0.0, 0.0), model.Start(1.0, 0.0),
                                                  model.Start(0.0, 10000.0), model.Start(1.0, 10000.0)]
    for phases in ((), (2.0,), (-0.5, 0.0)):
        with pytest.raises(BenchError):
            model.sweep_starts(phases, 8)


def test_tone_starts_differ_in_both_phases():
    starts = model.TONE_STARTS
    assert len(starts) >= 3
    assert len({s.osc_phase for s in starts}) == len({s.reference_ps for s in starts}) == len(starts)
    assert all(0 <= s.osc_phase < 2 and 0 <= s.reference_ps < model.T_REF_PS for s in starts)


def test_start_arguments():
    assert model.start_plusargs(model.Start(1.5, 12500.0)) == ["+osc_start_phase=1.5", "+ref_delay_ps=12500.0"]


def test_loop_start_phase_from_the_log():
    text = ("model_bench: loop start at cycle 990, divider edge -8254.1 ps from the reference\n"
            "model_bench: loop start at cycle 2990, divider edge 12.0 ps from the reference\n")
    assert model.loop_start_ps(text) == -8254.1
    with pytest.raises(BenchError):
        model.loop_start_ps("model_bench: done\n")
    with pytest.raises(BenchError):
        model.loop_start_ps(text.replace("-8254.1", "nan"))
    with pytest.raises(BenchError):
        model.loop_start_ps(text.replace("-8254.1", "-28254.1"))


def test_step_replaced_in_the_arguments():
    args = ["+osc_table=t.txt", "+tdc_step_ps=24.8961", "+tdc_over_ns=5.3"]
    assert model.with_step(args, 45e-12) == ["+osc_table=t.txt", "+tdc_over_ns=5.3", "+tdc_step_ps=45.0000"]
    with pytest.raises(BenchError):
        model.with_step(["+osc_table=t.txt"], 45e-12)
    with pytest.raises(BenchError):
        model.with_step(args + ["+tdc_step_ps=30"], 45e-12)


# model assertions
def test_assertion_report_from_the_log():
    text = "model_bench: done\n"
    assert model.assertion_report("model_bench: assertions 0 \n" + text) == (0, "")
    found = model.assertion_report("model_bench: assertions 2 band changed while locked\n" + text)
    assert found == (2, "band changed while locked")


@pytest.mark.parametrize("text", [
    "model_bench: done\n",
    "model_bench: assertions\nmodel_bench: done\n",
    "model_bench: assertions two band changed while locked\n",
    "model_bench: assertions -1 band changed while locked\n",
    "model_bench: assertions 3\n",
    "model_bench: assertions 0 \nmodel_bench: assertions 1 band changed while locked\n",
])
def test_missing_or_garbled_assertion_count_fails(text):
    with pytest.raises(BenchError):
        model.assertion_report(text)


def test_lock_run_with_a_firing_assertion_fails(tmp_path, model_binary):
    table, _ = default_table(tmp_path)
    # the two slowest bands swapped, far from the band the case locks in
    table[14], table[15] = table[15], table[14]
    table_path = tmp_path / "swapped.txt"
    model.write_table(table_path, table)
    case = model.CASES[1]
    calibration = model.stored_calibration(table, case)
    with pytest.raises(model.NoFigure, match="oscillator table out of band order"):
        model.run_lock(model_binary, tmp_path / "swapped", case, calibration, [f"+osc_table={table_path}"],
                       model.Start(0.0, 0.0))
    text = (tmp_path / "swapped" / "model.log").read_text()
    assert "model_bench: done" in text


def test_tone_case_with_a_firing_assertion_fails(tmp_path, model_binary, monkeypatch):
    table, table_path = default_table(tmp_path)
    case = model.CASES[2]
    calibration = model.stored_calibration(table, case)
    plusargs = [f"+osc_table={table_path}", "+tdc_step_ps=30"]
    run = model.run_case(model_binary, tmp_path / "small", case, calibration, plusargs, 30e-12, model.TONE_STARTS[0])
    assert max(run["peaks"]) < model.TONE_ERROR_LIMIT
    # the same case on a table whose two slowest bands are swapped raises the table's assertion
    table[14], table[15] = table[15], table[14]
    swapped_path = tmp_path / "swapped.txt"
    model.write_table(swapped_path, table)
    swapped = [f"+osc_table={swapped_path}", "+tdc_step_ps=30"]
    with pytest.raises(model.NoFigure, match="assertions failed"):
        model.run_case(model_binary, tmp_path / "swapped", case, calibration, swapped, 30e-12, model.TONE_STARTS[0])


def test_large_tones_read_beyond_the_error_limit(tmp_path, model_binary, monkeypatch):
    # tones five times larger drive the cancelled error beyond the bench's limit. With the gain
    # update on e_q and phi they also raised the lock assertion, which they no longer do, so the
    # peak error alone leaves the case without a figure in the bench
    table, table_path = default_table(tmp_path)
    case = model.CASES[2]
    calibration = model.stored_calibration(table, case)
    plusargs = [f"+osc_table={table_path}", "+tdc_step_ps=30"]
    monkeypatch.setattr(model, "TONE_ERROR", 5 * model.TONE_ERROR)
    run = model.run_case(model_binary, tmp_path / "large", case, calibration, plusargs, 30e-12, model.TONE_STARTS[0])
    assert max(run["peaks"]) >= model.TONE_ERROR_LIMIT


# tone amplitude
def test_tone_amplitude_over_the_error_bound():
    period = 20000.0 / 24
    # above the bound's corner the error transfer is taken at its peak
    assert model.tone_amplitude_ps(24.0, 1.5e6) == pytest.approx(model.TONE_ERROR * period / model.ERROR_PEAK)
    assert model.tone_amplitude_ps(24.0, 1.0e6) == pytest.approx(model.tone_amplitude_ps(24.0, 1.5e6))
    # below it the bound falls with the square of the frequency
    low = model.tone_amplitude_ps(24.0, model.ERROR_CORNER / 2)
    assert low == pytest.approx(4 * model.TONE_ERROR * period)
    assert model.tone_amplitude_ps(24.0, model.ERROR_CORNER / 4) == pytest.approx(4 * low)
    assert model.tone_amplitude_ps(16.0, 1e6) / model.tone_amplitude_ps(24.0, 1e6) == pytest.approx(1.5)
    for n, tone in ((0.0, 1e6), (24.0, 0.0)):
        with pytest.raises(BenchError):
            model.tone_amplitude_ps(n, tone)


def test_tone_peak_error_of_a_known_trace():
    n, c0 = 24.0, 2.28
    period = 20000.0 / n
    cycles = np.arange(100, 400)
    error = 0.2 * np.sin(2 * np.pi * cycles / 40) * period
    error[50] = -0.27 * period
    e_q = np.zeros(len(cycles))
    trace = {"cycle": cycles.astype(float), "ref_offset_ps": np.zeros(len(cycles)),
             "error_ps": error + c0 * period, "e_q": e_q}
    peaks = model.tone_peak_errors(trace, [(1e6, 120, 220), (1e6, 300, 399)], n, c0)
    assert peaks[0] == pytest.approx(0.27)
    assert peaks[1] == pytest.approx(0.2, abs=0.01)
    # the modulator's share is taken from the next row
    trace["e_q"] = np.full(len(cycles), 0.5)
    assert model.tone_peak_errors(trace, [(1e6, 300, 399)], n, c0)[0] == pytest.approx(0.7, abs=0.01)
    with pytest.raises(BenchError):
        model.tone_peak_errors(trace, [(1e6, 50, 150)], n, c0)


# worst over the starts of a case
@pytest.mark.parametrize("values", [
    {"s0": (0.93e6, 1.1), "s1": (1.16e6, 0.9), "s2": (0.95e6, 1.6)},
    {"s0": (0.80e6, 2.4), "s1": (1.06e6, 0.5), "s2": (0.99e6, 1.2)},
])
def test_worst_start_in_both_orders(values):
    bandwidth_start = max(values, key=lambda name: abs(values[name][0] - 1e6))
    peaking_start = max(values, key=lambda name: values[name][1])
    for order in (list(values.items()), list(reversed(values.items()))):
        assert model.worst_case(dict(order)) == (bandwidth_start, peaking_start)


# tdc timer
def test_timer_window_of_known_windows():
    over, windows = model.timer_window([(5.31e-9, 0.38e-9), (5.33e-9, 0.39e-9)])
    assert over == pytest.approx(5.32e-9)
    assert windows == [5.31e-9, 5.33e-9]


@pytest.mark.parametrize("pairs", [
    [],
    [(5.31e-9, 0.38e-9)],
    [(5.31e-9, 0.38e-9), (5.31e-9, 0.38e-9), (5.31e-9, 0.38e-9)],
    [(5.31e-9, 0.38e-9), (float("nan"), 0.38e-9)],
    [(5.31e-9, 0.38e-9), (5.51e-9, 0.38e-9)],
    [(15.0e-9, 0.38e-9), (15.0e-9, 0.38e-9)],
    [(-5.3e-9, 0.38e-9), (-5.3e-9, 0.38e-9)],
])
def test_missing_or_garbled_timer_windows_fail(pairs):
    with pytest.raises(BenchError):
        model.timer_window(pairs)


def test_timer_run_without_its_outputs_fails(tmp_path, monkeypatch):
    class Corner:
        folder = tmp_path
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"
        vdd = 1.8

    def no_samples(run, header, netlist, intervals, **options):
        os.makedirs(run, exist_ok=True)
        return model.tdc_bench.write_deck(os.path.join(run, "deck.spice"), header, netlist, intervals, 50e-12,
                                          1.8), None, {}

    monkeypatch.setattr(model.tdc_bench, "run_bench", no_samples)
    with pytest.raises((BenchError, OSError)):
        model.measure_timer(Corner())


# spread depth
def triangle_quarters(depth, top=1.2e9, cycles=400 * 256):
    """Edges in each quarter of a straight triangle falling from top by depth and back."""
    per_cycle = top / 50e6
    return [cycles * per_cycle * (1 - depth / 4), cycles * per_cycle * (1 - 3 * depth / 4),
            cycles * per_cycle * (1 - 3 * depth / 4), cycles * per_cycle * (1 - depth / 4)]


@pytest.mark.parametrize("depth", [0.005, 0.01, 0.0033])
def test_quarter_depth_of_a_straight_triangle(depth):
    assert model.quarter_depth_pct(triangle_quarters(depth)) == pytest.approx(100 * depth, rel=1e-9)


def test_quarter_depth_catches_swapped_quarters_and_garbled_counts():
    quarters = triangle_quarters(0.005)
    swapped = [quarters[1], quarters[0], quarters[3], quarters[2]]
    assert model.quarter_depth_pct(swapped) == pytest.approx(-0.5, rel=0.01)
    for bad in ([1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 1.0], [1.0, float("nan"), 1.0, 1.0]):
        with pytest.raises(BenchError):
            model.quarter_depth_pct(bad)


def depth_log(depth, triangles=5, lead=700, lag=30, top=1.2e9, phase=0.3):
    """Per-cycle depth log of an oscillator following a triangle in 1600-cycle periods, with the
    reading turning valid lag cycles after the last whole triangle."""
    count = lead + triangles * 1600 + lag
    cycle = np.arange(1, count + 1)
    position = (cycle - lead) % 1600
    quarter = np.where(cycle < lead, 3, position // 400)
    fall = np.minimum(position, 1600 - position) / 800
    frequency = top * (1 - depth * np.where(cycle < lead, 0, fall))
    edges = np.floor(np.cumsum(frequency / 50e6) + phase)
    return {
        "cycle": cycle.astype(float),
        "quarter": quarter.astype(float),
        "spread_active": np.ones(count),
        "edges": edges,
        "quarter_valid": (cycle >= lead + triangles * 1600 + lag - 5).astype(float),
    }


def test_trace_quarters_of_a_synthetic_triangle():
    sums, first, last = model.trace_quarters(depth_log(0.005), triangles=5)
    assert last - first + 1 == 5 * 1600
    assert model.quarter_depth_pct(sums) == pytest.approx(0.5, abs=0.002)
    sums, _, _ = model.trace_quarters(depth_log(0.01), triangles=5)
    assert model.quarter_depth_pct(sums) == pytest.approx(1.0, abs=0.002)


def test_trace_quarters_window_opens_where_spread_turns_on():
    log = depth_log(0.005, triangles=4, lead=200)
    log["spread_active"] = (log["cycle"] > 118).astype(float)
    # spread turns on at the top, with quarter 0 already showing
    log["quarter"] = np.where(log["cycle"] <= 118, 0.0, ((log["cycle"] - 119) % 1600) // 400)
    log["quarter_valid"] = (log["cycle"] >= 119 + 4 * 1600).astype(float)
    sums, first, last = model.trace_quarters(log, triangles=4)
    assert (first, last) == (119, 118 + 4 * 1600)


def test_trace_quarters_need_a_valid_window():
    log = depth_log(0.005)
    with pytest.raises(BenchError):
        model.trace_quarters(log, triangles=6)
    broken = dict(log, quarter_valid=np.zeros_like(log["cycle"]))
    with pytest.raises(BenchError):
        model.trace_quarters(broken, triangles=5)
    gap = {name: np.delete(values, 3000) for name, values in log.items()}
    with pytest.raises(BenchError):
        model.trace_quarters(gap, triangles=5)
    off = dict(log, spread_active=np.where(log["cycle"] == 4000, 0.0, 1.0))
    with pytest.raises(BenchError):
        model.trace_quarters(off, triangles=5)
    odd = dict(log, quarter=np.where(log["cycle"] == 4000, 4.0, log["quarter"]))
    with pytest.raises(BenchError):
        model.trace_quarters(odd, triangles=5)


def test_monitor_quarters_from_the_log():
    text = "depth: quarters 153600 152640 152640 153600 valid 1111 at cycle 411210\n"
    assert model.monitor_quarters(text) == [153600, 152640, 152640, 153600]
    with pytest.raises(BenchError):
        model.monitor_quarters(text.replace("valid 1111", "valid 1101"))
    with pytest.raises(BenchError):
        model.monitor_quarters("model_bench: done\n")


def test_worst_depth_in_both_orders():
    low = ("spread_800", {"monitor": 0.462, "error": 0.010})
    high = ("spread_1200", {"monitor": 0.515, "error": 0.031})
    for order in ([low, high], [high, low]):
        assert model.worst_depth(dict(order)) == ("spread_800", "spread_1200")
    with pytest.raises(BenchError):
        model.worst_depth({})


# fractional spur
def phase_log(n, cycles=4096, tone_rad=0.0, tone_bin=None, slope=0.0):
    """Oscillator phase in cycles at each reference edge: n cycles a period, a residual frequency
    error and a phase tone."""
    cycle = np.arange(1000, 1000 + cycles, dtype=float)
    k = cycle - cycle[0]
    phase = 7.25 + (n + slope) * k
    if tone_bin is not None:
        phase += tone_rad / (2 * np.pi) * np.sin(2 * np.pi * tone_bin * k / cycles + 0.4)
    return {"cycle": cycle, "reference_ps": 20000.0 * cycle, "phase": phase}


@pytest.mark.parametrize("amplitude", [1e-3, 2e-3, 3e-5])
def test_spur_of_a_known_phase_tone(amplitude):
    n = 23 + 1 / 128
    error = model.phase_error(phase_log(n, tone_rad=amplitude, tone_bin=32, slope=2e-7), n)
    spurs = model.fractional_spurs(error, 1 / 128, harmonics=4)
    assert [offset for offset, _ in spurs] == pytest.approx([50e6 * 32 * h / 4096 for h in range(1, 5)])
    assert spurs[0][1] == pytest.approx(20 * math.log10(amplitude / 2), abs=0.05)
    assert max(level for _, level in spurs[1:]) < spurs[0][1] - 60


def test_spur_folds_a_fraction_near_a_half():
    n = 23.5 + 1 / 128
    # the first harmonic lies at 0.5078 of the reference and folds to 0.4922
    error = model.phase_error(phase_log(n, tone_rad=1e-3, tone_bin=4096 - 2080), n)
    spurs = model.fractional_spurs(error, n % 1, harmonics=2)
    assert spurs[0][0] == pytest.approx(50e6 * 2016 / 4096)
    assert spurs[0][1] == pytest.approx(20 * math.log10(1e-3 / 2), abs=0.05)
    assert spurs[1][0] == pytest.approx(50e6 * 64 / 4096)


def test_tone_away_from_the_fraction_is_not_a_spur():
    n = 23 + 1 / 128
    error = model.phase_error(phase_log(n, tone_rad=1e-2, tone_bin=45), n)
    assert max(level for _, level in model.fractional_spurs(error, 1 / 128)) < -100


def test_spur_needs_a_whole_record():
    n = 23 + 1 / 128
    error = model.phase_error(phase_log(n), n)
    for bad in (error[:1000], error[:4000], np.where(np.arange(4096) == 7, np.nan, error)):
        with pytest.raises(BenchError):
            model.fractional_spurs(bad, 1 / 128)
    with pytest.raises(BenchError):
        model.fractional_spurs(error, 1 / 3)
    with pytest.raises(BenchError):
        model.phase_error(phase_log(n), -1.0)


def test_worst_spur_in_both_orders():
    low = ("spur_near_integer", [(390625.0, -61.2), (781250.0, -70.4)])
    high = ("spur_near_half", [(24609375.0, -75.0), (781250.0, -52.3)])
    for order in ([low, high], [high, low]):
        assert model.worst_spur(dict(order)) == ("spur_near_half", 781250.0, -52.3)
    with pytest.raises(BenchError):
        model.worst_spur({})


def test_model_assertions_from_the_log():
    assert model.assertion_report("model_bench: assertions 0 \nmodel_bench: done\n")[0] == 0
    assert model.assertion_report("model_bench: assertions 12 lock asserted\n")[0] == 12
    with pytest.raises(BenchError):
        model.assertion_report("model_bench: done\n")


def test_spur_run_records_the_whole_phase(tmp_path, model_binary):
    table, table_path = default_table(tmp_path)
    case = model.SPUR_CASES[0]
    calibration = model.stored_calibration(table, case)
    spurs = model.run_spur(model_binary, tmp_path / case.name, case, calibration, [f"+osc_table={table_path}"])
    assert len(spurs) == model.SPUR_HARMONICS
    assert spurs[0][0] == pytest.approx(50e6 / 128)
    # quantization alone: far below the carrier, yet above the record's numerical floor
    assert all(-150 < level < -20 for _, level in spurs)


def test_model_binary_takes_the_project_build_only_while_current(tmp_path, monkeypatch):
    built = tmp_path / "model_bench"
    built.write_text("")
    monkeypatch.setattr(model, "build_model", lambda folder: folder / "own")
    newest = max(source.stat().st_mtime for source in model.model_sources())
    os.utime(built, (newest + 10, newest + 10))
    assert model.model_binary(tmp_path / "run", built) == (built, "built with the project")
    os.utime(built, (newest - 10, newest - 10))
    assert model.model_binary(tmp_path / "run", built) == (tmp_path / "run" / "own", "built in the bench's folder")
    assert model.model_binary(tmp_path / "run", tmp_path / "absent")[1] == "built in the bench's folder"
