"""The tdc crossing bench's figure extraction, run on a stand-in tdc bench that prints set lines."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = "".join(f".subckt {name} a b\n.ends {name}\n" for name in ("ref_receiver", "tdc_window", "gro", "tdc_counter"))


def run_crossings(tmp_path, ss_cold, ff_hot, exit_code=0):
    """Run benches/tdc/tdc_crossings.sh in a copy of the tree whose tdc bench prints the given text."""
    tree = tmp_path / "tree"
    (tree / "benches" / "tdc").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "tdc" / "tdc_crossings.sh", tree / "benches" / "tdc")
    shutil.copy(ROOT / "benches" / "corner_header.sh", tree / "benches")
    shutil.copy(ROOT / "benches" / "cpu_minutes.py", tree / "benches")
    (tree / "ss_cold.txt").write_text(ss_cold)
    (tree / "ff_hot.txt").write_text(ff_hot)
    (tree / "benches" / "tdc" / "tdc_bench.py").write_text(
        "import sys\n"
        "header = open(sys.argv[sys.argv.index('--header') + 1]).read()\n"
        "assert '--duty' in sys.argv and sys.argv[sys.argv.index('--duty') + 1] == '0.45'\n"
        "name = 'ss_cold' if '.temp -40' in header else 'ff_hot'\n"
        "print(open(name + '.txt').read(), end='')\n"
        f"sys.exit({exit_code})\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"), PDK_ROOT="/opt/pdk")
    result = subprocess.run(["bash", "benches/tdc/tdc_crossings.sh"], cwd=tree, env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


GOOD = """step_ps = 30.10
hold_drift_mv = 3.5
count_changes_in_holds = 0
latest_window_end_ns = 7.42
read_margin_ns = 0.61
longest_window_ns = 6.90 (timer to en 330 ps)
longest_window_ns = 7.05 (timer to en 331 ps)
"""


def test_figures_carry_the_crossing_names(tmp_path):
    hot = GOOD.replace("hold_drift_mv = 3.5", "hold_drift_mv = 41.0").replace("count_changes_in_holds = 0",
                                                                             "count_changes_in_holds = 2")
    code, figures = run_crossings(tmp_path, GOOD, hot)
    assert code == 0
    assert figures["ss_cold_hold_drift_mv"] == 3.5
    assert figures["ff_hot_hold_drift_mv"] == 41.0
    assert figures["ss_cold_count_changes_in_holds"] == 0
    assert figures["ff_hot_count_changes_in_holds"] == 2
    assert figures["ss_cold_read_margin_ns"] == 0.61
    assert figures["ss_cold_latest_window_end_ns"] == 7.42
    assert "cpu_minutes" in figures


@pytest.mark.parametrize("first, second", [("6.90", "7.05"), ("7.05", "6.90")])
def test_longest_window_is_the_largest_in_either_order(tmp_path, first, second):
    text = GOOD.replace("6.90 (timer", "FIRST (timer").replace("7.05 (timer", "SECOND (timer")
    text = text.replace("FIRST", first).replace("SECOND", second)
    code, figures = run_crossings(tmp_path, text, text)
    assert code == 0
    assert figures["ff_hot_longest_window_ns"] == 7.05


def test_design_failure_still_gives_figures(tmp_path):
    code, figures = run_crossings(tmp_path, GOOD + "failure: a ring node drifted 80 mV during hold\n", GOOD, exit_code=1)
    assert code == 0
    assert figures["ss_cold_hold_drift_mv"] == 3.5


@pytest.mark.parametrize("broken", [
    GOOD.replace("read_margin_ns = 0.61\n", ""),
    GOOD.replace("hold_drift_mv = 3.5", "hold_drift_mv = nan"),
    GOOD.replace("longest_window_ns = 7.05", "longest_window_ns = 7.0.5"),
    "",
])
def test_missing_or_garbled_figure_fails(tmp_path, broken):
    code, _ = run_crossings(tmp_path, GOOD, broken)
    assert code != 0


def test_missing_cell_fails(tmp_path):
    global CELLS
    kept = CELLS
    CELLS = CELLS.replace(".subckt gro", ".subckt gro_other")
    try:
        code, _ = run_crossings(tmp_path, GOOD, GOOD)
    finally:
        CELLS = kept
    assert code != 0
