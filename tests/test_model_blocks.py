import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def simulate(tmp_path, top, model, *plusargs):
    simulation = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(simulation), "-s", top,
                    os.path.join(ROOT, "model", model), os.path.join(ROOT, "benches", "logic", f"{top}.sv")],
                   check=True)
    return subprocess.run(["vvp", "-n", str(simulation), *plusargs], capture_output=True, text=True)


def test_oscillator_default_table(tmp_path):
    result = simulate(tmp_path, "logic_oscillator_check", "oscillator_model.sv")
    assert result.returncode == 0
    first = re.search(r"band 5 code 526 table (\S+) edges (\S+)", result.stdout)
    second = re.search(r"band 12 code 0 table (\S+)", result.stdout)
    expected = 1.75e9 / 1.08 ** 5 * (0.8 + 0.4 * 526 / 1024) ** 0.9
    assert float(first.group(1)) == pytest.approx(expected, rel=1e-9)
    assert float(first.group(2)) == pytest.approx(expected, rel=1e-6)
    assert float(second.group(1)) == pytest.approx(1.75e9 / 1.08 ** 12 * 0.8 ** 0.9, rel=1e-9)


def table_lines(bands):
    return "".join(f"{b} {1.0e9 + 1.0e7 * b} 1.0 0.5 1.0\n" for b in bands)


def test_oscillator_fitted_table(tmp_path):
    table = tmp_path / "fit.tab"
    table.write_text(table_lines(range(16)))
    result = simulate(tmp_path, "logic_oscillator_check", "oscillator_model.sv", f"+osc_table={table}")
    assert result.returncode == 0
    first = re.search(r"band 5 code 526 table (\S+)", result.stdout)
    second = re.search(r"band 12 code 0 table (\S+)", result.stdout)
    assert float(first.group(1)) == pytest.approx(1.05e9 * (1.0 + 0.5 * 526 / 1024), rel=1e-9)
    assert float(second.group(1)) == pytest.approx(1.12e9, rel=1e-9)


@pytest.mark.parametrize("text", [table_lines(range(15)), table_lines([0] + list(range(15))), table_lines(range(16)) + "16 1e9 1 0.5 x\n",
                                  "five 1e9 1 0.5 1\n" + table_lines(range(16))])
def test_oscillator_table_short_or_garbled_fails(tmp_path, text):
    table = tmp_path / "bad.tab"
    table.write_text(text)
    result = simulate(tmp_path, "logic_oscillator_check", "oscillator_model.sv", f"+osc_table={table}")
    assert result.returncode != 0


def test_oscillator_table_missing_fails(tmp_path):
    result = simulate(tmp_path, "logic_oscillator_check", "oscillator_model.sv",
                      f"+osc_table={tmp_path / 'absent.tab'}")
    assert result.returncode != 0


def test_divider_counts_the_held_word(tmp_path):
    result = simulate(tmp_path, "logic_divider_check", "divider_model.sv")
    assert result.returncode == 0
    divided = [float(t) for t in re.findall(r"divided (\S+)", result.stdout)]
    prescaled = [float(t) for t in re.findall(r"prescaled (\S+)", result.stdout)]
    # 1 ns oscillator with rising edges at 0.5 ns + k ns, and a 150 ps retiming delay
    assert divided[0] == pytest.approx(23500.0 + 150.0)
    assert [round((b - a) / 1000.0) for a, b in zip(divided, divided[1:])] == [20, 17, 17]
    assert {round((b - a) / 1000.0) for a, b in zip(prescaled, prescaled[1:])} == {16}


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
