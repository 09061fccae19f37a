import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "cases" / "rtl_tb_sequencer.sv"


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    path = tmp_path_factory.mktemp("sequencer") / "sequencer.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(path), "-s", "rtl_tb_sequencer", str(BENCH)]
                           + [str(source) for source in RTL], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return path


def calibrate(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    checks = {name: int(value) for name, value in re.findall(r"^CHECK (\w+) (-?\d+)$", result.stdout, re.M)}
    assert "lol_released" not in checks, "loss of lock released during calibration"
    return checks


# the bench's oscillator is 1.6 GHz less 60 MHz a band at code 512, 200 kHz per LSB


def test_calibration_at_1200(image):
    checks = calibrate(image, "+n=24")
    # 1.2 GHz lies 20 MHz above band 7's mid-code and 40 MHz below band 6's
    assert checks["band"] == 7
    # one count of 256 cycles is 3.125 MHz, about 16 LSB
    assert abs(checks["code"] - 612) <= 16
    assert abs(checks["kdco"] / 200e3 - 1) < 0.03
    # 667 TDC steps of 30 ps in a reference period, over N
    assert abs(checks["gain_milli"] - 27791.7) < 2
    # bias wait 0: START, BIAS, 800 counting cycles, slope, 30 dividing, preset, 39 for the quotients
    assert checks["running_edge"] == 875
    assert checks["running_later"] == 1 and checks["cal_fail_later"] == 0


@pytest.mark.parametrize("n, band, code, gain_milli", [(16.0, 13, 412, 41687.5), (31.9, 0, 487, 20909.1)])
def test_calibration_at_other_targets(image, n, band, code, gain_milli):
    checks = calibrate(image, f"+n={n}")
    assert checks["band"] == band
    assert abs(checks["code"] - code) <= 16
    assert abs(checks["kdco"] / 200e3 - 1) < 0.03
    assert abs(checks["gain_milli"] - gain_milli) < 2


@pytest.mark.parametrize("plusargs", [("+n=10",), ("+n=30", "+scale=0.8"), ("+n=24", "+slope_hz=-200e3")],
                         ids=["below_every_band", "above_every_band", "dac_slope_reversed"])
def test_calibration_that_cannot_succeed(image, plusargs):
    checks = calibrate(image, *plusargs)
    assert checks["fail_edge"] > 0 and checks["running_edge"] == -1
    assert checks["running_later"] == 0 and checks["cal_fail_later"] == 1 and checks["lol_later"] == 1
    # the results keep the configuration's values
    assert checks["band"] == 5 and checks["code"] == 526
