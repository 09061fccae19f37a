import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def simulate(tmp_path, top, model, *plusargs):
    simulation = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(simulation), "-s", top,
                    os.path.join(ROOT, "model", model), os.path.join(ROOT, "benches", "logic", f"{top}.sv")],
                   check=True)
    return subprocess.run(["vvp", "-n", str(simulation), *plusargs], capture_output=True, text=True)


PHASE_SOURCES = [os.path.join(ROOT, "model", "oscillator_model.sv"), os.path.join(ROOT, "model", "divider_model.sv"),
                 os.path.join(CASES, "edge_oscillator_model.sv"), os.path.join(CASES, "edge_divider_model.sv"),
                 os.path.join(CASES, "model_phase_check.sv")]
RETIME_PS = 150.0
# the check bench's moduli, written 3 ns after each division starts
MODULI = [24, 20, 26, 14, 17, 25, 22, 15]


def phase_check(tmp_path, *plusargs):
    simulation = tmp_path / "phase.vvp"
    if not simulation.exists():
        subprocess.run(["iverilog", "-g2012", "-o", str(simulation), "-s", "model_phase_check", *PHASE_SOURCES],
                       check=True)
    return subprocess.run(["vvp", "-n", str(simulation), *plusargs], capture_output=True, text=True)


def times(text, name):
    return [float(value) for value in re.findall(rf"^{name} (\S+)$", text, re.M)]


def default_frequency(band, code):
    return 1.75e9 / 1.08 ** band * (0.8 + 0.4 * code / 1024) ** 0.9


def division_ends(count, first=24):
    """Oscillator edges that end each division: 24 for the first, then the word held at each end."""
    ends, held = [first], 20
    for k in range(count - 1):
        ends.append(ends[-1] + held)
        held = MODULI[k % len(MODULI)]
    return ends


def edge_times(edges, frequency, step_at_ps=None, new_frequency=None):
    """Time of each rising edge, edge k at phase k from phase 1 at time zero, with the rate changed at
    step_at_ps."""
    result = []
    for edge in edges:
        period_ps = 1e12 / frequency
        if step_at_ps is None or (edge - 1) * period_ps <= step_at_ps:
            result.append((edge - 1) * period_ps)
        else:
            phase = 1 + step_at_ps / period_ps
            result.append(step_at_ps + (edge - phase) * 1e12 / new_frequency)
    return result


def test_oscillator_constant_code_gives_whole_divisions(tmp_path):
    result = phase_check(tmp_path, "+scenario=constant", "+band=5", "+code=526", "+run_ns=300")
    assert result.returncode == 0, result.stderr
    frequency = default_frequency(5, 526)
    assert float(re.search(r"^frequency (\S+)$", result.stdout, re.M).group(1)) == pytest.approx(frequency, rel=1e-12)
    divided = times(result.stdout, "divided")
    assert len(divided) >= 10
    expected = [t + RETIME_PS for t in edge_times(division_ends(len(divided)), frequency)]
    assert divided == pytest.approx(expected, abs=1e-3)
    prescaled = times(result.stdout, "prescaled")
    expected = [t + RETIME_PS for t in edge_times([8 * (k + 1) for k in range(len(prescaled))], frequency)]
    assert prescaled == pytest.approx(expected, abs=1e-3)
    count, at = re.search(r"^edges (\d+) at (\S+)$", result.stdout, re.M).groups()
    assert int(count) == int(1 + float(at) * 1e-12 * frequency)
    last = float(re.search(r"^last edge (\S+)$", result.stdout, re.M).group(1))
    assert last == pytest.approx((int(count) - 1) * 1e12 / frequency, abs=1e-3)


@pytest.mark.parametrize("step_at_ps, new_code", [(10500.0, 900), (23300.0, 40)])
def test_code_step_mid_division_lands_where_the_phase_says(tmp_path, step_at_ps, new_code):
    result = phase_check(tmp_path, "+scenario=code_step", f"+step_at_ps={step_at_ps}", f"+new_code={new_code}")
    assert result.returncode == 0, result.stderr
    divided = times(result.stdout, "divided")
    ends = division_ends(len(divided))
    expected = edge_times(ends, default_frequency(3, 500), step_at_ps, default_frequency(3, new_code))
    assert divided == pytest.approx([t + RETIME_PS for t in expected], abs=1e-3)
    # the step is felt: the same ends at the old rate lie elsewhere
    unchanged = edge_times(ends, default_frequency(3, 500))
    assert abs(divided[-1] - RETIME_PS - unchanged[-1]) > 100


def test_supply_shift_is_integrated_like_a_control_change(tmp_path):
    result = phase_check(tmp_path, "+scenario=supply_step", "+step_at_ps=31000", "+new_shift=-0.0125")
    assert result.returncode == 0, result.stderr
    divided = times(result.stdout, "divided")
    frequency = default_frequency(3, 500)
    expected = edge_times(division_ends(len(divided)), frequency, 31000.0, frequency * (1 - 0.0125))
    assert divided == pytest.approx([t + RETIME_PS for t in expected], abs=1e-3)


def test_prescaler_held_back_by_whole_periods(tmp_path):
    result = phase_check(tmp_path, "+scenario=hold", "+step_at_ps=20000", "+held_edges=16")
    assert result.returncode == 0, result.stderr
    prescaled = times(result.stdout, "prescaled")
    frequency = default_frequency(3, 500)
    edges = [8 * (k + 1) for k in range(len(prescaled))]
    before = sum(1 for t in edge_times(edges, frequency) if t + RETIME_PS < 20000)
    edges = edges[:before] + [edge + 16 for edge in edges[before:]]
    assert prescaled == pytest.approx([t + RETIME_PS for t in edge_times(edges, frequency)], abs=1e-3)


@pytest.mark.parametrize("counted", [0, 7, 21])
def test_division_started_at_a_count(tmp_path, counted):
    result = phase_check(tmp_path, "+scenario=counted", f"+counted={counted}")
    assert result.returncode == 0, result.stderr
    divided = times(result.stdout, "divided")
    # the edge at time zero is the first, and the count is set just after it
    ends = division_ends(len(divided), first=25 - counted)
    expected = edge_times(ends, default_frequency(3, 500))
    assert divided == pytest.approx([t + RETIME_PS for t in expected], abs=1e-3)
    assert phase_check(tmp_path, "+scenario=counted", "+counted=24").returncode != 0


def test_phase_model_matches_the_edge_model(tmp_path):
    result = phase_check(tmp_path, "+scenario=compare", "+run_ns=400")
    assert result.returncode == 0, result.stderr
    assert len(re.findall(r"^code \d+ at ", result.stdout, re.M)) == 10
    for name in ("divided", "prescaled"):
        phase, edge = times(result.stdout, name), times(result.stdout, f"edge_{name}")
        assert len(phase) == len(edge) >= 20
        assert max(abs(a - b) for a, b in zip(phase, edge)) < 0.1


def test_phase_check_needs_its_scenario(tmp_path):
    assert phase_check(tmp_path, "+run_ns=10").returncode != 0
    assert phase_check(tmp_path, "+scenario=sideways").returncode != 0
    assert phase_check(tmp_path, "+scenario=code_step", "+step_at_ps=100").returncode != 0


def table_lines(bands):
    return "".join(f"{b} {1.0e9 + 1.0e7 * b} 1.0 0.5 1.0\n" for b in bands)


def test_oscillator_fitted_table(tmp_path):
    table = tmp_path / "fit.tab"
    table.write_text(table_lines(range(16)))
    first = phase_check(tmp_path, "+scenario=constant", "+band=5", "+code=526", f"+osc_table={table}", "+run_ns=10")
    second = phase_check(tmp_path, "+scenario=constant", "+band=12", "+code=0", f"+osc_table={table}", "+run_ns=10")
    assert first.returncode == 0 and second.returncode == 0
    assert float(re.search(r"^frequency (\S+)$", first.stdout, re.M).group(1)) == pytest.approx(
        1.05e9 * (1.0 + 0.5 * 526 / 1024), rel=1e-9)
    assert float(re.search(r"^frequency (\S+)$", second.stdout, re.M).group(1)) == pytest.approx(1.12e9, rel=1e-9)


@pytest.mark.parametrize("text", [table_lines(range(15)), table_lines([0] + list(range(15))), table_lines(range(16)) + "16 1e9 1 0.5 x\n",
                                  "five 1e9 1 0.5 1\n" + table_lines(range(16))])
def test_oscillator_table_short_or_garbled_fails(tmp_path, text):
    table = tmp_path / "bad.tab"
    table.write_text(text)
    result = phase_check(tmp_path, "+scenario=constant", f"+osc_table={table}", "+run_ns=10")
    assert result.returncode != 0


def test_oscillator_table_missing_fails(tmp_path):
    result = phase_check(tmp_path, "+scenario=constant", f"+osc_table={tmp_path / 'absent.tab'}", "+run_ns=10")
    assert result.returncode != 0


def reference_edges(tmp_path, *plusargs):
    result = simulate(tmp_path, "logic_reference_check", "reference_source.sv", *plusargs)
    assert result.returncode == 0
    rises = [(float(t), float(o)) for t, o in re.findall(r"rise (\S+) offset (\S+)", result.stdout)]
    falls = [float(t) for t in re.findall(r"fall (\S+)", result.stdout)]
    return rises, falls


def test_reference_step_delays_later_edges(tmp_path):
    rises, falls = reference_edges(tmp_path, "+ref_step_at_ns=100", "+ref_step_ps=400")
    assert [t for t, _ in rises[:7]] == pytest.approx([10000, 30000, 50000, 70000, 90000, 110400, 130400])
    assert [o for _, o in rises[:7]] == pytest.approx([0, 0, 0, 0, 0, 400, 400])
    assert falls[5] - rises[5][0] == pytest.approx(10000)


def test_reference_duty(tmp_path):
    rises, falls = reference_edges(tmp_path, "+ref_duty=0.45")
    assert falls[0] - rises[0][0] == pytest.approx(9000)
    assert rises[1][0] - rises[0][0] == pytest.approx(20000)


def test_reference_stop_removes_edges(tmp_path):
    rises, _ = reference_edges(tmp_path, "+ref_stop_at_ns=40", "+ref_stop_for_ns=60")
    assert [t for t, _ in rises[:4]] == pytest.approx([10000, 30000, 110000, 130000])


def test_reference_phase_modulation(tmp_path):
    rises, _ = reference_edges(tmp_path, "+ref_modulation_ps=100", "+ref_modulation_hz=12.5e6")
    offsets = [o for _, o in rises[:4]]
    assert offsets == pytest.approx([70.711, 70.711, -70.711, -70.711], abs=0.01)
    assert [t for t, _ in rises[:4]] == pytest.approx([10070.711, 30070.711, 49929.289, 69929.289], abs=0.01)


def test_reference_delay_moves_every_edge(tmp_path):
    rises, falls = reference_edges(tmp_path, "+ref_delay_ps=7500")
    assert [t for t, _ in rises[:4]] == pytest.approx([17500, 37500, 57500, 77500])
    assert [o for _, o in rises[:4]] == pytest.approx([0, 0, 0, 0])
    assert falls[0] - rises[0][0] == pytest.approx(10000)


def test_reference_delay_keeps_the_step_time(tmp_path):
    rises, _ = reference_edges(tmp_path, "+ref_delay_ps=7500", "+ref_step_at_ns=100", "+ref_step_ps=400")
    assert [t for t, _ in rises[:6]] == pytest.approx([17500, 37500, 57500, 77500, 97500, 117900])


@pytest.mark.parametrize("delay", ["-1", "20000"])
def test_reference_delay_outside_a_period_fails(tmp_path, delay):
    result = simulate(tmp_path, "logic_reference_check", "reference_source.sv", f"+ref_delay_ps={delay}")
    assert result.returncode != 0
