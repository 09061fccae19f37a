import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "cases" / "rtl_tb_loop.sv"
WORK = ROOT / "build" / "rtl" / "loop"


@pytest.fixture(scope="module")
def loop_bench():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    WORK.mkdir(parents=True, exist_ok=True)
    image = WORK / "loop.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "rtl_tb_loop", str(BENCH)]
                           + [str(path) for path in RTL], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return image


def run_case(image, arguments):
    result = subprocess.run(["vvp", "-n", str(image)] + [f"+{a}" for a in arguments],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    checks = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] in ("PASS", "FAIL"):
            checks[fields[1]] = (fields[0], float(fields[2]))
    assert "lock_cycle" in checks, result.stdout
    return checks, result.stdout


CASES = {
    "integer_1200": ["n=24.0"],
    "fraction_1000": ["n=20.37"],
    "spread_1200": ["n=24.0", "spread=1", "cycles=2400"],
    "spread_800_slow_tdc": ["n=15.93", "spread=1", "cycles=2400", "step_ps=45"],
    "fast_tdc_800": ["n=16.0", "step_ps=20"],
    "gain_low": ["n=23.37", "gain_error=0.75"],
    "gain_high_spread": ["n=24.0", "spread=1", "cycles=2400", "gain_error=1.3"],
    "kdco_low": ["kdco_error=0.8"],
    "kdco_high": ["kdco_error=1.25"],
    "over_range_start": ["phase_ps=9500", "code_offset=30"],
    "over_range_held_800": ["n=16.0", "spread=1", "cycles=2400", "over_before=80", "over_after=300"],
    "loss_of_reference": ["stop_ref=700", "cycles=2400"],
}


@pytest.mark.parametrize("name", sorted(CASES))
def test_loop_locks(loop_bench, name):
    checks, log = run_case(loop_bench, CASES[name])
    failed = {key: value for key, value in checks.items() if value[0] != "PASS"}
    assert not failed, log


def test_loop_lock_figures_are_tight(loop_bench):
    checks, _ = run_case(loop_bench, ["n=24.0", "spread=1", "cycles=2400"])
    assert checks["depth_pct"][1] == pytest.approx(0.5, abs=0.02)
    assert abs(checks["gain_error_pct"][1]) < 2.0
    assert checks["cancelled_rms_ps"][1] < 20.0


def test_over_range_held_in_lock_and_entered_in_pull_in(loop_bench):
    checks, log = run_case(loop_bench, ["n=16.0", "spread=1", "cycles=2400", "over_before=80", "over_after=300"])
    assert checks["lock_over_step"] == ("PASS", 0.0), log
    assert 40 < abs(checks["pull_in_over_step"][1]) < 75, log
    assert checks["lol_after_lock"] == ("PASS", 0.0), log


def test_loop_fails_with_the_wrong_gain_sign(loop_bench):
    # an oscillator gain of the wrong sign must show up as a failed case
    checks, _ = run_case(loop_bench, ["kdco_hz=-250000"])
    assert checks["lock_cycle"][0] == "FAIL"


# the logic bench's check of word changes against the divider's load edge (1 ns either side)

LOAD_CHECK = ROOT / "benches" / "logic" / "logic_load_check.sv"
LOAD_BENCH = ROOT / "tests" / "cases" / "rtl_tb_load_check.sv"


@pytest.fixture(scope="module")
def load_check(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = tmp_path_factory.mktemp("load_check") / "load_check.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "rtl_tb_load_check", str(LOAD_BENCH),
                            str(LOAD_CHECK)], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return image


def load_violations(image, *arguments):
    result = subprocess.run(["vvp", "-n", str(image)] + list(arguments), capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    found = [line.split() for line in result.stdout.splitlines() if line.startswith("violations ")]
    assert len(found) == 1, result.stdout
    return int(found[0][1])


# 0.7 ns inside and 1.5 ns outside the window, so a window of half or twice the size is caught
@pytest.mark.parametrize("change_ps, load_ps, violations", [
    (10000, 10700, 1), (10000, 11500, 0), (10700, 10000, 1), (11500, 10000, 0)],
    ids=["change_before_load", "change_well_before", "change_after_load", "change_well_after"])
def test_load_check_window(load_check, change_ps, load_ps, violations):
    assert load_violations(load_check, f"+change_ps={change_ps}", f"+load_ps={load_ps}") == violations


def test_load_check_takes_the_rising_edge(load_check):
    assert load_violations(load_check, "+change_ps=10700", "+load_ps=10000", "+falling=1") == 0
    assert load_violations(load_check, "+change_ps=10700", "+load_ps=10000") == 1


def test_load_check_unknown_word_fails(load_check):
    assert load_violations(load_check, "+change_ps=30000", "+load_ps=10000", "+unknown=1") == 1


def test_load_check_needs_both_edges(load_check):
    result = subprocess.run(["vvp", "-n", str(load_check), "+change_ps=10000"], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0 or "violations" not in result.stdout
