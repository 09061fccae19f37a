import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "cases" / "rtl_tb_sequencer.sv"
TDC = ROOT / "model" / "tdc_model.sv"
REFERENCE_NS = 20.0
ALIGN_LIMIT = 256


def build(folder, sources):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    path = folder / "sequencer.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(path), "-s", "rtl_tb_sequencer", str(BENCH), str(TDC)]
                            + [str(source) for source in sources], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return path


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return build(tmp_path_factory.mktemp("sequencer"), RTL)


@pytest.fixture(scope="module")
def reversed_image(tmp_path_factory):
    """The design with the sweep word one period below N instead of above, for the tests only."""
    folder = tmp_path_factory.mktemp("reversed")
    sources = []
    for source in RTL:
        text = source.read_text()
        if source.name == "mash2.sv":
            held = "((n_value[23] && n_value[22]) ? 6'd2 : 6'd1)"
            assert text.count(held) == 1
            text = text.replace(held, "((n_value[23] && n_value[22]) ? 6'd0 : 6'h3f)")
        (folder / source.name).write_text(text)
        sources.append(folder / source.name)
    return build(folder, sources)


def calibrate(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    checks = {name: int(value) for name, value in re.findall(r"^CHECK (\w+) (-?\d+)$", result.stdout, re.M)}
    assert "lol_released" not in checks, "loss of lock released during calibration"
    return checks


# the bench's oscillator is 1.6 GHz less 60 MHz a band at code 512, 200 kHz per LSB


def held_word(n):
    """The sweep's word, one above the whole part of N, or two from a fraction of 0.75 up."""
    return int(n) + (2 if n - int(n) >= 0.75 else 1)


def test_calibration_at_1200(image):
    checks = calibrate(image, "+n=24")
    # 1.2 GHz lies 20 MHz above band 7's mid-code and 40 MHz below band 6's
    assert checks["band"] == 7
    # one count of 256 cycles is 3.125 MHz, about 16 LSB
    assert abs(checks["code"] - 612) <= 16
    assert abs(checks["kdco"] / 200e3 - 1) < 0.03
    # 667 TDC steps of 30 ps in a reference period, over N
    assert abs(checks["gain_milli"] - 27791.7) < 2
    # bias wait 0: START, BIAS, 800 counting cycles, slope, 30 dividing, preset, 39 for the quotients,
    # and the loop starts once the sweep has aligned the divider edge
    assert checks["ready_edge"] == 874
    assert 0 < checks["running_edge"] - checks["ready_edge"] <= 30
    assert checks["running_later"] == 1 and checks["cal_fail_later"] == 0


@pytest.mark.parametrize("n, band, code, gain_milli", [(16.0, 13, 412, 41687.5), (31.9, 0, 487, 20909.1)])
def test_calibration_at_other_targets(image, n, band, code, gain_milli):
    checks = calibrate(image, f"+n={n}")
    assert checks["band"] == band
    assert abs(checks["code"] - code) <= 16
    assert abs(checks["kdco"] / 200e3 - 1) < 0.03
    assert abs(checks["gain_milli"] - gain_milli) < 2
    assert checks["held_low"] == checks["held_high"] == min(held_word(n), 31)


@pytest.mark.parametrize("plusargs", [("+n=10",), ("+n=30", "+scale=0.8"), ("+n=24", "+slope_hz=-200e3")],
                         ids=["below_every_band", "above_every_band", "dac_slope_reversed"])
def test_calibration_that_cannot_succeed(image, plusargs):
    checks = calibrate(image, *plusargs)
    assert checks["fail_edge"] > 0 and checks["running_edge"] == -1
    assert checks["running_later"] == 0 and checks["cal_fail_later"] == 1 and checks["lol_later"] == 1
    # the results keep the configuration's values
    assert checks["band"] == 5 and checks["code"] == 526


# loop start after the search: the held word sweeps the divider edge later by 0.25 to 1.25 output
# periods a cycle


def start_faults(checks, n):
    """What is wrong with the loop start of one run, empty when it is aligned."""
    period_ps = 1000.0 * REFERENCE_NS / n
    sweep = held_word(n) - n
    faults = []
    if not checks["held_low"] == checks["held_high"] == held_word(n):
        faults.append(f"held words {checks['held_low']} to {checks['held_high']}")
    if not 0 < checks["running_edge"] - checks["ready_edge"] <= n / sweep + 4:
        faults.append(f"loop started {checks['running_edge'] - checks['ready_edge']} edges after the divisions")
    if checks["start_sign"] != 1 or checks["start_over"] != 0:
        faults.append("start reading not in range with the reference first")
    elif not 0 < checks["start_window_ps"] <= 3 * sweep * period_ps + 60:
        faults.append(f"start window {checks['start_window_ps']} ps")
    if checks["near_loads"] != 0:
        faults.append(f"{checks['near_loads']} word changes within 1 ns of a load")
    if checks["error_mismatches"] != 0 or checks["word_mismatches"] != 0:
        faults.append("modulator error or running word differs from the free copy")
    return faults


@pytest.mark.parametrize("n, phase", [(24.0, k) for k in range(8)] + [(16.0, 0), (16.0, 5), (23.5, 2), (20.37, 6)])
def test_loop_start_aligned(image, n, phase):
    checks = calibrate(image, f"+n={n}", f"+phase={phase}")
    assert checks["fail_edge"] == -1
    assert start_faults(checks, n) == []


def test_loop_start_aligned_with_long_steps(image):
    # a 45 ps step and a 4 ns over-range time, as at ss and ff
    checks = calibrate(image, "+n=16", "+phase=3", "+tdc_step_ps=45", "+tdc_over_ns=4.0")
    assert start_faults(checks, 16.0) == []


def test_reversed_sweep_is_caught(reversed_image):
    checks = calibrate(reversed_image, "+n=24", "+phase=3")
    faults = start_faults(checks, 24.0)
    # the edge sweeps earlier, so the reading never enters its range after the reference edge
    assert checks["running_edge"] - checks["ready_edge"] == ALIGN_LIMIT + 1
    assert checks["start_sign"] == 0
    assert any("held words" in fault for fault in faults)
    assert any("started" in fault for fault in faults)


# the step gauge between the TDC model and its decoder, with divider edges a fixed sweep apart
GAUGE_BENCH = ROOT / "tests" / "cases" / "rtl_tb_step_gauge.sv"


@pytest.fixture(scope="module")
def gauge_image(tmp_path_factory):
    path = tmp_path_factory.mktemp("gauge") / "gauge.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(path), "-s", "rtl_tb_step_gauge", str(GAUGE_BENCH), str(TDC)]
                            + [str(source) for source in RTL], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return path


def gauge(image, *plusargs):
    checks = calibrate(image, *plusargs)
    return checks["ready"], checks["gain_micro"] / 1e6


@pytest.mark.parametrize("n, step_ps, over_ns, sweep_ns", [
    (24.0, 30.0, 8.0, 0.833), (24.0, 45.0, 4.0, 0.833), (16.0, 30.0, 8.0, 1.25), (16.0, 18.8, 4.0, 1.56)])
def test_gauge_gives_the_steps_in_an_output_period(gauge_image, n, step_ps, over_ns, sweep_ns):
    ready, gain = gauge(gauge_image, f"+n={n}", f"+tdc_step_ps={step_ps}", f"+tdc_over_ns={over_ns}",
                        f"+sweep_ns={sweep_ns}")
    assert ready == 1
    assert abs(gain / (REFERENCE_NS * 1000.0 / step_ps / n) - 1) < 0.015


def test_gauge_halves_with_a_doubled_step(gauge_image):
    _, single = gauge(gauge_image, "+tdc_step_ps=30")
    _, double = gauge(gauge_image, "+tdc_step_ps=60")
    assert abs(double / single - 0.5) < 0.01


def test_gauge_ignores_the_frequency_error(gauge_image):
    # a sweep of 1.2 ns instead of one period is the held word on an oscillator 1.5% slow
    _, nominal = gauge(gauge_image, "+sweep_ns=0.833")
    _, slow = gauge(gauge_image, "+sweep_ns=1.2")
    assert abs(slow / nominal - 1) < 0.01


@pytest.mark.parametrize("bad", [1, 2], ids=["wrong_sign", "over_range"])
def test_gauge_skips_a_bad_reading(gauge_image, bad):
    clean = gauge(gauge_image)
    checks = calibrate(gauge_image, f"+bad={bad}")
    assert checks["bad_done"] == 1
    assert (checks["ready"], checks["gain_micro"] / 1e6) == clean


def test_gauge_control_reading_is_used(gauge_image):
    # the same code in range with the reference first is taken, which shows the bad cases reach it
    checks = calibrate(gauge_image, "+bad=3")
    assert checks["bad_done"] == 1 and checks["ready"] == 0


@pytest.mark.parametrize("plusargs", [("+sample_edges=0",), ("+sweep_ns=-0.8",)], ids=["no_samples", "backward"])
def test_gauge_without_a_measurement(gauge_image, plusargs):
    assert gauge(gauge_image, *plusargs)[0] == 0


@pytest.mark.parametrize("step_ps", [30.0, 45.0])
def test_sequencer_loads_the_measured_gain(image, step_ps):
    checks = calibrate(image, "+n=24", "+phase=2", f"+tdc_step_ps={step_ps}")
    assert start_faults(checks, 24.0) == []
    assert checks["gauged"] == 1
    assert abs(checks["gauge_milli"] / (REFERENCE_NS * 1e6 / step_ps / 24.0) - 1) < 0.015
