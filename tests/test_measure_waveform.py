import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.waveform import count_edges, crossings, duty, frequency, load_wrdata, periods

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def uneven_times(stop, step_min, step_max, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(step_min, step_max, int(2 * stop / step_min))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def trapezoid(t, period, high, edge, delay):
    """Pulse train from 0 to VDD with linear edges, high for `high` between mid-level points."""
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return VDD * (rise - fall)


def write_wrdata(path, t, *vectors):
    with open(path, "w") as handle:
        for k in range(len(t)):
            fields = []
            for v in vectors:
                fields += [f"{t[k]:.8e}", f"{v[k]:.8e}"]
            handle.write(" " + "  ".join(fields) + " \n")


# wrdata reading

def test_wrdata_case_file():
    t, data = load_wrdata(CASES / "measure_wrdata_two.txt", ["ramp", "fall"])
    assert np.allclose(t, [0, 1e-12, 2e-12, 3e-12, 4e-12])
    assert np.allclose(data["ramp"], [0, 0.45, 0.9, 1.35, 1.8])
    assert np.allclose(data["fall"], [1.8, 1.35, 0.9, 0.45, 0])


def test_wrdata_round_trip(tmp_path):
    t = uneven_times(5e-9, 5e-12, 20e-12, 1)
    a = np.sin(2e9 * np.pi * t)
    b = np.cos(3e9 * np.pi * t)
    write_wrdata(tmp_path / "out.txt", t, a, b)
    t_read, data = load_wrdata(tmp_path / "out.txt", ("a", "b"))
    assert np.allclose(t_read, t, rtol=1e-8)
    assert np.allclose(data["a"], a, atol=1e-8)
    assert np.allclose(data["b"], b, atol=1e-8)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_wrdata(tmp_path / "absent.txt", ["v"])


def test_wrdata_empty_file(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(ValueError, match="no data"):
        load_wrdata(tmp_path / "empty.txt", ["v"])


def test_wrdata_non_finite_value():
    with pytest.raises(ValueError, match="non-finite"):
        load_wrdata(CASES / "measure_wrdata_garbled.txt", ["ramp", "fall"])


def test_wrdata_text_in_line(tmp_path):
    text = (CASES / "measure_wrdata_two.txt").read_text().splitlines()
    text[2] = text[2].replace("9.00000000e-01", "9.0000O000e-01", 1)
    (tmp_path / "bad.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError, match="non-numeric"):
        load_wrdata(tmp_path / "bad.txt", ["ramp", "fall"])


def test_wrdata_wrong_column_count():
    with pytest.raises(ValueError, match="columns"):
        load_wrdata(CASES / "measure_wrdata_two.txt", ["ramp"])
    with pytest.raises(ValueError, match="columns"):
        load_wrdata(CASES / "measure_wrdata_two.txt", ["ramp", "fall", "extra"])


def test_wrdata_truncated_line(tmp_path):
    text = (CASES / "measure_wrdata_two.txt").read_text()
    (tmp_path / "cut.txt").write_text(text[:-20])
    with pytest.raises(ValueError, match="columns"):
        load_wrdata(tmp_path / "cut.txt", ["ramp", "fall"])


def test_wrdata_time_not_increasing(tmp_path):
    lines = (CASES / "measure_wrdata_two.txt").read_text().splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    (tmp_path / "swapped.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="increasing"):
        load_wrdata(tmp_path / "swapped.txt", ["ramp", "fall"])


def test_wrdata_time_columns_differ(tmp_path):
    lines = (CASES / "measure_wrdata_two.txt").read_text().splitlines()
    fields = lines[2].split()
    fields[2] = "2.50000000e-12"
    lines[2] = " " + "  ".join(fields) + " "
    (tmp_path / "scales.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="time column of fall"):
        load_wrdata(tmp_path / "scales.txt", ["ramp", "fall"])


# crossings and frequency

def test_sine_frequency():
    f = 1.2e9
    t = uneven_times(200 / f, 10e-12, 30e-12, 2)
    v = VDD / 2 * (1 + np.sin(2 * np.pi * f * t))
    assert frequency(t, v, VDD / 2) == pytest.approx(f, rel=1e-4)
    assert np.mean(periods(t, v, VDD / 2)) == pytest.approx(1 / f, rel=1e-4)


def test_square_frequency_with_real_edges():
    f = 0.8137e9
    t = uneven_times(150 / f, 5e-12, 25e-12, 3)
    v = trapezoid(t, 1 / f, 0.5 / f, 60e-12, 0.1e-9)
    measured = frequency(t, v, VDD / 2, skip=3)
    assert measured == pytest.approx(f, rel=1e-4)
    assert periods(t, v, VDD / 2, skip=3) == pytest.approx(np.full(146, 1 / f), rel=1e-3)
    assert len(periods(t, v, VDD / 2)) == 149


def test_crossing_times_and_edges():
    period, high, edge, delay = 1e-9, 0.3e-9, 50e-12, 0.2e-9
    t = uneven_times(10e-9, 2e-12, 8e-12, 4)
    v = trapezoid(t, period, high, edge, delay)
    rises = crossings(t, v, VDD / 2, "rise")
    falls = crossings(t, v, VDD / 2, "fall")
    assert rises[:3] == pytest.approx(delay + edge / 2 + period * np.arange(3), abs=0.5e-12)
    assert falls[:3] == pytest.approx(delay + high + edge / 2 + period * np.arange(3), abs=0.5e-12)
    with pytest.raises(ValueError, match="edge"):
        crossings(t, v, VDD / 2, "both")


def test_duty_of_thirty_percent_pulse():
    t = uneven_times(40e-9, 2e-12, 8e-12, 5)
    v = trapezoid(t, 1e-9, 0.3e-9, 50e-12, 0.2e-9)
    assert duty(t, v, VDD / 2) == pytest.approx(30.0, abs=0.1)
    assert duty(t, VDD - v, VDD / 2) == pytest.approx(70.0, abs=0.1)


def test_count_edges():
    t = uneven_times(20e-9, 2e-12, 8e-12, 6)
    v = trapezoid(t, 1e-9, 0.5e-9, 50e-12, 0.2e-9)
    assert count_edges(t, v, VDD / 2, 1e-9, 11e-9) == 10
    assert count_edges(t, v, VDD / 2, 1e-9, 11e-9, edge="fall") == 10
    assert count_edges(t, v, VDD / 2, 0.0, 0.8e-9, edge="fall") == 1
    assert count_edges(t, v, VDD / 2, 0.0, 0.7e-9, edge="fall") == 0
    with pytest.raises(ValueError, match="inside"):
        count_edges(t, v, VDD / 2, 1e-9, 30e-9)


def test_too_few_edges_raise():
    t = np.linspace(0, 3e-9, 3001)
    v = trapezoid(t, 1e-9, 0.5e-9, 50e-12, 0.2e-9)
    assert frequency(t, v, VDD / 2) == pytest.approx(1e9, rel=1e-4)
    with pytest.raises(ValueError, match="rising edges"):
        frequency(t, v, VDD / 2, skip=1)
    with pytest.raises(ValueError, match="rising edges"):
        frequency(t, np.zeros_like(t), VDD / 2)


def test_bad_traces_raise():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="shapes"):
        crossings(t, np.zeros(10), 0.9)
    with pytest.raises(ValueError, match="non-finite"):
        crossings(t, np.where(t > 0.5e-9, np.nan, 0.0), 0.9)
    with pytest.raises(ValueError, match="increasing"):
        crossings(t[::-1], np.zeros(11), 0.9)
