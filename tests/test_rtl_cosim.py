import csv
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "rtl_cosim_deck.spice"
# BUILD names the build folder as make takes it, so a private build leaves build/cosim alone
BUILD = os.environ.get("BUILD", "build")
LIBRARY = ROOT / BUILD / "cosim" / "devspread_cosim.so"
WORK = ROOT / BUILD / "rtl" / "cosim"

CONFIG = {
    "n": "24.25",
    "spread": "0",
    "band": "9",
    "code": "700",
    "g": "28.0",
    "kdco_hz": "250000",
    "c0_periods": "2.0",
    "lock_cycles": "64",
    "bias_wait_cycles": "10",
    "g_settled": "0",
}
HEADER = "cycle,phase,code,sign,over,e_q,phi,dac_code,band,modulus,g,lock,lol"
VECTORS = ["ref", "byp", "lock", "lol", "m4", "m3", "m2", "m1", "m0", "b3", "b2", "b1", "b0",
           "c9", "c8", "c7", "c6", "c5", "c4", "c3", "c2", "c1", "c0"]


@pytest.fixture(scope="module")
def library():
    for tool in ("ngspice", "verilator", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    build = subprocess.run(["make", "-C", str(ROOT), f"BUILD={BUILD}", "cosim"], capture_output=True, text=True,
                           timeout=900)
    assert build.returncode == 0, build.stdout + build.stderr
    assert LIBRARY.is_file()
    return LIBRARY


def run_deck(library, name, config_text):
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "devspread_cosim.so").symlink_to(library)
    if config_text is not None:
        (folder / "cosim_config.txt").write_text(config_text)
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    return folder, result


def config_text(changes=None, drop=None):
    settings = dict(CONFIG)
    settings.update(changes or {})
    if drop:
        del settings[drop]
    return "".join(f"{key} {value}\n" for key, value in settings.items())


@pytest.fixture(scope="module")
def good_run(library):
    folder, result = run_deck(library, "good", config_text())
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    lines = (folder / "cosim_log.csv").read_text().splitlines()
    assert lines[0] == HEADER
    rows = list(csv.DictReader(lines))
    table = np.loadtxt(folder / "cosim_outputs.txt")
    assert table.shape[1] == 2 * len(VECTORS)
    waves = {name: (table[:, 2 * i], table[:, 2 * i + 1]) for i, name in enumerate(VECTORS)}
    return rows, waves


def level(waves, name, time):
    times, values = waves[name]
    value = np.interp(time, times, values)
    assert value < 0.2 or value > 1.6, f"{name} is between levels at {time}"
    return int(value > 0.9)


def bus(waves, names, time):
    return sum(level(waves, name, time) << (len(names) - 1 - i) for i, name in enumerate(names))


def test_log_has_a_row_per_falling_edge(good_run):
    rows, _ = good_run
    # 59 falling edges, the last two readings have no row yet
    assert len(rows) == 57
    assert [int(r["cycle"]) for r in rows] == list(range(57))


def test_input_vector_order(good_run):
    rows, _ = good_run
    # the frozen ring and count in the deck decode to 94 with sign 1, and to 100 with
    # sign 0 from the reading at falling edge 48
    assert all(int(r["phase"]) == 94 and r["sign"] == "1" for r in rows[10:48])
    assert all(int(r["phase"]) == 100 and r["sign"] == "0" for r in rows[48:])
    assert all(r["over"] == "0" for r in rows[10:])


def test_rows_align_with_readings(good_run):
    rows, _ = good_run
    codes = [int(r["code"]) for r in rows]
    # the loop runs from the reading at edge 42, so the step shows in phi too
    assert codes[48] == -6
    assert all(code == 0 for k, code in enumerate(codes[10:], start=10) if k != 48)
    # phi + e_q is code/g - c0, free of the modulator's sequence
    moved = [float(rows[k]["phi"]) + float(rows[k]["e_q"]) for k in (47, 48)]
    assert moved[1] == pytest.approx(moved[0] - 6 / 28.0, abs=0.002)
    assert float(rows[42]["phi"]) == 0.0 and float(rows[43]["phi"]) != 0.0


def test_output_vector_order(good_run):
    rows, waves = good_run
    for row in (rows[20], rows[45], rows[56]):
        # row k is written at falling edge k+2, from outputs set at edge k+1
        time = (int(row["cycle"]) + 3) * 20e-9 - 5e-9
        assert bus(waves, ["b3", "b2", "b1", "b0"], time) == int(row["band"])
        assert bus(waves, ["m4", "m3", "m2", "m1", "m0"], time) == int(row["modulus"])
        assert bus(waves, [f"c{i}" for i in range(9, -1, -1)], time) == int(row["dac_code"])
    assert int(rows[20]["dac_code"]) == 700 and int(rows[20]["band"]) == 9
    assert int(rows[56]["dac_code"]) != 700


def test_bias_wait_and_flags(good_run):
    rows, waves = good_run
    assert level(waves, "byp", 100e-9) == 1
    assert level(waves, "byp", 1.1e-6) == 0
    assert level(waves, "lol", 1.1e-6) == 1 and level(waves, "lock", 1.1e-6) == 0


def test_modulus_follows_n(good_run):
    rows, _ = good_run
    moduli = [int(r["modulus"]) for r in rows[8:]]
    assert set(moduli) <= {23, 24, 25, 26}
    assert np.mean(moduli) == pytest.approx(24.25, abs=0.1)


@pytest.mark.parametrize("name,text,message", [
    ("missing_file", None, "cannot open"),
    ("unknown_key", config_text({"speed": "3"}), "unknown key 'speed'"),
    ("missing_key", config_text(drop="kdco_hz"), "missing kdco_hz"),
    ("garbled_value", config_text({"g": "fast"}), "cannot read line"),
    ("extra_field", config_text({"band": "9 10"}), "cannot read line"),
    ("out_of_range", config_text({"code": "2048"}), "outside"),
    ("not_whole", config_text({"band": "9.5"}), "not a whole number"),
    ("repeated_key", config_text() + "band 3\n", "band given twice"),
])
def test_bad_configuration_fails_loudly(library, name, text, message):
    folder, result = run_deck(library, name, text)
    assert result.returncode != 0
    assert "%Fatal" in result.stdout + result.stderr
    assert message in result.stdout + result.stderr
