import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "cases" / "rtl_tb_ports.sv"


@pytest.fixture(scope="module")
def checks(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = tmp_path_factory.mktemp("ports") / "ports.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "rtl_tb_ports", str(BENCH)]
                           + [str(path) for path in RTL], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: int(value) for name, value in re.findall(r"^CHECK (\w+) (-?\d+)$", result.stdout, re.M)}


def test_flat_oscillator_raises_cal_fail(checks):
    # the search and the gain counts take about 950 cycles before the slope is judged
    assert checks["fail_during_search"] == 0 and checks["search_running"] == 0
    assert checks["fail_without_slope"] == 1
    assert checks["fail_running"] == 0 and checks["fail_lol"] == 1


def test_restart_starts_from_stored_calibration(checks):
    # the same start sequence as after reset, counted from the restart pulse's edge
    assert checks["start_edges_after_restart"] == 41
    assert checks["fail_cleared"] == 0
    assert checks["result_band"] == 5 and checks["result_code"] == 526


def test_triangle_quarters_and_reference_toggle(checks):
    # one period of 1600 cycles enters each quarter once
    assert [checks[f"quarter_entries_{q}"] for q in range(4)] == [1, 1, 1, 1]
    assert checks["toggles_in_1700"] == 1700


def test_monitor_increments(checks):
    assert checks["increment_2_at_rate_2"] == 50
    assert checks["increment_3_at_rate_3"] == 50


def test_configuration_only_through_start(checks):
    # N changed from 24 to 20 with spread on is held until the restart, which waits for the
    # triangle's top: the restart came 100 cycles into the third quarter
    assert checks["modulus_before_restart"] in (22, 23, 24, 25, 26)
    assert checks["edges_to_stop"] == 700
    assert checks["quarter_before_stop"] == 0
    assert checks["modulus_after_restart"] in (18, 19, 20, 21, 22)


def test_loss_of_reference_through_two_flops(checks):
    # raised 3 ns after a falling edge, taken by the next two, acted on at the third
    assert checks["lor_edges"] == 4
