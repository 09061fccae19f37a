import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "cpu_minutes.py"


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, env=env)


def deck_log(folder, lines):
    log = folder / "run.log"
    log.write_text("\n".join(lines) + "\n")
    return log


def test_shell_known_answer(tmp_path):
    times = tmp_path / "times.txt"
    times.write_text("0m0.250s 0m0.050s\n1m30.500s 0m9.200s\n")
    result = run("shell", times)
    assert result.returncode == 0
    assert result.stdout == "cpu_minutes = 1.67\n"


def test_shell_counts_waited_children(tmp_path):
    times = tmp_path / "times.txt"
    subprocess.run(["bash", "-c", f"{sys.executable} -c 'sum(range(10**7))'; times > {times}"], check=True)
    result = run("shell", times)
    assert result.returncode == 0
    assert float(result.stdout.split("=")[1]) > 0


def test_deck_known_answer(tmp_path):
    deck = tmp_path / "run.sp"
    log = deck_log(tmp_path, [
        "startup_us = 0.73",
        "    TIME COMMAND",
        "    1083 ngspice -b /elsewhere/spec/tdc/tt/deck.spice",
        "     164 ngspice -b run.sp",
        f"      93 ngspice -b {deck}",
        "Note: Simulation executed from .control section",
    ])
    result = run("deck", log)
    assert result.returncode == 0
    assert result.stdout == "cpu_minutes = 1.55\n"


def test_deck_log_from_signoff_dir(tmp_path):
    deck_log(tmp_path, [f"  600 ngspice -b {tmp_path / 'run.sp'}"])
    result = run("deck", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.stdout == "cpu_minutes = 10\n"


@pytest.mark.parametrize("lines", [
    [],
    ["    TIME COMMAND", "    1083 ngspice -b /elsewhere/run.sp"],
    ["sh: 1: ps: not found"],
    ["    9x ngspice -b RUN"],
    ["      5 ngspice -b RUN", "      7 ngspice -b RUN"],
])
def test_deck_without_its_process_line_fails(tmp_path, lines):
    log = deck_log(tmp_path, [line.replace("RUN", str(tmp_path / "run.sp")) for line in lines])
    result = run("deck", log)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_or_garbled_input_fails(tmp_path):
    garbled = tmp_path / "times.txt"
    garbled.write_text("0m0.250s 0m0.050s\n1m30.500s\n")
    for result in (run("deck", tmp_path / "run.log"), run("shell", tmp_path / "none.txt"), run("shell", garbled),
                   run("deck", env={})):
        assert result.returncode != 0
        assert result.stdout == ""
