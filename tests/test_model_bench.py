import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches", "logic"))

from measure.ring import total_phase  # noqa: E402
import logic_response  # noqa: E402

FIGURES = re.compile(r"^cpu_minutes = ([0-9.e+-]+)\nfailures = (\d+)\nreset_unknowns = (\d+)\n$")


def tdc_readings(tmp_path, windows, *plusargs):
    simulation = tmp_path / "tdc.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(simulation), "-s", "logic_tdc_check",
                    os.path.join(ROOT, "model", "tdc_model.sv"),
                    os.path.join(ROOT, "benches", "logic", "logic_tdc_check.sv")], check=True)
    listing = tmp_path / "windows.txt"
    listing.write_text("".join(f"{w}\n" for w in windows))
    result = subprocess.run(["vvp", "-n", str(simulation), f"+windows={listing}", *plusargs],
                            capture_output=True, text=True)
    readings = []
    for line in result.stdout.splitlines():
        match = re.match(r"window \S+ sign ([01]) over ([01]) state ([01]{15}) count (\d+)$", line)
        if match:
            stages = [int(bit) for bit in reversed(match.group(3))]
            readings.append((int(match.group(1)), int(match.group(2)),
                             total_phase(stages, int(match.group(4)))))
    return result.returncode, readings


def test_tdc_phase_carries_between_windows(tmp_path):
    windows = [2100, 900, -450, 9000, 1010, 1010, 1010, 7000, 7000, 7000]
    code, readings = tdc_readings(tmp_path, windows)
    assert code == 0
    # start phase 0.5 step, 30 ps steps, over-range stops the ring at 8 ns
    expected = [(1, 0, 70), (1, 0, 100), (0, 0, 115), (1, 1, 382), (1, 0, 415), (1, 0, 449),
                (1, 0, 483), (1, 0, 716), (1, 0, 949), (1, 0, 223)]
    assert readings == expected


def test_tdc_step_scales_the_reading(tmp_path):
    code, readings = tdc_readings(tmp_path, [2100], "+tdc_step_ps=15")
    assert code == 0
    assert readings == [(1, 0, 140)]


def test_tdc_garbled_window_fails(tmp_path):
    code, readings = tdc_readings(tmp_path, ["2100", "two"])
    assert code != 0


def copy_tree(tmp_path, rtl_from=None):
    copy = tmp_path / "tree"
    for folder in ("model", "benches", "rtl"):
        shutil.copytree(os.path.join(ROOT, folder), copy / folder)
    if rtl_from is not None:
        shutil.copy(rtl_from, copy / "rtl" / "devspread_ctrl.sv")
    return copy


def run_bench(tree, cases, tmp_path):
    environment = dict(os.environ, LOGIC_CASES=cases, SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run(["bash", os.path.join(tree, "benches", "logic", "logic.sh")],
                          capture_output=True, text=True, env=environment)


def figures(result):
    tail = "\n".join(result.stdout.splitlines()[-3:]) + "\n"
    match = FIGURES.match(tail)
    assert match, result.stdout + result.stderr
    return int(match.group(2)), int(match.group(3))


def test_bench_prints_both_figures(tmp_path):
    result = run_bench(ROOT, "calibration_fails", tmp_path)
    assert result.returncode == 0, result.stderr
    figures(result)


def test_bench_prints_its_cpu_time(tmp_path):
    # one short case and the reset test take seconds of CPU, never minutes
    result = run_bench(ROOT, "calibration_fails", tmp_path)
    assert result.returncode == 0, result.stderr
    minutes = float(FIGURES.search("\n".join(result.stdout.splitlines()[-3:]) + "\n").group(1))
    assert 0.02 < minutes < 2.0


@pytest.mark.parametrize("patch, case", [("model_tdc_sign.patch", "stored_1200"),
                                         ("model_divider_live_modulus.patch", "spread_800"),
                                         ("model_oscillator_band_order.patch", "stored_1200"),
                                         ("model_divider_extra_period.patch", "stored_1200")])
def test_planted_model_bug_is_counted(tmp_path, patch, case):
    tree = copy_tree(tmp_path)
    with open(os.path.join(CASES, patch)) as handle:
        subprocess.run(["patch", "-s", "-p1"], stdin=handle, cwd=tree, check=True)
    result = run_bench(tree, case, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result)[0] == 1


@pytest.mark.parametrize("stand_in, unknowns", [("model_reset_clean.sv", 0),
                                                 ("model_reset_sync_lock.sv", 7)])
def test_reset_unknowns_counted(tmp_path, stand_in, unknowns):
    tree = copy_tree(tmp_path, os.path.join(CASES, stand_in))
    result = run_bench(tree, "calibration_fails", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result)[1] == unknowns


def test_missing_logic_fails_without_figures(tmp_path):
    tree = copy_tree(tmp_path)
    shutil.rmtree(tree / "rtl")
    result = run_bench(tree, "calibration_fails", tmp_path)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_unknown_case_fails_without_figures(tmp_path):
    result = run_bench(ROOT, "nocase", tmp_path)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def second_order(tones_hz, natural_hz, damping):
    s = 2j * np.pi * np.asarray(tones_hz) / (2 * np.pi * natural_hz)
    return (2 * damping * s + 1) / (s * s + 2 * damping * s + 1)


def test_tone_response_known_gain_and_phase():
    k = np.arange(4000)
    tone = 0.5e6
    angle = 2 * np.pi * tone * k * 20e-9
    reference = 300.0 * np.sin(angle) + 2.0 * k
    output = 0.7 * 300.0 * np.sin(angle - 0.6) + np.random.default_rng(1).normal(0, 20, k.size)
    gain = logic_response.tone_response(reference, output, tone)
    assert abs(abs(gain) - 0.7) < 0.01
    assert abs(np.angle(gain) + 0.6) < 0.02
    inverse = logic_response.tone_response(output, reference, tone)
    assert abs(abs(inverse) - 1 / 0.7) < 0.03


def test_tone_response_rejects_short_or_silent_input():
    with pytest.raises(ValueError):
        logic_response.tone_response(np.ones(40), np.ones(40), 0.1e6)
    with pytest.raises(ValueError):
        logic_response.tone_response(np.zeros(500), np.ones(500), 1e6)
    with pytest.raises(ValueError):
        logic_response.tone_response(np.ones(500), np.ones(400), 1e6)


def test_bandwidth_of_a_known_loop():
    tones = np.array([0.1, 0.2, 0.3, 0.5, 0.7, 0.9, 1.0, 1.1, 1.2, 1.4, 1.6, 2.0, 3.0]) * 1e6
    response = second_order(tones, 0.4e6, 0.7)
    fine = np.linspace(0.01e6, 5e6, 200001)
    fine_db = 20 * np.log10(np.abs(second_order(fine, 0.4e6, 0.7)))
    true_corner = fine[np.nonzero(fine_db < -3)[0][0]]
    corner, peaking = logic_response.bandwidth(tones, response)
    assert abs(corner / true_corner - 1) < 0.02
    # the largest gain on these tones is at 0.3 MHz, where |H|^2 = 2.1025 / 1.2939
    assert peaking == pytest.approx(2.1083, abs=1e-4)


def test_bandwidth_takes_the_largest_peak_wherever_it_lies():
    tones = [1e5, 2e5, 3e5, 4e5]
    assert logic_response.bandwidth(tones, [1.2, 1.0, 0.9, 0.5])[1] == pytest.approx(20 * np.log10(1.2))
    assert logic_response.bandwidth(tones, [1.0, 1.2, 0.9, 0.5])[1] == pytest.approx(20 * np.log10(1.2))


def test_bandwidth_needs_a_bracketed_corner():
    with pytest.raises(ValueError):
        logic_response.bandwidth([1e5, 2e5, 3e5], [1.0, 0.9, 0.8])
    with pytest.raises(ValueError):
        logic_response.bandwidth([1e5, 2e5, 3e5], [0.5, 0.4, 0.3])
    with pytest.raises(ValueError):
        logic_response.bandwidth([2e5, 1e5, 3e5], [1.0, 0.5, 0.3])


def test_trace_reader_rejects_garbled_traces(tmp_path):
    header = "cycle ref_offset_ps lock oscillator_edges oscillator_edge_ps\n"
    good = tmp_path / "good.trace"
    good.write_text(header + "1 0.0 1 24 19999.0\n")
    assert logic_response.read_trace(good)["oscillator_edges"][0] == 24
    for name, text in (("short", header + "1 0.0 1 24\n"), ("word", header + "1 0.0 x 24 1.0\n"),
                       ("columns", "cycle lock\n1 1\n"), ("empty", header)):
        path = tmp_path / f"{name}.trace"
        path.write_text(text)
        with pytest.raises(ValueError):
            logic_response.read_trace(path)


@pytest.mark.parametrize("error", ["2", "-0.6", "fast"])
def test_response_rejects_a_wrong_gain_error(tmp_path, error):
    script = os.path.join(ROOT, "benches", "logic", "logic_response.py")
    result = subprocess.run([sys.executable, script, "--gain-error", error, str(tmp_path / "absent.vvp"),
                             str(tmp_path / "run")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "bw_mhz" not in result.stdout
    # refused before any simulation is tried
    assert "did not run" not in result.stderr
